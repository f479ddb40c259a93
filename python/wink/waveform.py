import numpy as np

from wink.errors import SignalError


def checked_waveforms(t, *signals, names=None):
    """Validated float arrays of a transient: time first, then each signal on the same grid."""
    names = names or [f"signal {index + 1}" for index in range(len(signals))]
    t = _as_vector(t, "time")
    arrays = [_as_vector(signal, name) for signal, name in zip(signals, names)]
    for array, name in zip(arrays, names):
        if len(array) != len(t):
            raise SignalError(f"{name} has {len(array)} samples, time has {len(t)}")
    if len(t) < 2:
        raise SignalError(f"only {len(t)} time samples")

    steps = np.diff(t)
    if (steps < 0).any():
        index = int(np.argmax(steps < 0))
        raise SignalError(f"time goes backwards after {t[index]:.6g} s")

    # ngspice prints nine significant digits by default, so steps below about
    # 10 fs near breakpoints can print as equal times. Keep the last sample of each.
    keep = np.append(steps > 0, True)
    return [t[keep]] + [array[keep] for array in arrays]


def _as_vector(values, name):
    if np.iscomplexobj(values):
        raise SignalError(f"{name} is complex, a real waveform is needed")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise SignalError(f"{name} is not numeric ({error})") from None
    if array.ndim != 1:
        raise SignalError(f"{name} is not a 1-D array")
    if not np.isfinite(array).all():
        index = int(np.argmax(~np.isfinite(array)))
        raise SignalError(f"{name} has NaN or infinite values (first at index {index})")
    return array
