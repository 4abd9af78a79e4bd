from pathlib import Path

import numpy as np
import pytest

from synthetic import CARRIER, triangle
from torrentmeas import bench, raw, servo
from torrentmeas.waveform import MeasureError

PERIOD = 1 / CARRIER
STEP = 40 * PERIOD


def two_pole(frequency, unity, pole):
    """Closed-loop response of L = (unity/s) / (1 + s/pole) under unity feedback."""
    s = 2j * np.pi * frequency
    loop = (2 * np.pi * unity / s) / (1 + s / (2 * np.pi * pole))
    return loop / (1 + loop)


# pole at the unity frequency: crossover at 0.786 of it and 51.83 degrees; four times above: 76.35 degrees
@pytest.mark.parametrize("ratio, margin, crossover", [(1.0, 51.83, 0.786), (4.0, 76.35, 0.9718)])
def test_loop_margin_of_two_poles(ratio, margin, crossover):
    frequency = np.logspace(2, 9, 141)
    found, at = servo.loop_margin(frequency, two_pole(frequency, 1e6, ratio * 1e6))
    assert found == pytest.approx(margin, abs=0.3)
    assert at == pytest.approx(crossover * 1e6, rel=0.01)


def test_loop_margin_needs_a_crossing():
    frequency = np.logspace(2, 5, 61)
    with pytest.raises(MeasureError, match="never falls"):
        servo.loop_margin(frequency, two_pole(frequency, 1e6, 1e6))
    with pytest.raises(MeasureError, match="already below"):
        servo.loop_margin(frequency, two_pole(frequency, 1e6, 1e6) * 0.1)


# textbook pairs of damping, overshoot and margin
@pytest.mark.parametrize("zeta, margin", [(0.25, 28.0), (0.5, 51.8), (0.7, 65.2)])
def test_margin_from_overshoot(zeta, margin):
    overshoot = np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2))
    assert servo.margin_from_overshoot(overshoot) == pytest.approx(margin, abs=0.1)


def step_response(zeta, ring=100e-6, peak=0.1, periods=200, drift=0.0, before=0.0):
    """tri as a triangle whose per-period mean follows 1 - (step response of a second-order loop)
    after a charge step at STEP, held constant through each carrier period."""
    time = np.linspace(0, STEP + periods * PERIOD, 500 * (40 + periods) + 1)
    omega = 2 * np.pi / ring / np.sqrt(1 - zeta ** 2)
    damped = omega * np.sqrt(1 - zeta ** 2)
    start = np.floor(time / PERIOD + 1e-9) * PERIOD - STEP
    after = start >= 0
    lag = np.where(after, start, 0.0)
    envelope = np.exp(-zeta * omega * lag) / np.sqrt(1 - zeta ** 2)
    closed = 1 - envelope * np.sin(damped * lag + np.arccos(zeta))
    level = np.where(after, peak * (1 - closed) + drift * lag / (periods * PERIOD), before)
    bounds = np.arange(0, STEP + periods * PERIOD + PERIOD / 2, PERIOD)
    return time, triangle(time) + level, bounds


@pytest.mark.parametrize("zeta, margin", [(0.3, 33.3), (0.5, 51.8)])
def test_servo_margin_known_answer(zeta, margin):
    time, tri, bounds = step_response(zeta)
    figures = servo.servo_margin(time, tri, bounds, STEP)
    assert figures["servo_pm_deg"] == pytest.approx(margin, abs=0.7)
    assert figures["servo_step_mv"] == pytest.approx(100, rel=0.01)


def test_servo_margin_floor_when_no_undershoot():
    time = np.linspace(0, STEP + 160 * PERIOD, 200 * 200 + 1)
    start = np.floor(time / PERIOD + 1e-9) * PERIOD - STEP
    level = np.where(start >= 0, 0.1 * np.exp(-np.maximum(start, 0) / 10e-6), 0.0)
    bounds = np.arange(0, STEP + 160 * PERIOD + PERIOD / 2, PERIOD)
    figures = servo.servo_margin(time, triangle(time) + level, bounds, STEP)
    assert figures["servo_overshoot_pct"] == pytest.approx(100 * servo.OVERSHOOT_FLOOR)
    assert figures["servo_pm_deg"] == pytest.approx(servo.margin_from_overshoot(servo.OVERSHOOT_FLOOR))


def test_servo_margin_refuses_a_ringing_tail():
    time, tri, bounds = step_response(0.05, periods=120)
    with pytest.raises(MeasureError, match="not settled"):
        servo.servo_margin(time, tri, bounds, STEP)


@pytest.mark.parametrize("drift, before", [(0.005, 0.0), (0.0, 0.004), (0.0, -0.004)])
def test_servo_margin_refuses_a_trend(drift, before):
    time, tri, bounds = step_response(0.5, drift=drift, before=before)
    with pytest.raises(MeasureError, match="not settled"):
        servo.servo_margin(time, tri, bounds, STEP)


def test_servo_margin_refuses_a_falling_step():
    time, tri, bounds = step_response(0.5, peak=-0.1)
    with pytest.raises(MeasureError, match="does not rise"):
        servo.servo_margin(time, tri, bounds, STEP)


def test_servo_margin_refuses_a_step_between_boundaries():
    time, tri, bounds = step_response(0.5)
    with pytest.raises(MeasureError, match="does not start"):
        servo.servo_margin(time, tri, bounds, STEP + PERIOD / 2)


def test_servo_margin_refuses_a_short_record():
    time, tri, bounds = step_response(0.5, periods=20)
    with pytest.raises(MeasureError, match="after the charge step"):
        servo.servo_margin(time, tri, bounds, STEP)


def loop_raw(path, zeta=0.5, pole_ratio=4.0, cut=0):
    frequency = np.logspace(2, 9, 141)
    closed = two_pole(frequency, 1e6, pole_ratio * 1e6)
    ac = {"frequency": frequency, "v(xbias.x)": closed, "v(vref)": np.ones_like(frequency)}
    time, tri, _ = step_response(zeta)
    clock = 1.8 * ((time / PERIOD + 1e-9) % 1.0 < 0.5)
    current = np.where((time >= STEP) & (time < STEP + 1e-6), 1e-6, 0.0)
    write_ac(path, ac)
    transient = path.with_suffix(".tran")
    raw.write(transient, {"time": time, "v(tri)": tri, "v(tri_clk)": clock, "i(vinj)": current})
    blob = path.read_bytes() + transient.read_bytes()
    path.write_bytes(blob[:len(blob) - cut])
    return path


def write_ac(path, vectors):
    """An AC plot as ngspice writes it: every vector complex."""
    names = list(vectors)
    columns = np.column_stack([np.asarray(vectors[name], dtype=complex) for name in names])
    lines = ["Title: torrentmeas", "Date: none", "Plotname: AC Analysis", "Flags: complex",
             f"No. Variables: {len(names)}", f"No. Points: {columns.shape[0]}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'frequency' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    data = np.column_stack([columns.real, columns.imag]).reshape(-1, 2, len(names)).transpose(0, 2, 1).astype("<f8")
    Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data.tobytes())


def test_bench_prints_least_margin(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VBAT", "3.6")
    path = loop_raw(tmp_path / "trigen_loop.raw")
    assert bench.main(["trigen_loop", "--raw", str(path)]) == 0
    found = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}
    assert found["vi_pm_deg"] == pytest.approx(76.35, abs=0.3)
    assert found["servo_pm_deg"] == pytest.approx(51.8, abs=0.7)
    assert found["pm_deg"] == pytest.approx(found["servo_pm_deg"])
    assert found["step_pc"] == pytest.approx(1.0, rel=0.01)


def test_bench_takes_the_lower_margin_either_way(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VBAT", "3.6")
    path = loop_raw(tmp_path / "trigen_loop.raw", zeta=0.9, pole_ratio=1.0)
    assert bench.main(["trigen_loop", "--raw", str(path)]) == 0
    found = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}
    assert found["servo_pm_deg"] > 70
    assert found["pm_deg"] == pytest.approx(51.83, abs=0.3)


@pytest.mark.parametrize("case", ["missing", "truncated", "unsettled"])
def test_bench_prints_nothing_it_cannot_measure(tmp_path, capsys, monkeypatch, case):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VBAT", "3.6")
    path = tmp_path / "trigen_loop.raw"
    if case == "truncated":
        loop_raw(path, cut=1000)
    elif case == "unsettled":
        loop_raw(path, zeta=0.05)
    assert bench.main(["trigen_loop", "--raw", str(path)]) == 1
    assert "pm_deg" not in capsys.readouterr().out
