import numpy as np
import pytest

from synthetic import bd_channel
from torrentmeas import bench, raw

VBAT = 3.6


def channel_raw(path, hold_falls=True, offset=0.0, periods=1, depth=0.3, hold_back=None):
    base = bd_channel(0.45, tone=4e3, depth=depth, step=5e-9, periods=periods)
    time = base["time"]
    # mute for the first 10 us, then hand-over
    hold = np.where(time < 10e-6, 1.8, 0.0) if hold_falls else np.full_like(time, 1.8)
    if hold_back is not None:
        # falls back to mute for one carrier period
        hold[(time >= hold_back) & (time < hold_back + 2.5e-6)] = 1.8
    outp, outn = VBAT * base["outp"] + offset, VBAT * base["outn"]
    vectors = {"time": time, "v(xdut.tri_clk)": 1.8 * base["tri_clk"], "v(xdut.hold)": hold, "v(xdut.tri)": base["tri"],
               "v(xdut.vop)": base["vop"], "v(xdut.von)": base["von"], "v(outp)": outp, "v(outn)": outn,
               "v(vbat)": np.full_like(time, VBAT), "i(vbat_src)": np.full_like(time, -1e-3),
               "v(vdda)": np.full_like(time, 1.8), "i(vdda_src)": np.full_like(time, -0.5e-3),
               "i(vsense)": (outp - outn) / 32.0, "v(inp)": 0.9 + 0.1 * np.sin(2 * np.pi * 4e3 * time),
               "v(inn)": 0.9 - 0.1 * np.sin(2 * np.pi * 4e3 * time), "v(en)": np.where(time < 1e-6, 0.0, 1.8)}
    raw.write(path, vectors)
    return path


@pytest.fixture
def supplies(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VBAT", str(VBAT))


def figures(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.split("\n") if " = " in line}


@pytest.mark.parametrize("offset", [0.012, -0.012])
def test_offset_after_handover(tmp_path, capsys, supplies, offset):
    path = channel_raw(tmp_path / "channel.raw", offset=offset, depth=0.0)
    assert bench.main(["offset", "--raw", str(path)]) == 0
    assert figures(capsys)["offset_mv"] == pytest.approx(12.0, rel=1e-3)


def test_offset_fails_while_muted(tmp_path, capsys, supplies):
    path = channel_raw(tmp_path / "channel.raw", hold_falls=False)
    assert bench.main(["offset", "--raw", str(path)]) == 1
    assert "never left mute" in capsys.readouterr().err


@pytest.mark.parametrize("back, returns", [(None, 0), (100e-6, 1)])
def test_returns_to_mute_are_counted(tmp_path, capsys, supplies, back, returns):
    path = channel_raw(tmp_path / "channel.raw", periods=1.3, hold_back=back)
    assert bench.main(["ripple", "--raw", str(path)]) == 0
    found = figures(capsys)
    assert found["mute_returns"] == returns
    assert found["handover_at_us"] == pytest.approx(10.0, abs=0.01)


def test_idle_power_sign(tmp_path, capsys, supplies):
    path = channel_raw(tmp_path / "channel.raw")
    assert bench.main(["idle", "--raw", str(path)]) == 0
    found = figures(capsys)
    assert found["idle_mw"] == pytest.approx(3.6 + 0.9, rel=1e-6)
    assert found["pbat_mw"] == pytest.approx(3.6, rel=1e-6)


def test_record_past_the_run_fails(tmp_path, capsys, supplies):
    path = channel_raw(tmp_path / "channel.raw")
    assert bench.main(["ripple", "--raw", str(path)]) == 1
    assert "before the record ends" in capsys.readouterr().err


def test_ripple_of_a_long_enough_run(tmp_path, capsys, supplies):
    path = channel_raw(tmp_path / "channel.raw", periods=1.3)
    assert bench.main(["ripple", "--raw", str(path)]) == 0
    found = figures(capsys)
    assert found["slope_ratio"] == pytest.approx(0.45, abs=0.01)
    assert found["bad_periods"] == 0


def test_truncated_raw_fails(tmp_path, capsys, supplies):
    path = channel_raw(tmp_path / "channel.raw")
    path.write_bytes(path.read_bytes()[:-100])
    assert bench.main(["idle", "--raw", str(path)]) == 1
    assert "truncated" in capsys.readouterr().err


def test_supplies_must_be_given(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    path = channel_raw(tmp_path / "channel.raw")
    assert bench.main(["idle", "--raw", str(path)]) == 2
