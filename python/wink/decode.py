from dataclasses import dataclass

import numpy as np

from wink.errors import SignalError
from wink.waveform import checked_waveforms

PERIOD_TOLERANCE = 0.01  # relative spread allowed in the bit start spacing
LEVEL_MARGIN = 0.2  # logic swing allowed outside 0..vdd, as a share of vdd


@dataclass
class DecodeResult:
    lock_bit: int  # transmitted bits started before lock first rose; len + 1 if never or early
    errors: int  # payload bits missed or read wrong
    bits: list  # decided payload bits, None where no strobe came
    zeros_read_as_ones: int


def decode(t, data, strobe, lock, vdd, bit_starts, payload):
    t, data, strobe, lock = checked_waveforms(
        t, data, strobe, lock, names=["data", "strobe", "lock"]
    )
    vdd = float(vdd)
    if not (np.isfinite(vdd) and vdd > 0.0):
        raise SignalError(f"vdd of {vdd} V is not positive")
    bit_starts, period = _bit_starts(bit_starts)
    payload = _payload(payload, len(bit_starts))

    # LOGIC LEVELS
    threshold = 0.5 * vdd
    for name, wave in (("data", data), ("strobe", strobe), ("lock", lock)):
        low, high = wave.min(), wave.max()
        if low < -LEVEL_MARGIN * vdd or high > (1.0 + LEVEL_MARGIN) * vdd:
            raise SignalError(
                f"{name} spans {low:.3g} to {high:.3g} V, outside 0 to {vdd:.3g} V"
            )
    for name, wave in (("strobe", strobe), ("lock", lock)):
        if wave[0] > threshold:
            raise SignalError(f"{name} is high at the start of the record")
    payload_starts = bit_starts[len(bit_starts) - len(payload):]
    if payload_starts[-1] + period > t[-1]:
        raise SignalError(
            f"record ends at {t[-1]:.6g} s, before the last payload bit ends at "
            f"{payload_starts[-1] + period:.6g} s"
        )

    # LOCK
    # A lock that rises before the first transmitted bit came from noise, and
    # counts as no lock at all rather than a lock in bit 0.
    lock_rises = _crossings(t, lock, threshold, rising=True)
    if len(lock_rises) and lock_rises[0] >= bit_starts[0]:
        lock_bit = int(np.count_nonzero(bit_starts < lock_rises[0]))
    else:
        lock_bit = len(bit_starts) + 1

    # STROBE PULSES
    strobe_rises = _crossings(t, strobe, threshold, rising=True)
    strobe_falls = _crossings(t, strobe, threshold, rising=False)
    middles = np.full(len(strobe_rises), np.nan)
    middles[:len(strobe_falls)] = 0.5 * (strobe_rises[:len(strobe_falls)] + strobe_falls)

    # PAYLOAD DECISIONS
    bits = []
    errors = 0
    zeros_read_as_ones = 0
    for start, expected in zip(payload_starts, payload):
        pulses = np.flatnonzero((strobe_rises > start) & (strobe_rises <= start + period))
        if not len(pulses):
            bits.append(None)
            errors += 1
            continue
        middle = middles[pulses[0]]
        if np.isnan(middle):
            raise SignalError(f"strobe rises at {strobe_rises[pulses[0]]:.6g} s and never falls")
        bit = int(np.interp(middle, t, data) > threshold)
        locked = np.interp(middle, t, lock) > threshold
        bits.append(bit)
        if bit != expected or not locked:
            errors += 1
        if bit == 1 and expected == 0:
            zeros_read_as_ones += 1

    return DecodeResult(lock_bit, errors, bits, zeros_read_as_ones)


def _crossings(t, wave, threshold, rising):
    """Times at which wave crosses threshold in one direction, linearly interpolated."""
    high = wave > threshold
    if rising:
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])
    before, after = wave[index], wave[index + 1]
    fraction = (threshold - before) / (after - before)
    return t[index] + fraction * (t[index + 1] - t[index])


def _bit_starts(bit_starts):
    try:
        starts = np.asarray(bit_starts, dtype=float).ravel()
    except (TypeError, ValueError):
        raise SignalError(f"bit start times {bit_starts!r} are not numeric") from None
    if len(starts) < 2:
        raise SignalError("at least two bit start times are needed for the bit period")
    if not np.isfinite(starts).all():
        raise SignalError("bit start times must be finite")
    spacing = np.diff(starts)
    period = float(np.median(spacing))
    if period <= 0.0 or np.abs(spacing - period).max() > PERIOD_TOLERANCE * period:
        raise SignalError("bit start times must rise with a constant spacing")
    return starts, period


def _payload(payload, transmitted):
    if isinstance(payload, str):
        payload = list(payload)
    try:
        bits = [int(bit) for bit in payload]
    except (TypeError, ValueError):
        raise SignalError(f"payload {payload!r} is not a sequence of 0 and 1") from None
    if not bits or any(bit not in (0, 1) for bit in bits):
        raise SignalError(f"payload {payload!r} is not a sequence of 0 and 1")
    if len(bits) > transmitted:
        raise SignalError(f"{len(bits)} payload bits but only {transmitted} bit start times")
    return bits
