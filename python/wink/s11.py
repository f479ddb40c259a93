import numpy as np
import skrf

from wink.errors import SignalError

REFERENCE_OHM = 50.0
FLOOR_DB = -200.0
BAND_TOLERANCE = 1e-9  # relative, for band edges printed to limited digits


def port_impedance(v, i_source):
    """Input impedance from the port voltage and the branch current of the source driving it.

    ngspice counts a source current as positive into its plus terminal, which is
    out of the port, hence the minus sign.
    """
    v = _complex_vector(v, "port voltage")
    i_source = _complex_vector(i_source, "source current")
    if len(v) != len(i_source):
        raise SignalError(f"port voltage has {len(v)} points, source current has {len(i_source)}")
    if (i_source == 0).any():
        raise SignalError("source current is zero at some frequency")
    return -v / i_source


def s11_network(freq, z, z0=REFERENCE_OHM):
    freq = _frequencies(freq)
    z = _complex_vector(z, "impedance")
    if len(z) != len(freq):
        raise SignalError(f"impedance has {len(z)} points, frequency has {len(freq)}")
    frequency = skrf.Frequency.from_f(freq, unit="hz")
    return skrf.Network.from_z(z.reshape(-1, 1, 1), frequency=frequency, z0=z0)


def s11_db(freq, z, z0=REFERENCE_OHM):
    """S11 in dB, floored at -200 dB so that an exact match still gives a finite number."""
    magnitude = np.abs(s11_network(freq, z, z0).s[:, 0, 0])
    return np.maximum(20.0 * np.log10(np.maximum(magnitude, 1e-300)), FLOOR_DB)


def s11_max_db(freq, z, f_low, f_high, z0=REFERENCE_OHM):
    """Worst S11 in dB over the points from f_low to f_high."""
    freq = _frequencies(freq)
    f_low, f_high = float(f_low), float(f_high)
    if not f_low < f_high:
        raise SignalError(f"band {f_low:.6g} to {f_high:.6g} Hz is empty")
    slack = BAND_TOLERANCE * f_high
    if f_low < freq[0] - slack or f_high > freq[-1] + slack:
        raise SignalError(
            f"band {f_low:.6g} to {f_high:.6g} Hz is not inside the data "
            f"({freq[0]:.6g} to {freq[-1]:.6g} Hz)"
        )
    inside = (freq >= f_low - slack) & (freq <= f_high + slack)
    if not inside.any():
        raise SignalError(f"no frequency point from {f_low:.6g} to {f_high:.6g} Hz")
    return float(s11_db(freq, z, z0)[inside].max())


def _frequencies(freq):
    freq = np.asarray(freq)
    if np.iscomplexobj(freq):
        if np.any(freq.imag != 0):
            raise SignalError("frequency vector has an imaginary part")
        freq = freq.real
    freq = _real_vector(freq, "frequency")
    if len(freq) < 1:
        raise SignalError("no frequency points")
    if (freq <= 0).any() or (np.diff(freq) <= 0).any():
        raise SignalError("frequencies must be positive and rising")
    return freq


def _real_vector(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise SignalError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise SignalError(f"{name} is not a 1-D array")
    if not np.isfinite(array).all():
        raise SignalError(f"{name} has NaN or infinite values")
    return array


def _complex_vector(values, name):
    try:
        array = np.asarray(values, dtype=complex)
    except (TypeError, ValueError):
        raise SignalError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise SignalError(f"{name} is not a 1-D array")
    if not np.isfinite(array).all():
        raise SignalError(f"{name} has NaN or infinite values")
    return array
