import numpy as np
import pytest

from torrentmeas import raw


def sample(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    path = tmp_path / "run.raw"
    raw.write(path, {"time": time, "v(outp)": 2 * time * 1e6, "v(outn)": -time * 1e6})
    return path, time


def test_round_trip(tmp_path):
    path, time = sample(tmp_path)
    plot = raw.read_plot(path)
    assert np.array_equal(plot["time"], time)
    assert plot["v(outp)"][-1] == pytest.approx(2.0)
    assert plot["v(outn)"][-1] == pytest.approx(-1.0)


def test_missing_file(tmp_path):
    with pytest.raises(raw.RawError, match="no such"):
        raw.read(tmp_path / "absent.raw")


def test_truncated(tmp_path):
    path, _ = sample(tmp_path)
    path.write_bytes(path.read_bytes()[:-9])
    with pytest.raises(raw.RawError, match="truncated"):
        raw.read(path)


def test_garbled_header(tmp_path):
    path, _ = sample(tmp_path)
    path.write_bytes(path.read_bytes().replace(b"No. Points: 11", b"No. Points: eleven"))
    with pytest.raises(raw.RawError, match="unreadable"):
        raw.read(path)


def test_garbled_variable_line(tmp_path):
    path, _ = sample(tmp_path)
    path.write_bytes(path.read_bytes().replace(b"\t2\tv(outn)", b"\t7\tv(outn)"))
    with pytest.raises(raw.RawError, match="garbled"):
        raw.read(path)


def test_no_binary_section(tmp_path):
    path = tmp_path / "text.raw"
    path.write_text("Title: x\nPlotname: Transient Analysis\nValues:\n")
    with pytest.raises(raw.RawError, match="Binary"):
        raw.read(path)


def test_nan_refused(tmp_path):
    path = tmp_path / "nan.raw"
    raw.write(path, {"time": [0.0, 1.0], "v(a)": [0.0, np.nan]})
    with pytest.raises(raw.RawError, match="NaN"):
        raw.read(path)


def test_missing_vector(tmp_path):
    path, _ = sample(tmp_path)
    with pytest.raises(raw.RawError, match="no vector"):
        raw.read_plot(path)["v(hold)"]
