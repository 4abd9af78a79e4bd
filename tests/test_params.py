import os
from pathlib import Path

import numpy as np
import pytest

from torrentmeas import model_bench, params, raw
from torrentmeas.waveform import MeasureError

CASES = Path(__file__).parent / "cases" / "params"


# printout of a deck

def test_loop_values_from_a_printout():
    loop = params.loop_values((CASES / "loopnet_tt.log").read_text())
    assert loop["rin_p"] == pytest.approx(249798)
    assert loop["rfb_n"] == pytest.approx(499597)
    assert loop["rhold"] == pytest.approx(523340)
    assert loop["c1_p"] == pytest.approx(41.6598e-12)
    assert loop["ccm_p"] == pytest.approx(66.0222e-12 - 41.6493e-12 * 0.742468)


def test_missing_garbled_and_repeated_values_raise():
    text = (CASES / "loopnet_tt.log").read_text()
    with pytest.raises(MeasureError):
        params.loop_values(text.replace("rz_n = 49222.4", ""))
    with pytest.raises(MeasureError):
        params.loop_values(text.replace("rz_n = 49222.4", "rz_n = "))
    with pytest.raises(MeasureError):
        params.loop_values(text.replace("rz_n = 49222.4", "rz_n = 4.9e4x"))
    with pytest.raises(MeasureError):
        params.loop_values(text + "rin_p = 1\n")
    with pytest.raises(MeasureError):
        params.loop_values(text[: len(text) // 2])


def test_echoed_reads_numbers():
    assert params.echoed("a = -1.5E-06\nb = 3\n", ["a", "b"]) == {"a": -1.5e-6, "b": 3.0}


# OTA

def one_pole(a0, gbw, second=None):
    frequency = np.logspace(0, 8, 161)
    gain = a0 / (1 + 1j * frequency * a0 / gbw)
    if second:
        gain = gain / (1 + 1j * frequency / second)
    return frequency, gain


def test_single_pole_fit_returns_a0_and_gbw():
    frequency, gain = one_pole(5000, 12e6, second=60e6)
    a0, gbw = params.single_pole_fit(frequency, gain)
    assert a0 == pytest.approx(5000, rel=1e-3)
    assert gbw == pytest.approx(12e6, rel=0.02)


def test_single_pole_fit_refuses_bad_input():
    frequency, gain = one_pole(5000, 12e6)
    with pytest.raises(MeasureError):
        params.single_pole_fit(frequency[:3], gain[:3])
    with pytest.raises(MeasureError):
        params.single_pole_fit(frequency[::-1], gain[::-1])
    broken = gain.copy()
    broken[40] = np.nan
    with pytest.raises(MeasureError):
        params.single_pole_fit(frequency, broken)
    with pytest.raises(MeasureError):
        params.single_pole_fit(frequency[:60], gain[:60])


def test_ota_offset_and_slope():
    common_mode = np.array([1.1, 1.2, 1.3])
    vos = 2e-3 + 0.01 * (common_mode - 1.2)
    a0 = 5000.0
    gatep, gaten = common_mode + 1e-4, common_mode - 1e-4
    vd = a0 * (gatep - gaten + vos)
    offsets = params.ota_offsets(gatep, gaten, 0.9 + vd / 2, 0.9 - vd / 2, a0)
    offset, slope = params.offset_line(common_mode, offsets, 1.2)
    assert offset == pytest.approx(2e-3, rel=1e-6)
    assert slope == pytest.approx(0.01, rel=1e-6)
    with pytest.raises(MeasureError):
        params.offset_line(common_mode, offsets, 1.4)


# triangle

def triangle(stop, low=0.55, high=1.25, period=2.5e-6, step=5e-9):
    time = np.arange(0, stop, step)
    phase = (time / period) % 1.0
    tri = np.where(phase < 0.5, low + 2 * (high - low) * phase, high - 2 * (high - low) * (phase - 0.5))
    clock = np.where(phase < 0.5, 1.8, 0.0)
    return time, tri, clock


def test_triangle_period_shape_and_slope():
    time, tri, clock = triangle(8.6e-6)
    result = params.triangle_period(time, tri, clock, 0.9)
    assert result["period"] == pytest.approx(2.5e-6, rel=1e-4)
    assert result["shape"].size == 50
    assert result["shape"][0] == pytest.approx(0.55, abs=2e-3)
    assert result["shape"][25] == pytest.approx(1.25, abs=2e-3)
    assert result["shape"][10] == pytest.approx(0.55 + 0.7 * 0.4, abs=2e-3)
    assert result["slope"] == pytest.approx(2 * 0.7 / 2.5e-6, rel=1e-3)
    assert abs(result["drift"]) < 1e-6 and result["shape_change"] < 1e-6


def test_triangle_drift_is_seen():
    time, tri, clock = triangle(8.6e-6)
    moved = tri + 1e-3 * time / 2.5e-6
    result = params.triangle_period(time, moved, clock, 0.9)
    assert result["drift"] == pytest.approx(1e-3, rel=0.02)


def test_triangle_needs_two_periods():
    time, tri, clock = triangle(4.0e-6)
    with pytest.raises(MeasureError):
        params.triangle_period(time, tri, clock, 0.9)


# comparator

def test_trip_point():
    difference = np.linspace(-0.05, 0.05, 201)
    out = 0.9 + 0.9 * np.tanh((difference - 3e-3) / 1e-4)
    assert params.trip_point(difference, out, 0.9) == pytest.approx(3e-3, abs=1e-5)
    with pytest.raises(MeasureError):
        params.trip_point(difference, 1.8 - out, 0.9)
    with pytest.raises(MeasureError):
        params.trip_point(difference, np.zeros_like(difference), 0.9)


def ramp_run(trip, delay_rise, delay_fall, slope=0.5e6, step=0.1e-9):
    time = np.arange(0, 2e-6, step)
    up = -0.1 + slope * (time - 0.2e-6)
    down = 0.1 - slope * (time - 1.2e-6)
    difference = np.clip(np.where(time < 1.0e-6, up, down), -0.1, 0.1)
    crossing_up = 0.2e-6 + (trip + 0.1) / slope
    crossing_down = 1.2e-6 + (0.1 - trip) / slope
    out = np.where((time > crossing_up + delay_rise) & (time < crossing_down + delay_fall), 1.8, 0.0)
    return time, difference, out


def test_ramp_delays_per_direction():
    time, difference, out = ramp_run(4e-3, 5e-9, 8e-9)
    found = params.ramp_delays(time, difference, out, 4e-3, 0.9, [(0.1e-6, 1.0e-6, 1), (1.1e-6, 2e-6, -1)])
    (rise, rise_slope), (fall, fall_slope) = found
    assert rise == pytest.approx(5e-9, abs=0.1e-9)
    assert fall == pytest.approx(8e-9, abs=0.1e-9)
    assert rise_slope == pytest.approx(0.5e6, rel=1e-3) and fall_slope == pytest.approx(0.5e6, rel=1e-3)


def test_ramp_delays_refuse_a_missing_edge():
    time, difference, out = ramp_run(4e-3, 5e-9, 8e-9)
    with pytest.raises(MeasureError):
        params.ramp_delays(time, difference, np.zeros_like(out), 4e-3, 0.9, [(0.1e-6, 1.0e-6, 1)])
    with pytest.raises(MeasureError):
        params.ramp_delays(time, difference, out, 4e-3, 0.9, [(0.1e-6, 0.409e-6, 1)])


def test_delay_table_sorts_by_slope_in_either_order():
    slopes, rise, fall = params.delay_table([3e5, 1e5, 2e5], [3e-9, 5e-9, 4e-9], [6e-9, 8e-9, 7e-9])
    assert slopes == [1e5, 2e5, 3e5]
    assert rise == [5e-9, 4e-9, 3e-9] and fall == [8e-9, 7e-9, 6e-9]
    slopes, rise, fall = params.delay_table([1e5, 2e5, 3e5], [5e-9, 4e-9, 3e-9], [8e-9, 7e-9, 6e-9])
    assert slopes == [1e5, 2e5, 3e5] and rise == [5e-9, 4e-9, 3e-9]
    with pytest.raises(MeasureError):
        params.delay_table([1e5, 1e5], [1e-9, 1e-9], [1e-9, 1e-9])


# bridge

def test_fit_ron_from_levels():
    currents = np.array([-0.06, -0.02, 0.0, 0.02, 0.06])
    assert params.fit_ron(currents, -currents * 0.9) == pytest.approx(0.9)
    assert params.fit_ron(currents, 3.6 - currents * 1.2, 3.6) == pytest.approx(1.2)
    with pytest.raises(MeasureError):
        params.fit_ron(currents, currents * 0.9)


def edge(low, high, start, stop, step=0.05e-9, total=200e-9):
    time = np.arange(0, total, step)
    out = np.interp(time, [start, stop], [low, high])
    return time, out


def test_equivalent_step_of_a_ramp_is_its_middle():
    low, high = -0.05, 3.5
    time, out = edge(low, high, 50e-9, 54e-9)
    assert params.equivalent_step(time, out, 10e-9, 150e-9, low, high, True) == pytest.approx(52e-9, abs=0.01e-9)
    time, out = edge(high, low, 50e-9, 56e-9)
    assert params.equivalent_step(time, out, 10e-9, 150e-9, low, high, False) == pytest.approx(53e-9, abs=0.01e-9)


def test_equivalent_step_counts_a_dead_time_plateau():
    # a rising edge that pauses halfway for 2 ns steps at the middle of the pause
    low, high = 0.0, 3.6
    time = np.arange(0, 200e-9, 0.01e-9)
    out = np.interp(time, [50e-9, 50.5e-9, 52.5e-9, 53e-9], [low, 1.8, 1.8, high])
    assert params.equivalent_step(time, out, 10e-9, 150e-9, low, high, True) == pytest.approx(51.5e-9, abs=0.01e-9)


def test_equivalent_step_refuses_swapped_levels_and_short_runs():
    time, out = edge(0.0, 3.6, 50e-9, 54e-9)
    with pytest.raises(MeasureError):
        params.equivalent_step(time, out, 10e-9, 150e-9, 3.6, 0.0, True)
    with pytest.raises(MeasureError):
        params.equivalent_step(time, out, 10e-9, 250e-9, 0.0, 3.6, True)
    with pytest.raises(MeasureError):
        params.check_settled(time, out, 52e-9, 3.6, 0.02, "edge")


# the command around ngspice

def corner_environment(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* nokit\n")
    netlist.write_text("* cells\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "run"),
            "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_VBAT": "3.6", "SIGNOFF_SEED": ""}


def test_corner_needs_every_setting(tmp_path):
    environment = corner_environment(tmp_path)
    corner = model_bench.Corner(environment)
    assert corner.seed == 0 and corner.vbat == 3.6
    del environment["SIGNOFF_VBAT"]
    with pytest.raises(model_bench.RunError):
        model_bench.Corner(environment)


def fake_ngspice(tmp_path, monkeypatch, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_failed_ngspice_run_raises(tmp_path, monkeypatch):
    corner = model_bench.Corner(corner_environment(tmp_path))
    fake_ngspice(tmp_path, monkeypatch, "echo 'rin_p = 1'\nexit 1")
    with pytest.raises(model_bench.RunError):
        model_bench.loop_network(corner)


def test_ngspice_error_line_raises(tmp_path, monkeypatch):
    corner = model_bench.Corner(corner_environment(tmp_path))
    fake_ngspice(tmp_path, monkeypatch, "echo 'Error: RHS \"x\" invalid'\nexit 0")
    with pytest.raises(model_bench.RunError):
        model_bench.loop_network(corner)


def test_garbled_printout_raises(tmp_path, monkeypatch):
    corner = model_bench.Corner(corner_environment(tmp_path))
    fake_ngspice(tmp_path, monkeypatch, f"head -c 300 '{CASES / 'loopnet_tt.log'}'")
    with pytest.raises(MeasureError):
        model_bench.loop_network(corner)


def test_missing_or_truncated_raw_file_raises(tmp_path, monkeypatch):
    corner = model_bench.Corner(corner_environment(tmp_path))
    fake_ngspice(tmp_path, monkeypatch, "exit 0")
    with pytest.raises(raw.RawError):
        model_bench.bridge(corner)
    time = np.linspace(0, 1e-6, 11)
    raw.write(corner.folder / "bridge.raw", {"time": time, "v(pwm)": time, "v(out)": time})
    (corner.folder / "bridge.raw").write_bytes((corner.folder / "bridge.raw").read_bytes()[:-40])
    with pytest.raises(raw.RawError):
        model_bench.bridge(corner)


def test_parameter_file_must_be_finite():
    with pytest.raises(MeasureError):
        model_bench.finite({"loop": {"rin_p": float("nan")}})
    model_bench.finite({"loop": {"rin_p": 250e3}, "tri": {"shape_v": [0.5, 0.6]}})
