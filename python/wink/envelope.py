import numpy as np
from scipy.interpolate import CubicSpline

from wink.errors import SignalError
from wink.waveform import checked_waveforms

CARRIER_HZ = 4.5e9
MIN_SAMPLES_PER_PERIOD = 8
GRID_PER_PERIOD = 32


def envelope(t, v, carrier=CARRIER_HZ):
    """Amplitude of the carrier component of v(t), on a uniform grid.

    The waveform is spline-resampled to 32 points a carrier period, mixed down
    with the carrier and averaged twice over one period. The averages null DC
    and every carrier harmonic exactly, and the envelope is defined one period
    in from each end of the record.
    """
    t, v = checked_waveforms(t, v, names=["waveform"])
    period = _period(carrier)

    # SAMPLE DENSITY
    steps = np.diff(t)
    widest = int(np.argmax(steps))
    if steps[widest] > period / MIN_SAMPLES_PER_PERIOD:
        raise SignalError(
            f"time step of {steps[widest] * 1e12:.3g} ps at {t[widest]:.6g} s is "
            f"longer than 1/{MIN_SAMPLES_PER_PERIOD} of the {period * 1e12:.3g} ps carrier period"
        )
    step = period / GRID_PER_PERIOD
    count = int(np.floor((t[-1] - t[0]) / step)) + 1
    if count < 2 * GRID_PER_PERIOD + 1:
        raise SignalError(
            f"record of {(t[-1] - t[0]) * 1e9:.3g} ns is shorter than two carrier periods"
        )

    # RESAMPLE AND MIX DOWN
    grid = t[0] + step * np.arange(count)
    resampled = CubicSpline(t, v)(grid)
    baseband = resampled * np.exp(-2j * np.pi * carrier * (grid - t[0]))

    # TWO ONE-PERIOD AVERAGES
    kernel = np.full(GRID_PER_PERIOD, 1.0 / GRID_PER_PERIOD)
    baseband = np.convolve(baseband, kernel, mode="valid")
    baseband = np.convolve(baseband, kernel, mode="valid")
    offset = GRID_PER_PERIOD - 1
    return grid[offset:offset + len(baseband)], 2.0 * np.abs(baseband)


def peak_amplitude(t, v, t_start, t_stop, carrier=CARRIER_HZ):
    """Largest envelope value between t_start and t_stop."""
    t, v = checked_waveforms(t, v, names=["waveform"])
    t_start, t_stop = _interval(t_start, t_stop)
    period = _period(carrier)

    # Only the interval and a guard of two periods each side is resampled, so a
    # coarse grid elsewhere in the record is not held against the figure.
    guard = 2.0 * period
    first = max(int(np.searchsorted(t, t_start - guard, side="right")) - 1, 0)
    last = min(int(np.searchsorted(t, t_stop + guard, side="left")) + 1, len(t))
    grid, amplitude = envelope(t[first:last], v[first:last], carrier)

    tolerance = 0.5 * period / GRID_PER_PERIOD
    if t_start < grid[0] - tolerance or t_stop > grid[-1] + tolerance:
        raise SignalError(
            f"interval {t_start:.6g} to {t_stop:.6g} s is not inside the span "
            f"{grid[0]:.6g} to {grid[-1]:.6g} s where the envelope is defined"
        )
    inside = (grid >= t_start - tolerance) & (grid <= t_stop + tolerance)
    if not inside.any():
        raise SignalError(f"no envelope point between {t_start:.6g} and {t_stop:.6g} s")
    return float(amplitude[inside].max())


def residue_pct(t, v, peak_window, next_window, carrier=CARRIER_HZ):
    """Largest amplitude in next_window as a percentage of the peak in peak_window."""
    peak_start, peak_stop = _interval(*peak_window)
    next_start, next_stop = _interval(*next_window)
    if next_start < peak_stop:
        raise SignalError(
            f"next window starts at {next_start:.6g} s, before the peak window ends at {peak_stop:.6g} s"
        )
    peak = peak_amplitude(t, v, peak_start, peak_stop, carrier)
    if peak <= 0.0:
        raise SignalError("no signal in the peak window")
    residue = peak_amplitude(t, v, next_start, next_stop, carrier)
    return 100.0 * residue / peak


def _interval(t_start, t_stop):
    t_start, t_stop = float(t_start), float(t_stop)
    if not (np.isfinite(t_start) and np.isfinite(t_stop)):
        raise SignalError("interval bounds must be finite")
    if t_stop <= t_start:
        raise SignalError(f"empty interval {t_start:.6g} to {t_stop:.6g} s")
    return t_start, t_stop


def _period(carrier):
    carrier = float(carrier)
    if not (np.isfinite(carrier) and carrier > 0.0):
        raise SignalError(f"carrier frequency {carrier} Hz is not positive")
    return 1.0 / carrier
