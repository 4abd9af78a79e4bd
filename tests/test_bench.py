import numpy as np
import pytest

from synthetic import bd_channel
from torrentmeas import bench, raw

VBAT = 3.6


def channel_raw(path, hold_falls=True, offset=0.0, periods=1, depth=0.3, hold_back=None, battery_ma=1e-3, vdda_ma=0.5e-3, settle_at=None, handover=10e-6,
                tone_at=0.0, cmp_shift=None, alternate=(0.0, 0.0), tone_phase=0.0):
    base = bd_channel(0.45, tone=4e3, depth=depth, step=5e-9, periods=periods)
    time = base["time"]
    # mute for the first 10 us (or until handover), then hand-over
    hold = np.where(time < handover, 1.8, 0.0) if hold_falls else np.full_like(time, 1.8)
    if hold_back is not None:
        # falls back to mute for one carrier period
        hold[(time >= hold_back) & (time < hold_back + 2.5e-6)] = 1.8
    outp, outn = VBAT * base["outp"] + offset, VBAT * base["outn"]
    # outp moves up and down by turns from one carrier period to the next, by alternate[0] until 45 us
    # and alternate[1] after it
    turn = np.where(np.floor(time * 400e3 + 1e-6) % 2 == 0, 1.0, -1.0)
    outp = outp + turn * np.where(time < 45e-6, alternate[0], alternate[1])
    if settle_at is not None:
        # the offset decays to nothing at settle_at, so the output settles there
        outp = np.where(time < settle_at, outp, VBAT * base["outp"])
    # the input tone starts at tone_at, from zero unless tone_phase (degrees) makes it start with a step
    tone = np.sin(2 * np.pi * 4e3 * (time - tone_at) + np.radians(tone_phase)) * (time >= tone_at)
    vectors = {"time": time, "v(xdut.tri_clk)": 1.8 * base["tri_clk"], "v(xdut.hold)": hold, "v(xdut.tri)": base["tri"],
               "v(xdut.vop)": base["vop"], "v(xdut.von)": base["von"], "v(outp)": outp, "v(outn)": outn,
               "v(vbat)": np.full_like(time, VBAT), "i(vbat_src)": np.full_like(time, -battery_ma),
               "v(vdda)": np.full_like(time, 1.8), "i(vdda_src)": np.full_like(time, -vdda_ma),
               "i(vsense)": (outp - outn) / 32.0, "v(inp)": 0.9 + 0.1 * tone, "v(inn)": 0.9 - 0.1 * tone, "v(en)": np.where(time < 1e-6, 0.0, 1.8),
               "v(xdut.vip)": np.where(time < 30e-6, 1.0, 1.2), "v(xdut.vin)": np.full_like(time, 1.1),
               "v(clk)": 1.8 * ((time * 800e3) % 1.0 < 0.5), "v(xdut.cmp_p)": 1.8 * base["outp"], "v(xdut.cmp_n)": 1.8 * base["outn"]}
    if cmp_shift is not None:
        # cmp_p, high after the vertex at 20 us, falls cmp_shift after that rising clock edge
        moved = (time >= 20e-6 + cmp_shift) & (time < 20.3e-6)
        vectors["v(xdut.cmp_p)"] = np.where(moved, 0.0, vectors["v(xdut.cmp_p)"])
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


# The ripple record starts as the others do and ends 30 degrees of the tone after the second zero
# crossing that lies at least 30 degrees inside it.
@pytest.mark.parametrize("tone_at, tone_phase, periods, start_us, stop_us", [
    (0.0, 0.0, 1.3, 25.0, 250.0 + 250.0 / 12),
    # a tone that starts at its peak: crossings 62.5 us and 187.5 us after its start
    (20e-6, 90.0, 1.0, 45.0, 207.5 + 250.0 / 12),
    (20e-6, -90.0, 1.0, 45.0, 207.5 + 250.0 / 12)])
def test_ripple_record_holds_both_zero_crossings(tmp_path, capsys, supplies, tone_at, tone_phase, periods, start_us, stop_us):
    path = channel_raw(tmp_path / "channel.raw", periods=periods, tone_at=tone_at, tone_phase=tone_phase)
    assert bench.main(["ripple", "--raw", str(path)]) == 0
    found = figures(capsys)
    assert found["record_start_us"] == pytest.approx(start_us, abs=0.02)
    assert found["record_stop_us"] == pytest.approx(stop_us, abs=0.02)
    assert found["slope_ratio"] == pytest.approx(0.45, abs=0.01)


def test_ripple_record_without_its_second_crossing_fails(tmp_path, capsys, supplies):
    # a tone from its peak at 20 us crosses zero at 82.5 and 207.5 us, and the record would end at 228.3 us
    path = channel_raw(tmp_path / "channel.raw", periods=0.9, tone_at=20e-6, tone_phase=90.0)
    assert bench.main(["ripple", "--raw", str(path)]) == 1
    assert "before the record ends" in capsys.readouterr().err


@pytest.mark.parametrize("tone_at, start_us", [(0.0, 25.0), (30e-6, 55.0)])
def test_record_waits_for_the_tone_to_settle(tmp_path, capsys, supplies, tone_at, start_us):
    # hand-over at 10 us: the record starts 25 us after the tone does, never 10 us after hand-over
    path = channel_raw(tmp_path / "channel.raw", periods=1.3, tone_at=tone_at)
    assert bench.main(["power", "--raw", str(path)]) == 0
    assert figures(capsys)["record_start_us"] == pytest.approx(start_us, abs=0.02)


def test_truncated_raw_fails(tmp_path, capsys, supplies):
    path = channel_raw(tmp_path / "channel.raw")
    path.write_bytes(path.read_bytes()[:-100])
    assert bench.main(["idle", "--raw", str(path)]) == 1
    assert "truncated" in capsys.readouterr().err


def test_supplies_must_be_given(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    path = channel_raw(tmp_path / "channel.raw")
    assert bench.main(["idle", "--raw", str(path)]) == 2


# Known answers for the efficiency, output-power and start-up measurements (design review R13);
# the PWM edges on the 5 ns grid put the load power 0.3 % off its ideal, inside the 0.5 % allowed.
# Naturally sampled BD outputs carry a differential fundamental of depth * VBAT, so with depth 0.3
# at 3.6 V the receiver sees 1.08 V and 33.75 mA, 18.225 mW in 32 ohm. The inputs differ by 0.2 V.
LOAD_MW = (0.3 * VBAT) ** 2 / (2 * 32.0) * 1e3


def test_output_power_known_answer(tmp_path, capsys, supplies):
    path = channel_raw(tmp_path / "channel.raw", periods=1.3)
    assert bench.main(["power", "--raw", str(path)]) == 0
    found = figures(capsys)
    assert found["pout_mw"] == pytest.approx(LOAD_MW, rel=5e-3)
    assert found["thd_pct"] < 0.5
    assert found["bad_periods"] == 0


def test_efficiency_known_answer(tmp_path, capsys, supplies):
    # 5 mA from the battery and 4 mA from VDDA: 18 mW and 7.2 mW, so leaving VDDA out would read 101 %
    path = channel_raw(tmp_path / "channel.raw", periods=1.3, battery_ma=5e-3, vdda_ma=4e-3)
    assert bench.main(["efficiency", "--raw", str(path)]) == 0
    found = figures(capsys)
    assert found["pbat_mw"] == pytest.approx(18.0, rel=1e-6)
    assert found["pvdda_mw"] == pytest.approx(7.2, rel=1e-6)
    assert found["eff_pct"] == pytest.approx(100 * LOAD_MW / 25.2, rel=5e-3)
    # gain of the output over the input, not its inverse: 1.08 V over 0.2 V
    assert found["gain_db"] == pytest.approx(20 * np.log10(1.08 / 0.2), abs=0.02)


def test_startup_counts_from_en_to_the_settled_period(tmp_path, capsys, supplies):
    # en rises at 1 us and hand-over comes at 25 us. A 50 mV offset ends at 41.5 us, inside the
    # carrier period from 40 to 42.5 us, whose mean is then 30 mV off, so the first settled period
    # starts at 42.5 us: 41.5 us after en. The OTA input common mode is 1.05 V until 30 us.
    path = channel_raw(tmp_path / "channel.raw", periods=0.36, depth=0.0, offset=0.05, settle_at=41.5e-6, handover=25e-6)
    assert bench.main(["startup", "--raw", str(path)]) == 0
    found = figures(capsys)
    assert found["settle_us"] == pytest.approx(41.5, abs=0.01)
    assert found["handover_us"] == pytest.approx(24.0, abs=0.01)
    assert found["mute_cm_min_v"] == pytest.approx(1.05, abs=1e-6)
    # at zero input the comparators switch in mid-ramp, half a clock period from each sampling edge
    assert found["sample_margin_ns"] == pytest.approx(625.0, abs=6.0)


def test_sample_margin_finds_an_edge_near_the_clock(tmp_path, capsys, supplies):
    path = channel_raw(tmp_path / "channel.raw", periods=0.36, depth=0.0, offset=0.05, settle_at=41.5e-6, handover=25e-6, cmp_shift=10e-9)
    assert bench.main(["startup", "--raw", str(path)]) == 0
    # each edge of the synthetic run lands within 5 ns of its ideal time on the run's 5 ns grid,
    # where the clock's falling edges would read 615 ns
    assert figures(capsys)["sample_margin_ns"] == pytest.approx(10.0, abs=6.0)


def test_startup_fails_when_mute_ends_early(tmp_path, capsys, supplies):
    path = channel_raw(tmp_path / "channel.raw", periods=0.3, depth=0.0)
    assert bench.main(["startup", "--raw", str(path)]) == 1
    assert "within 20 us of en" in capsys.readouterr().err


# The idle record runs from 20 to 70 us here: hand-over at 10 us, then SETTLE.
@pytest.mark.parametrize("alternate, step_mv", [((0.004, 0.004), 8.0), ((0.002, 0.006), 12.0), ((0.006, 0.002), 12.0)])
def test_idle_alternation_of_a_known_output(tmp_path, capsys, supplies, alternate, step_mv):
    path = channel_raw(tmp_path / "channel.raw", depth=0.0, alternate=alternate)
    assert bench.main(["idle", "--raw", str(path)]) == 0
    assert figures(capsys)["alternation_mv"] == pytest.approx(step_mv, rel=1e-2)


@pytest.mark.parametrize("offset", [0.0, 0.012, -0.012])
def test_idle_alternation_of_a_steady_output(tmp_path, capsys, supplies, offset):
    path = channel_raw(tmp_path / "channel.raw", depth=0.0, offset=offset)
    assert bench.main(["idle", "--raw", str(path)]) == 0
    assert figures(capsys)["alternation_mv"] == pytest.approx(0.0, abs=1e-6)


def test_idle_alternation_of_a_short_run_fails(tmp_path, capsys, supplies):
    path = channel_raw(tmp_path / "channel.raw", depth=0.0, periods=0.25, alternate=(0.004, 0.004))
    assert bench.main(["idle", "--raw", str(path)]) == 1
    assert "before 20 carrier periods" in capsys.readouterr().err


def test_idle_alternation_of_a_truncated_raw_fails(tmp_path, capsys, supplies):
    path = channel_raw(tmp_path / "channel.raw", depth=0.0, alternate=(0.004, 0.004))
    path.write_bytes(path.read_bytes()[:-100])
    assert bench.main(["idle", "--raw", str(path)]) == 1
    assert "truncated" in capsys.readouterr().err


# The start-up bench gives the idle record's alternation too, from SETTLE after hand-over: with
# hand-over at 25 us that is 35 to 85 us, after the alternation's change at 45 us.
@pytest.mark.parametrize("alternate, step_mv", [((0.004, 0.004), 8.0), ((0.002, 0.006), 12.0), ((0.006, 0.002), 12.0)])
def test_startup_alternation_of_a_known_output(tmp_path, capsys, supplies, alternate, step_mv):
    path = channel_raw(tmp_path / "channel.raw", periods=0.36, depth=0.0, handover=25e-6, alternate=alternate)
    assert bench.main(["startup", "--raw", str(path)]) == 0
    assert figures(capsys)["alternation_mv"] == pytest.approx(step_mv, rel=1e-2)


def test_startup_without_the_idle_record_fails(tmp_path, capsys, supplies):
    path = channel_raw(tmp_path / "channel.raw", periods=0.32, depth=0.0, handover=25e-6)
    assert bench.main(["startup", "--raw", str(path)]) == 1
    assert "before 20 carrier periods" in capsys.readouterr().err
