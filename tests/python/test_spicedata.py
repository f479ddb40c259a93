import numpy as np
import pytest

from helpers import CASES, write_wrdata
from wink import SpiceDataError
from wink.spicedata import read_wrdata


# NGSPICE OUTPUT

def test_ac_columns_pair_into_complex_vectors():
    data = read_wrdata(CASES / "ac_rc.dat")
    assert list(data) == ["frequency", "zin", "v(p)", "i(vin)"]
    assert data.scale == "frequency"
    assert data["frequency"].dtype == float
    assert data["zin"].dtype == complex
    assert data["frequency"][0] == 4.0e9
    assert data["frequency"][-1] == 5.0e9
    omega = 2 * np.pi * data["frequency"]
    assert np.allclose(data["zin"], 75 + 1 / (1j * omega * 0.5e-12), rtol=1e-8)
    assert np.allclose(data["v(p)"], 1.0)


def test_tran_columns_are_real():
    data = read_wrdata(CASES / "tran_ring.dat", ["time", "v(a)"])
    assert data.scale == "time"
    assert data["time"].dtype == float and data["v(a)"].dtype == float
    assert len(data["time"]) == len(data["v(a)"]) == 1208
    assert np.all(np.diff(data["time"]) > 0)
    assert data["v(a)"][0] == pytest.approx(0.6)


def test_written_values_round_trip(tmp_path):
    path = tmp_path / "round.dat"
    t = np.linspace(0, 1e-9, 5)
    write_wrdata(path, {"time": t, "v(x)": -2 * t / 1e-9, "z": t + 1j})
    data = read_wrdata(path)
    assert np.allclose(data["v(x)"], [0, -0.5, -1, -1.5, -2])
    assert np.allclose(data["z"].imag, 1.0)


# BROKEN FILES

@pytest.mark.parametrize("name, message", [
    ("empty.dat", "empty"),
    ("header_only.dat", "no data rows"),
    ("truncated_row.dat", ":4: 2 values, header has 3"),
    ("non_numeric.dat", ":4: non-numeric"),
    ("nan_row.dat", ":3: NaN"),
    ("no_header.dat", "wr_vecnames"),
    ("multiscale.dat", "wr_singlescale"),
    ("not_utf8.dat", "not UTF-8"),
])
def test_broken_file_raises(name, message):
    with pytest.raises(SpiceDataError, match=message):
        read_wrdata(CASES / name)


def test_missing_file_raises(tmp_path):
    with pytest.raises(SpiceDataError, match="cannot read"):
        read_wrdata(tmp_path / "absent.dat")


def test_missing_vector_raises():
    with pytest.raises(SpiceDataError, match="no vector v\\(data\\)"):
        read_wrdata(CASES / "tran_ring.dat", ["time", "v(data)"])
    data = read_wrdata(CASES / "tran_ring.dat")
    with pytest.raises(SpiceDataError, match="no vector 'v\\(b\\)'"):
        data["v(b)"]


def test_error_is_a_value_error():
    assert issubclass(SpiceDataError, ValueError)
