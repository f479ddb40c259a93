import os
import subprocess
import sys

import numpy as np
import pytest

from helpers import BIT_STARTS, CASES, ROOT, receiver_outputs, write_wrdata


def tool(name, *arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "python"))
    return subprocess.run(
        [sys.executable, "-m", f"wink.{name}", *map(str, arguments)],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120,
    )


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(" = ")
        assert separator, line
        values[name] = float(value)
    return values


def write_receiver(path, **changes):
    t, data, strobe, lock = receiver_outputs(**changes)
    write_wrdata(path, {"time": t, "v(data)": data, "v(strobe)": strobe, "v(lock)": lock})


# RXMEASURE

def test_rxmeasure_clean(tmp_path):
    write_receiver(tmp_path / "rx.dat")
    result = tool("rxmeasure", tmp_path / "rx.dat", CASES / "rx_bits.txt")
    assert result.stdout == "lock_bit = 2\nerrors = 0\n"


def test_rxmeasure_late_lock_and_error(tmp_path):
    write_receiver(tmp_path / "rx.dat", lock_at=BIT_STARTS[2] + 10e-9, skip=(5,))
    assert figures(tool("rxmeasure", tmp_path / "rx.dat", CASES / "rx_bits.txt")) == {
        "lock_bit": 3, "errors": 1}


def test_rxmeasure_other_vector_names(tmp_path):
    t, data, strobe, lock = receiver_outputs()
    write_wrdata(tmp_path / "rx.dat", {"time": t, "v(x1.d)": data, "v(x1.s)": strobe, "v(x1.l)": lock})
    result = tool("rxmeasure", tmp_path / "rx.dat", CASES / "rx_bits.txt",
                  "--data", "v(x1.d)", "--strobe", "v(x1.s)", "--lock", "v(x1.l)")
    assert figures(result) == {"lock_bit": 2, "errors": 0}


@pytest.mark.parametrize("bits, message", [
    ("vdd = 1.2\nbit_starts = 1e-6 1.25e-6\n", "missing payload"),
    ("vdd = 1.2\nvdd = 1.2\n", "given twice"),
    ("vdd = high\nbit_starts = 1e-6\npayload = 10\n", "not a number"),
    ("vdd = 1.2\nbit_starts = 1e-6\npayload = 1x\n", "0 and 1"),
    ("vdd 1.2\n", "key = value"),
    ("vdd = 1.2\nbitstarts = 1e-6\n", "unknown key"),
])
def test_rxmeasure_bad_bit_file(tmp_path, bits, message):
    write_receiver(tmp_path / "rx.dat")
    (tmp_path / "bits.txt").write_text(bits)
    result = tool("rxmeasure", tmp_path / "rx.dat", tmp_path / "bits.txt")
    assert result.returncode == 1
    assert result.stdout == ""
    assert message in result.stderr


def test_rxmeasure_bits_not_utf8(tmp_path):
    write_receiver(tmp_path / "rx.dat")
    result = tool("rxmeasure", tmp_path / "rx.dat", CASES / "not_utf8_bits.txt")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "not UTF-8" in result.stderr


def test_rxmeasure_truncated_last_row(tmp_path):
    write_receiver(tmp_path / "rx.dat")
    lines = (tmp_path / "rx.dat").read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:2])
    (tmp_path / "rx.dat").write_text("\n".join(lines) + "\n")
    result = tool("rxmeasure", tmp_path / "rx.dat", CASES / "rx_bits.txt")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "values, header has 4" in result.stderr


def test_rxmeasure_early_lock_fails_the_row(tmp_path):
    write_receiver(tmp_path / "rx.dat", lock_at=BIT_STARTS[0] - 30e-9)
    assert figures(tool("rxmeasure", tmp_path / "rx.dat", CASES / "rx_bits.txt"))["lock_bit"] == len(BIT_STARTS) + 1


def test_rxmeasure_missing_files(tmp_path):
    result = tool("rxmeasure", tmp_path / "rx.dat", CASES / "rx_bits.txt")
    assert result.returncode == 1 and "cannot read" in result.stderr
    result = tool("rxmeasure", CASES / "tran_ring.dat", CASES / "rx_bits.txt")
    assert result.returncode == 1 and "no vector v(data)" in result.stderr


# S11MEASURE

def test_s11measure_from_impedance_and_from_port():
    z = 75 + 1 / (2j * np.pi * 4.3e9 * 0.5e-12)
    expected = 20 * np.log10(abs((z - 50) / (z + 50)))
    from_z = figures(tool("s11measure", CASES / "ac_rc.dat", "--z", "zin", "--band", "4.25e9", "4.75e9"))
    from_port = figures(tool("s11measure", CASES / "ac_rc.dat", "--v", "v(p)", "--i", "i(vin)",
                             "--band", "4.25e9", "4.75e9"))
    assert from_z["s11_max_db"] == pytest.approx(expected, abs=1e-4)
    assert from_port["s11_max_db"] == pytest.approx(expected, abs=1e-4)


def test_s11measure_errors():
    result = tool("s11measure", CASES / "ac_rc.dat", "--z", "zin", "--v", "v(p)", "--band", "4.25e9", "4.75e9")
    assert result.returncode == 1 and "either --z" in result.stderr
    result = tool("s11measure", CASES / "ac_rc.dat", "--z", "zin", "--band", "3e9", "4.75e9")
    assert result.returncode == 1 and "not inside" in result.stderr
    result = tool("s11measure", CASES / "empty.dat", "--z", "zin", "--band", "4.25e9", "4.75e9")
    assert result.returncode == 1 and "empty" in result.stderr
    result = tool("s11measure", CASES / "ac_rc.dat", "--z", "zin")
    assert result.returncode != 0 and "--band" in result.stderr


# ENVMEASURE

def test_envmeasure_peak_and_residue():
    peak = figures(tool("envmeasure", CASES / "tran_ring.dat", "--signal", "v(a)", "--peak", "3e-9", "4e-9"))
    assert peak == {"peak_v": pytest.approx(0.2 * np.exp(-0.4), rel=0.01)}
    residue = figures(tool("envmeasure", CASES / "tran_ring.dat", "--signal", "v(a)",
                           "--peak", "3e-9", "4e-9", "--next", "8e-9", "9e-9"))
    assert residue == {"residue_pct": pytest.approx(100 * np.exp(-1.0), rel=0.01)}


def test_envmeasure_errors():
    result = tool("envmeasure", CASES / "tran_ring.dat", "--signal", "v(b)", "--peak", "3e-9", "4e-9")
    assert result.returncode == 1 and "no vector v(b)" in result.stderr
    result = tool("envmeasure", CASES / "tran_ring.dat", "--signal", "v(a)", "--peak", "3e-9", "20e-9")
    assert result.returncode == 1 and "not inside" in result.stderr
    result = tool("envmeasure", CASES / "truncated_row.dat", "--signal", "v(a)", "--peak", "0", "1e-13")
    assert result.returncode == 1 and "2 values" in result.stderr
