import numpy as np
import pytest

from helpers import BIT, BIT_STARTS, PAYLOAD, VDD, receiver_outputs
from wink import SignalError
from wink.decode import decode


def run(outputs, payload=PAYLOAD, vdd=VDD, bit_starts=BIT_STARTS):
    t, data, strobe, lock = outputs
    return decode(t, data, strobe, lock, vdd, bit_starts, payload)


# CLEAN RECEPTION

def test_lock_in_bit_2_and_clean_payload():
    result = run(receiver_outputs())
    assert result.lock_bit == 2
    assert result.errors == 0
    assert result.bits == PAYLOAD
    assert result.zeros_read_as_ones == 0


def test_lock_in_bit_3():
    result = run(receiver_outputs(lock_at=BIT_STARTS[2] + 30e-9))
    assert result.lock_bit == 3
    assert result.errors == 0


@pytest.mark.parametrize("offset, expected", [(-1e-9, 2), (1e-9, 3)])
def test_lock_near_a_bit_boundary(offset, expected):
    assert run(receiver_outputs(lock_at=BIT_STARTS[2] + offset)).lock_bit == expected


def test_lock_uses_the_first_rising_edge():
    transitions = [BIT_STARTS[1] + 50e-9, BIT_STARTS[2] + 50e-9, BIT_STARTS[3] + 50e-9]
    result = run(receiver_outputs(lock_transitions=transitions))
    assert result.lock_bit == 2
    assert result.errors == 0


def test_lock_before_the_first_bit_fails():
    transitions = [BIT_STARTS[0] - 20e-9]
    result = run(receiver_outputs(lock_transitions=transitions))
    assert result.lock_bit == len(BIT_STARTS) + 1


def test_lock_just_after_the_first_bit_start_counts_one_bit():
    transitions = [BIT_STARTS[0] + 1e-9]
    assert run(receiver_outputs(lock_transitions=transitions)).lock_bit == 1


def test_lock_never_rises():
    result = run(receiver_outputs(lock_at=None))
    assert result.lock_bit == len(BIT_STARTS) + 1
    assert result.errors == len(PAYLOAD)


# PAYLOAD ERRORS

def test_inverted_data():
    inverted = [1 - bit for bit in PAYLOAD]
    result = run(receiver_outputs(received=inverted))
    assert result.errors == len(PAYLOAD)
    assert result.bits == inverted
    assert result.zeros_read_as_ones == PAYLOAD.count(0)


def test_missing_strobe():
    result = run(receiver_outputs(skip=(2,)))
    assert result.errors == 1
    assert result.bits[2] is None
    assert result.bits[:2] + result.bits[3:] == PAYLOAD[:2] + PAYLOAD[3:]


def test_zero_read_as_one():
    received = list(PAYLOAD)
    received[1] = 1
    result = run(receiver_outputs(received=received))
    assert result.errors == 1
    assert result.zeros_read_as_ones == 1
    assert result.bits == received


def test_one_read_as_zero():
    received = list(PAYLOAD)
    received[0] = 0
    result = run(receiver_outputs(received=received))
    assert result.errors == 1
    assert result.zeros_read_as_ones == 0


def test_strobe_before_lock():
    lock_at = BIT_STARTS[4] + 150e-9
    result = run(receiver_outputs(lock_at=lock_at))
    assert result.lock_bit == 5
    assert result.errors == 1
    assert result.bits == PAYLOAD


def test_strobe_while_lock_drops():
    first_payload = BIT_STARTS[4]
    transitions = [BIT_STARTS[1] + 50e-9, first_payload + 50e-9, first_payload + 200e-9]
    result = run(receiver_outputs(lock_transitions=transitions))
    assert result.lock_bit == 2
    assert result.errors == 1


@pytest.mark.parametrize("wrong_at, errors", [(120e-9, 0), (40e-9, 1)])
def test_first_strobe_in_the_bit_decides(wrong_at, errors):
    start = BIT_STARTS[4 + 3]
    t, data, strobe, lock = receiver_outputs(skip=(3,), extra_strobes=[start + 40e-9, start + 120e-9])
    data[(t > start + wrong_at - 10e-9) & (t < start + wrong_at + 40e-9)] = 0.0
    assert decode(t, data, strobe, lock, VDD, BIT_STARTS, PAYLOAD).errors == errors


def test_strobe_late_in_the_bit():
    result = run(receiver_outputs(strobe_delay=BIT - 1e-9))
    assert result.errors == 0
    assert result.bits == PAYLOAD


def test_strobe_past_the_bit_end_counts_for_the_next_bit():
    result = run(receiver_outputs(strobe_delay=BIT + 1e-9))
    assert result.bits == [None] + PAYLOAD[:-1]
    assert result.errors == 1 + sum(a != b for a, b in zip(PAYLOAD[1:], PAYLOAD[:-1]))


# BAD INPUT

def test_unequal_lengths_raise():
    t, data, strobe, lock = receiver_outputs()
    with pytest.raises(SignalError, match="strobe has"):
        decode(t, data, strobe[:-1], lock, VDD, BIT_STARTS, PAYLOAD)


def test_nan_raises():
    t, data, strobe, lock = receiver_outputs()
    data[100] = np.nan
    with pytest.raises(SignalError, match="data has NaN"):
        decode(t, data, strobe, lock, VDD, BIT_STARTS, PAYLOAD)


def test_lock_high_at_start_raises():
    t, data, strobe, lock = receiver_outputs()
    lock[:10] = VDD
    with pytest.raises(SignalError, match="lock is high at the start"):
        decode(t, data, strobe, lock, VDD, BIT_STARTS, PAYLOAD)


def test_wrong_vdd_scale_raises():
    t, data, strobe, lock = receiver_outputs()
    with pytest.raises(SignalError, match="outside 0 to"):
        decode(t, data, strobe, lock, VDD / 1000, BIT_STARTS, PAYLOAD)


def test_record_shorter_than_payload_raises():
    t, data, strobe, lock = receiver_outputs()
    keep = t < BIT_STARTS[-1] + 100e-9
    with pytest.raises(SignalError, match="before the last payload bit ends"):
        decode(t[keep], data[keep], strobe[keep], lock[keep], VDD, BIT_STARTS, PAYLOAD)


def test_unfinished_strobe_raises():
    t, data, strobe, lock = receiver_outputs()
    strobe[t > BIT_STARTS[-1] + 85e-9] = VDD
    with pytest.raises(SignalError, match="never falls"):
        decode(t, data, strobe, lock, VDD, BIT_STARTS, PAYLOAD)


@pytest.mark.parametrize("bit_starts, payload, message", [
    (BIT_STARTS[::-1], PAYLOAD, "constant spacing"),
    (np.append(BIT_STARTS[:-1], BIT_STARTS[-1] + 20e-9), PAYLOAD, "constant spacing"),
    (BIT_STARTS[:1], [1], "two bit start"),
    (BIT_STARTS, [1, 2, 0], "0 and 1"),
    (BIT_STARTS[:5], PAYLOAD, "only 5 bit start"),
])
def test_inconsistent_bit_plan_raises(bit_starts, payload, message):
    with pytest.raises(SignalError, match=message):
        run(receiver_outputs(), payload=payload, bit_starts=bit_starts)
