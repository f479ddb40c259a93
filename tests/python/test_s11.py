import numpy as np
import pytest

from helpers import CASES
from wink import SignalError
from wink.s11 import port_impedance, s11_db, s11_max_db
from wink.spicedata import read_wrdata

FREQ = np.linspace(4.0e9, 5.0e9, 41)


def flat(z):
    return np.full(len(FREQ), z, dtype=complex)


# KNOWN LOADS

@pytest.mark.parametrize("resistance", [100.0, 25.0])
def test_resistive_mismatch(resistance):
    assert s11_max_db(FREQ, flat(resistance), 4.25e9, 4.75e9) == pytest.approx(
        20 * np.log10(1 / 3), abs=1e-6)
    assert 20 * np.log10(1 / 3) == pytest.approx(-9.5424, abs=1e-4)


def test_match_is_very_low():
    assert s11_max_db(FREQ, flat(50.0), 4.25e9, 4.75e9) < -150
    assert np.isfinite(s11_db(FREQ, flat(50.0))).all()


def test_pure_reactance_reflects_fully():
    assert s11_max_db(FREQ, flat(50j), 4.25e9, 4.75e9) == pytest.approx(0.0, abs=1e-9)


def test_equal_resistance_and_reactance():
    # Z = 50 + j50 gives |S11| = 1/sqrt(5)
    assert s11_db(FREQ, flat(50 + 50j))[0] == pytest.approx(-10 * np.log10(5), abs=1e-9)


def exact_db(reactance):
    return 20 * np.log10(np.abs(reactance) / np.sqrt(100**2 + reactance**2))


def test_series_capacitor_is_worst_at_the_low_edge():
    capacitance = 1 / (2 * np.pi * 4.25e9 * 50)
    reactance = -1 / (2 * np.pi * FREQ * capacitance)
    z = 50 + 1j * reactance
    worst = s11_max_db(FREQ, z, 4.25e9, 4.75e9)
    assert worst == pytest.approx(exact_db(-50.0), abs=1e-9)
    assert worst < s11_db(FREQ, z)[0]


def test_series_inductor_is_worst_at_the_high_edge():
    inductance = 50 / (2 * np.pi * 4.75e9)
    z = 50 + 1j * 2 * np.pi * FREQ * inductance
    worst = s11_max_db(FREQ, z, 4.25e9, 4.75e9)
    assert worst == pytest.approx(exact_db(50.0), abs=1e-9)
    assert worst < s11_db(FREQ, z)[-1]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_in_either_order(order):
    z = flat(50.0)
    z[10] = 100.0
    z[30] = 60.0
    z = z[::order]
    assert s11_max_db(FREQ, z, 4.0e9, 5.0e9) == pytest.approx(20 * np.log10(1 / 3), abs=1e-9)


def test_voltage_and_source_current():
    z = 75 - 20j
    current = -1.0 / z
    assert np.allclose(port_impedance(flat(1.0), flat(current)), z)
    assert s11_db(FREQ, port_impedance(flat(1.0), flat(current)))[0] == pytest.approx(
        20 * np.log10(abs((z - 50) / (z + 50))))


def test_ngspice_series_rc():
    data = read_wrdata(CASES / "ac_rc.dat")
    freq = data["frequency"]
    from_z = s11_max_db(freq, data["zin"], 4.25e9, 4.75e9)
    from_port = s11_max_db(freq, port_impedance(data["v(p)"], data["i(vin)"]), 4.25e9, 4.75e9)
    z = 75 + 1 / (2j * np.pi * 4.3e9 * 0.5e-12)
    assert from_z == pytest.approx(20 * np.log10(abs((z - 50) / (z + 50))), abs=1e-6)
    assert from_port == pytest.approx(from_z, abs=1e-6)


# BAD INPUT

@pytest.mark.parametrize("f_low, f_high, message", [
    (3.9e9, 4.5e9, "not inside"),
    (4.5e9, 5.1e9, "not inside"),
    (4.51e9, 4.52e9, "no frequency point"),
    (4.75e9, 4.25e9, "empty"),
])
def test_bad_band_raises(f_low, f_high, message):
    with pytest.raises(SignalError, match=message):
        s11_max_db(FREQ, flat(100.0), f_low, f_high)


def test_band_edges_on_points_are_inside():
    assert s11_max_db(FREQ, flat(100.0), 4.0e9, 5.0e9) == pytest.approx(20 * np.log10(1 / 3))


def test_damaged_input_raises():
    z = flat(100.0)
    z[3] = np.nan
    with pytest.raises(SignalError, match="NaN"):
        s11_max_db(FREQ, z, 4.25e9, 4.75e9)
    with pytest.raises(SignalError, match="points"):
        s11_max_db(FREQ, flat(100.0)[:-1], 4.25e9, 4.75e9)
    with pytest.raises(SignalError, match="rising"):
        s11_max_db(FREQ[::-1], flat(100.0), 4.25e9, 4.75e9)
    with pytest.raises(SignalError, match="zero"):
        port_impedance(flat(1.0), flat(0.0))
