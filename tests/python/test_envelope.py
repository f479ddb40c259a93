import numpy as np
import pytest

from helpers import CASES
from wink import SignalError
from wink.envelope import envelope, peak_amplitude, residue_pct
from wink.spicedata import read_wrdata

CARRIER = 4.5e9
PERIOD = 1 / CARRIER


def jittered_grid(stop, points_per_period=12, seed=7):
    rng = np.random.default_rng(seed)
    mean = PERIOD / points_per_period
    steps = rng.uniform(0.5, 1.5, int(1.2 * stop / mean)) * mean
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= stop]


def burst(t, amplitude, centre, sigma=1e-9, frequency=CARRIER, offset=0.6):
    gauss = np.exp(-0.5 * ((t - centre) / sigma) ** 2)
    return offset + amplitude * gauss * np.cos(2 * np.pi * frequency * t + 0.7)


# ENVELOPE

def test_gaussian_burst_on_jittered_grid():
    t = jittered_grid(20e-9)
    v = burst(t, 0.1, 10e-9)
    grid, amplitude = envelope(t, v)
    assert np.all(np.diff(grid) > 0)
    assert grid[0] >= t[0] and grid[-1] <= t[-1]
    expected = 0.1 * np.exp(-0.5 * ((grid - 10e-9) / 1e-9) ** 2)
    assert np.max(np.abs(amplitude - expected)) < 0.002
    assert peak_amplitude(t, v, 8e-9, 12e-9) == pytest.approx(0.1, rel=0.02)


def test_peak_holds_with_carrier_offset():
    t = jittered_grid(20e-9)
    v = burst(t, 0.25, 10e-9, frequency=CARRIER - 50e6)
    assert peak_amplitude(t, v, 5e-9, 15e-9) == pytest.approx(0.25, rel=0.02)


@pytest.mark.parametrize("first, second", [(0.3, 0.1), (0.1, 0.3)])
def test_peak_picks_the_larger_burst(first, second):
    t = jittered_grid(30e-9)
    v = burst(t, first, 10e-9) + burst(t, second, 20e-9, offset=0.0)
    assert peak_amplitude(t, v, 5e-9, 25e-9) == pytest.approx(max(first, second), rel=0.02)
    assert peak_amplitude(t, v, 5e-9, 15e-9) == pytest.approx(first, rel=0.02)
    assert peak_amplitude(t, v, 15e-9, 25e-9) == pytest.approx(second, rel=0.02)


# RESIDUE

def test_residue_of_decaying_sine():
    tau = 2e-9
    t = jittered_grid(20e-9)
    v = 0.3 * np.exp(-(t - 2e-9) / tau) * np.sin(2 * np.pi * CARRIER * t)
    residue = residue_pct(t, v, (2e-9, 3e-9), (12e-9, 13e-9))
    assert residue == pytest.approx(100 * np.exp(-10e-9 / tau), rel=0.02)


def test_residue_of_growing_sine():
    t = jittered_grid(20e-9)
    v = 0.01 * np.exp((t - 2e-9) / 4e-9) * np.sin(2 * np.pi * CARRIER * t)
    residue = residue_pct(t, v, (2e-9, 3e-9), (12e-9, 13e-9))
    assert residue == pytest.approx(100 * np.exp(10e-9 / 4e-9), rel=0.02)


def test_residue_of_ngspice_ring():
    data = read_wrdata(CASES / "tran_ring.dat")
    residue = residue_pct(data["time"], data["v(a)"], (3e-9, 4e-9), (8e-9, 9e-9))
    assert residue == pytest.approx(100 * np.exp(-1.0), rel=0.01)
    peak = peak_amplitude(data["time"], data["v(a)"], 3e-9, 4e-9)
    assert peak == pytest.approx(0.2 * np.exp(-0.4), rel=0.01)


def test_residue_rejects_swapped_windows():
    t = jittered_grid(20e-9)
    v = np.sin(2 * np.pi * CARRIER * t)
    with pytest.raises(SignalError, match="before the peak window ends"):
        residue_pct(t, v, (12e-9, 13e-9), (2e-9, 3e-9))


def test_residue_rejects_silent_peak_window():
    t = jittered_grid(20e-9)
    v = np.zeros_like(t)
    with pytest.raises(SignalError, match="no signal"):
        residue_pct(t, v, (2e-9, 3e-9), (12e-9, 13e-9))


# BAD INPUT

def test_coarse_grid_raises():
    t = jittered_grid(20e-9, points_per_period=6)
    v = np.sin(2 * np.pi * CARRIER * t)
    with pytest.raises(SignalError, match="carrier period"):
        envelope(t, v)


def test_coarse_grid_outside_the_interval_is_accepted():
    fine = jittered_grid(20e-9)
    t = np.concatenate([fine, 20e-9 + np.arange(1, 20) * 1e-9])
    v = burst(t, 0.1, 10e-9)
    assert peak_amplitude(t, v, 8e-9, 12e-9) == pytest.approx(0.1, rel=0.02)


def test_duplicate_time_points_are_merged():
    t = jittered_grid(20e-9)
    t = np.insert(t, 500, t[500])
    v = burst(t, 0.1, 10e-9)
    assert peak_amplitude(t, v, 8e-9, 12e-9) == pytest.approx(0.1, rel=0.02)


@pytest.mark.parametrize("damage, message", [
    ("nan", "NaN"),
    ("backwards", "backwards"),
    ("short", "samples"),
])
def test_damaged_waveform_raises(damage, message):
    t = jittered_grid(20e-9)
    v = burst(t, 0.1, 10e-9)
    if damage == "nan":
        v[300] = np.nan
    elif damage == "backwards":
        t[300], t[301] = t[301], t[300]
    else:
        v = v[:-1]
    with pytest.raises(SignalError, match=message):
        peak_amplitude(t, v, 8e-9, 12e-9)


@pytest.mark.parametrize("start, stop, message", [
    (12e-9, 8e-9, "empty interval"),
    (10e-9, 10e-9, "empty interval"),
    (15e-9, 25e-9, "not inside"),
    (0.0, 5e-9, "not inside"),
])
def test_bad_interval_raises(start, stop, message):
    t = jittered_grid(20e-9)
    v = burst(t, 0.1, 10e-9)
    with pytest.raises(SignalError, match=message):
        peak_amplitude(t, v, start, stop)


def test_too_short_record_raises():
    t = np.linspace(0, PERIOD, 40)
    with pytest.raises(SignalError, match="two carrier periods"):
        envelope(t, np.sin(2 * np.pi * CARRIER * t))
