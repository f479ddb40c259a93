from pathlib import Path

import numpy as np

CASES = Path(__file__).resolve().parents[1] / "cases" / "measure"
ROOT = Path(__file__).resolve().parents[2]

VDD = 1.2
BIT = 250e-9
BIT_STARTS = 0.75e-6 + BIT * np.arange(12)
PAYLOAD = [1, 0, 1, 1, 0, 0, 1, 0]
EDGE = 100e-12


def write_wrdata(path, columns):
    """Write named real or complex columns the way ngspice wrdata lays them out."""
    names = []
    values = []
    for name, column in columns.items():
        column = np.asarray(column)
        if np.iscomplexobj(column):
            names += [name, name]
            values += [column.real, column.imag]
        else:
            names.append(name)
            values.append(column)
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in np.column_stack(values):
        lines.append(" " + "".join(f"{value: .8e}  " for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def logic_wave(t, transitions, vdd=VDD, edge=EDGE):
    """0..vdd waveform from a low start, toggling at each listed time with linear edges."""
    wave = np.zeros_like(t)
    level = 0
    for time in sorted(transitions):
        ramp = np.clip((t - time) / edge, 0.0, 1.0)
        wave += (ramp if level == 0 else -ramp) * vdd
        level ^= 1
    return wave


def receiver_outputs(lock_at=BIT_STARTS[1] + 120e-9, received=PAYLOAD, skip=(),
                     extra_strobes=(), lock_transitions=None, strobe_delay=80e-9):
    """Time, data, strobe and lock of a receiver that strobes each payload bit 80 ns into it."""
    t = np.arange(0.0, 3.9e-6, 0.1e-9)
    payload_starts = BIT_STARTS[4:]
    strobe_times = [start + strobe_delay for index, start in enumerate(payload_starts)
                    if index not in skip]
    strobe_times = sorted(strobe_times + list(extra_strobes))
    strobe_edges = []
    for time in strobe_times:
        strobe_edges += [time, time + 25e-9]

    data_edges = []
    level = 0
    for index, start in enumerate(payload_starts):
        bit = received[index]
        if bit != level:
            data_edges.append(start + strobe_delay)
            level = bit

    if lock_transitions is None:
        lock_transitions = [] if lock_at is None else [lock_at]
    return (t, logic_wave(t, data_edges), logic_wave(t, strobe_edges),
            logic_wave(t, lock_transitions))
