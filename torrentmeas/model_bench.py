"""Command of the model bench: block simulations at signoff's corner and sample, their parameters, then the model.

Run by signoff as: python3 -m torrentmeas.model_bench [--params-only]"""

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import model, params, raw
from .waveform import MeasureError

DECKS = Path(__file__).resolve().parent.parent / "benches" / "params"
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

VREF = 0.9
CARRIER = 400e3
LOOP_FREQUENCY = 40e3
TRIANGLE_PERIODS = 4
SLOPE_FACTORS = (0.5, 1.0, 1.5)
RAMP_SPAN = 0.1
RAMP_HOLD = 0.2e-6
LOAD_CURRENTS = (-0.06, -0.04, -0.03, -0.02, -0.01, -0.005, -0.002, 0.0, 0.002, 0.005, 0.01, 0.02, 0.03, 0.04, 0.06)
BRIDGE_SLOT = 400e-9
PWM_EDGE = 0.2e-9

# settled-run limits
# The servo rings for tens of microseconds after the start, so the triangle's mean still moves by up
# to 2 mV a period at ff while its shape about the mean repeats within 0.5 mV. Only the shape is held
# tightly, because the integrators follow the mean through tri_cm.
TRIANGLE_DRIFT = 3e-3
TRIANGLE_SHAPE_CHANGE = 1e-3
BRIDGE_SETTLED = 0.02


class RunError(RuntimeError):
    pass


class Corner:
    """What signoff passes to a command: files, folder and conditions."""

    def __init__(self, environ):
        def need(name):
            value = environ.get(f"SIGNOFF_{name}")
            if value is None or value == "":
                raise RunError(f"SIGNOFF_{name} is not set")
            return value

        self.header = Path(need("HEADER"))
        self.netlist = Path(need("NETLIST"))
        self.folder = Path(need("DIR"))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise RunError(f"{path}: no such file")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.name = need("CORNER")
        self.vdd = float(need("VDD"))
        self.temp = float(need("TEMP"))
        self.vbat = float(need("VBAT"))
        seed = environ.get("SIGNOFF_SEED", "")
        self.seed = int(seed) if seed else 0
        self.cpu = {}


def fmt(value):
    return f"{value:.9g}"


def pwl(points):
    return " ".join(f"{fmt(moment)} {fmt(value)}" for moment, value in points)


def simulate(corner, block, values):
    """Write the block's deck with its values filled in, run ngspice on it, and return its printout."""
    text = (DECKS / f"{block}.sp").read_text()
    values = {"HEADER": str(corner.header), "NETLIST": str(corner.netlist), "VDD": fmt(corner.vdd), **values}
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@[A-Z_]+@", text)))
    if left:
        raise RunError(f"{block}: deck values {', '.join(left)} not filled in")
    (corner.folder / f"{block}.sp").write_text(text)
    return run_deck(corner, block)


def run_deck(corner, block):
    """Run BLOCK.sp in the corner's folder on one thread, keep its CPU seconds, and return its
    printout; a non-zero exit or a fault in the printout raises."""
    (corner.folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(corner.folder / f"{block}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{block}.sp"], cwd=corner.folder, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    corner.cpu[block] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    printout = (corner.folder / f"{block}.log").read_text(errors="replace")
    if result.returncode != 0:
        raise RunError(f"{block}: ngspice exited with {result.returncode}, see {block}.log")
    # ngspice carries on past a failed measure or a bad expression, so its printout is checked too
    faults = [line for line in printout.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or re.search(r"meas\w*.*failed|no such vector|not available", line, re.IGNORECASE)]
    if faults:
        raise RunError(f"{block}: {faults[0].strip()} (see {block}.log)")
    return printout


def plot(corner, name, kind):
    return raw.read_plot(corner.folder / name, kind)


def vector(data, name):
    return data[name]


# blocks

def loop_network(corner):
    cm_in = corner.vbat / 6 + 0.6
    echo = simulate(corner, "loopnet", {"CM_IN": fmt(cm_in), "BRIDGE": fmt(corner.vbat / 2),
                                        "FREQUENCY": fmt(LOOP_FREQUENCY), "OMEGA": fmt(2 * math.pi * LOOP_FREQUENCY)})
    return params.loop_values(echo)


def triangle(corner):
    period = 1 / CARRIER
    stop = 0.75 * period + TRIANGLE_PERIODS * period + 0.05e-6
    simulate(corner, "trigen", {"QUARTER": fmt(period / 4), "HIGH": fmt(period / 2 - 1e-9), "PERIOD": fmt(period),
                                "STOP": fmt(stop)})
    data = plot(corner, "trigen.raw", "transient")
    time, tri, clock, follower = data["time"], data["v(tri)"], data["v(tri_clk)"], data["v(tri_cm)"]
    result = params.triangle_period(time, tri, clock, corner.vdd / 2)
    if abs(result["drift"]) > TRIANGLE_DRIFT or result["shape_change"] > TRIANGLE_SHAPE_CHANGE:
        raise MeasureError(f"triangle not settled: its mean moved {result['drift'] * 1e3:.2f} mV and its shape "
                           f"{result['shape_change'] * 1e3:.2f} mV in the last period")
    start = params.waveform.crossings(time, clock, corner.vdd / 2, 1)[-2]
    result["follower"] = params.waveform.mean(time, follower, start, start + result["period"])
    return result


def ota(corner, tri):
    cm_in = corner.vbat / 6 + 0.6
    # the input common mode moves by two thirds of the inputs' own
    swing = 0.15
    simulate(corner, "ota", {"TRI_MEAN": fmt(float(np.mean(tri["shape"]))), "TRI_CM": fmt(tri["follower"]),
                             "BRIDGE": fmt(corner.vbat / 2), "CM_FROM": fmt(VREF - swing), "CM_TO": fmt(VREF + swing),
                             "CM_STEP": fmt(swing)})
    ac = plot(corner, "ota_ac.raw", "ac")
    frequency = ac["frequency"].real
    gain = (ac["v(vop)"] - ac["v(von)"]) / (ac["v(gatep)"] - ac["v(gaten)"])
    a0, gbw = params.single_pole_fit(frequency, gain)

    dc = plot(corner, "ota_dc.raw", "dc")
    gatep, gaten, vop, von = (dc[f"v({name})"].real for name in ("gatep", "gaten", "vop", "von"))
    common_mode = (gatep + gaten) / 2
    offsets = params.ota_offsets(gatep, gaten, vop, von, a0)
    order = np.argsort(common_mode)
    vos, slope = params.offset_line(common_mode[order], offsets[order], cm_in)
    return {"a0": a0, "gbw_hz": gbw, "vos_v": vos, "cm_in_v": cm_in, "vos_cm_slope": slope}


def comparators(corner, tri):
    slopes = [factor * tri["slope"] for factor in SLOPE_FACTORS]
    points, windows = [(0.0, -RAMP_SPAN), (0.3e-6, -RAMP_SPAN)], []
    moment = 0.3e-6
    for slope in slopes:
        ramp = 2 * RAMP_SPAN / slope
        for direction in (1, -1):
            windows.append((moment, moment + ramp + RAMP_HOLD, direction, slope))
            moment += ramp
            points.append((moment, direction * RAMP_SPAN))
            moment += RAMP_HOLD
            points.append((moment, direction * RAMP_SPAN))
    half = corner.vdd / 2
    simulate(corner, "cmp", {"HALF": fmt(half), "RAMP": pwl(points), "STOP": fmt(moment), "MAX_STEP": "1n"})

    tran = plot(corner, "cmp_tran.raw", "transient")
    result = {"slopes_v_per_s": slopes}
    for side in ("p", "n"):
        sweep = plot(corner, f"cmp_trip_{side}.raw", "dc")
        trip = params.trip_point((sweep[f"v(inp_{side})"] - sweep["v(tri)"]).real, sweep[f"v(cmp_{side})"].real, half)
        if abs(trip) > RAMP_SPAN / 2:
            raise MeasureError(f"cmp_{side}: trip point {trip * 1e3:.1f} mV leaves too short a ramp before it")
        difference = tran[f"v(inp_{side})"] - tran["v(tri)"]
        found = params.ramp_delays(tran["time"], difference, tran[f"v(cmp_{side})"], trip, half,
                                   [(start, stop, direction) for start, stop, direction, _ in windows])
        for (delay, measured), window in zip(found, windows):
            if abs(measured / window[3] - 1) > 0.05:
                raise MeasureError(f"cmp_{side}: input slope {measured:g} V/s at the crossing against {window[3]:g} set")
        rise = [delay for (delay, _), window in zip(found, windows) if window[2] > 0]
        fall = [delay for (delay, _), window in zip(found, windows) if window[2] < 0]
        ordered, rise, fall = params.delay_table(slopes, rise, fall)
        result["slopes_v_per_s"] = ordered
        result[side] = {"vos_v": trip, "delay_rise_s": rise, "delay_fall_s": fall}
    return result


def bridge(corner):
    points, load = [(0.0, 0.0)], [(0.0, LOAD_CURRENTS[0])]
    for index, current in enumerate(LOAD_CURRENTS):
        slot = index * BRIDGE_SLOT
        if index:
            load += [(slot, LOAD_CURRENTS[index - 1]), (slot + 5e-9, current)]
        points += [(slot + 100e-9, 0.0), (slot + 100e-9 + PWM_EDGE, corner.vdd),
                   (slot + 300e-9, corner.vdd), (slot + 300e-9 + PWM_EDGE, 0.0)]
    stop = len(LOAD_CURRENTS) * BRIDGE_SLOT
    simulate(corner, "bridge", {"VBAT": fmt(corner.vbat), "PWM": pwl(points), "LOAD": pwl(load),
                                "STOP": fmt(stop), "MAX_STEP": "2n"})
    data = plot(corner, "bridge.raw", "transient")
    time, pwm, out = data["time"], data["v(pwm)"], data["v(out)"]
    rises = params.waveform.crossings(time, pwm, corner.vdd / 2, 1)
    falls = params.waveform.crossings(time, pwm, corner.vdd / 2, -1)
    if rises.size != len(LOAD_CURRENTS) or falls.size != len(LOAD_CURRENTS):
        raise MeasureError(f"bridge: {rises.size} rising and {falls.size} falling pwm edges, {len(LOAD_CURRENTS)} of each expected")

    currents = np.array(LOAD_CURRENTS)
    lows = np.array([params.level(time, out, rise - 40e-9, rise - 5e-9) for rise in rises])
    highs = np.array([params.level(time, out, fall - 40e-9, fall - 5e-9) for fall in falls])
    ron_n = params.fit_ron(currents, lows)
    ron_p = params.fit_ron(currents, highs, corner.vbat)

    delay_rise, delay_fall = [], []
    for current, rise, fall in zip(currents, rises, falls):
        low, high = -current * ron_n, corner.vbat - current * ron_p
        for edge, rising, stop_at, target, store in ((rise, True, rise + 150e-9, high, delay_rise),
                                                    (fall, False, fall + 90e-9, low, delay_fall)):
            params.check_settled(time, out, edge - 2e-9, low if rising else high, BRIDGE_SETTLED,
                                 f"bridge at {current * 1e3:g} mA, before the edge at {edge:g} s")
            params.check_settled(time, out, stop_at, target, BRIDGE_SETTLED,
                                 f"bridge at {current * 1e3:g} mA, end of the window after {edge:g} s")
            store.append(params.equivalent_step(time, out, edge - 2e-9, stop_at, low, high, rising) - edge)
    return {"ron_p_ohm": ron_p, "ron_n_ohm": ron_n, "currents_a": currents.tolist(),
            "delay_rise_s": delay_rise, "delay_fall_s": delay_fall}


# parameter file

def finite(tree, path=""):
    if isinstance(tree, dict):
        for key, value in tree.items():
            finite(value, f"{path}.{key}" if path else key)
    elif isinstance(tree, (list, tuple)):
        for index, value in enumerate(tree):
            finite(value, f"{path}[{index}]")
    elif isinstance(tree, (int, float)) and not isinstance(tree, bool):
        if not math.isfinite(tree):
            raise MeasureError(f"{path} is not finite")


def scalars(tree, prefix=""):
    """Every scalar number of the parameter file, named by its path with underscores."""
    for key, value in tree.items():
        name = f"{prefix}{key}"
        if isinstance(value, dict):
            yield from scalars(value, f"{name}_")
        elif isinstance(value, (int, float)) and not isinstance(value, bool):
            yield name, value


def extract(corner):
    loop = loop_network(corner)
    tri = triangle(corner)
    result = {
        "corner": corner.name, "seed": corner.seed, "temp": corner.temp,
        "vdda": corner.vdd, "vbat": corner.vbat, "vref": VREF,
        "loop": loop,
        "ota": ota(corner, tri),
        "tri": {"period_s": tri["period"], "shape_v": tri["shape"].tolist()},
        "cmp": comparators(corner, tri),
        "bridge": bridge(corner),
    }
    finite(result)
    return result, tri


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params-only", action="store_true", help="stop after the parameter file")
    options = parser.parse_args(argv)
    try:
        corner = Corner(os.environ)
        result, tri = extract(corner)
        (corner.folder / "params.json").write_text(json.dumps(result, indent=1) + "\n")

        for name, value in scalars(result):
            if name != "seed":
                print(f"{name} = {value:.6g}")
        print(f"tri_mean_v = {np.mean(tri['shape']):.6g}")
        print(f"tri_vtp_v = {np.ptp(tri['shape']):.6g}")
        print(f"tri_drift_mv = {tri['drift'] * 1e3:.4g}")
        print(f"tri_shape_change_mv = {tri['shape_change'] * 1e3:.4g}")
        print("cpu seconds: " + ", ".join(f"{block} {seconds:.1f}" for block, seconds in corner.cpu.items()), file=sys.stderr)

        if not options.params_only:
            for case in ("thd", "psrr"):
                figures = model.run(result, case, corner.folder)
                for name in {"thd": ("thd_db", "pload_mw"), "psrr": ("psrr_db",)}[case]:
                    print(f"{name} = {figures[name]:.6g}")
    except (RunError, model.ModelError, MeasureError, raw.RawError, OSError, ValueError, KeyError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
