"""Runs the real-number channel model (build/model) and measures its output."""

import argparse
import json
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from . import power, spectrum
from .waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent
BINARY = ROOT / "build" / "model" / "Vmodel_top"

RSOURCE = 1e3
RLOAD = 32.0
LLOAD = 100e-6
CLOCK_PERIOD = 1.25e-6
WINDOW = 125e-9

# schema of the parameter file: key, then a scalar or the required list length (0 for any)
SCALARS = ["vdda", "vbat", "vref"]
LOOP = ["rin_p", "rin_n", "rfb_p", "rfb_n", "c1_p", "c2_p", "rz_p", "c1_n", "c2_n", "rz_n",
        "ccm_p", "ccm_n", "rhold"]
OTA = ["a0", "gbw_hz", "vos_v", "cm_in_v", "vos_cm_slope"]
CMP_SIDE = ["vos_v", "delay_rise_s", "delay_fall_s"]

# The network is integrated exactly (exp(A h)) and every crossing is solved on the exact state, so
# the step sets only the cost. At 3.6 V the ideal channel reads -100.5 dB THD at 25, 12.5, 5 and
# 2.5 ns, and the harmonics of runs at one step and half of it differ by -126 to -131 dB of the
# fundamental. That -100.5 dB is the natural-sampling distortion of this loop's ripple, odd
# harmonics at -106, -110 and -112 dB that stay when the carrier is averaged out, not numerical error.
DEFAULT_STEP = 25e-9
EN_TIME = 2e-6
TONE_TIME = 40e-6
THD_POWER = 16e-3


class ModelError(RuntimeError):
    pass


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"parameter {name} is not a number")
    if not math.isfinite(value):
        raise ModelError(f"parameter {name} is not finite")
    return float(value)


def _list(value, name, length=0):
    if not isinstance(value, list) or not value:
        raise ModelError(f"parameter {name} is not a list")
    if length and len(value) != length:
        raise ModelError(f"parameter {name} needs {length} values, not {len(value)}")
    return [_number(item, f"{name}[{index}]") for index, item in enumerate(value)]


def _section(params, name):
    if name not in params:
        raise ModelError(f"parameter {name} is missing")
    if not isinstance(params[name], dict):
        raise ModelError(f"parameter {name} is not an object")
    return params[name]


def _get(section, key, prefix):
    if key not in section:
        raise ModelError(f"parameter {prefix}{key} is missing")
    return section[key]


def validate(params):
    """Check every key of the parameter schema; returns the lines of the model's input file."""
    if not isinstance(params, dict):
        raise ModelError("the parameters are not an object")
    for key in ("corner", "seed", "temp"):
        _get(params, key, "")
    if not isinstance(params["corner"], str):
        raise ModelError("parameter corner is not a string")
    _number(params["seed"], "seed")
    _number(params["temp"], "temp")

    lines = [(key, _number(_get(params, key, ""), key)) for key in SCALARS]
    loop = _section(params, "loop")
    lines += [(f"loop.{key}", _number(_get(loop, key, "loop."), f"loop.{key}")) for key in LOOP]
    ota = _section(params, "ota")
    lines += [(f"ota.{key}", _number(_get(ota, key, "ota."), f"ota.{key}")) for key in OTA]

    tri = _section(params, "tri")
    lines.append(("tri.period_s", _number(_get(tri, "period_s", "tri."), "tri.period_s")))
    lines += _list_lines("tri.shape_v", _list(_get(tri, "shape_v", "tri."), "tri.shape_v", 50))

    cmp = _section(params, "cmp")
    slopes = _list(_get(cmp, "slopes_v_per_s", "cmp."), "cmp.slopes_v_per_s", 3)
    if any(b <= a for a, b in zip(slopes, slopes[1:])):
        raise ModelError("cmp.slopes_v_per_s must ascend")
    lines += _list_lines("cmp.slopes_v_per_s", slopes)
    for side in ("p", "n"):
        entry = _section(cmp, side)
        prefix = f"cmp.{side}."
        lines.append((prefix + "vos_v", _number(_get(entry, "vos_v", prefix), prefix + "vos_v")))
        for key in ("delay_rise_s", "delay_fall_s"):
            lines += _list_lines(prefix + key, _list(_get(entry, key, prefix), prefix + key, 3))

    bridge = _section(params, "bridge")
    for key in ("ron_p_ohm", "ron_n_ohm"):
        lines.append((f"bridge.{key}", _number(_get(bridge, key, "bridge."), f"bridge.{key}")))
    currents = _list(_get(bridge, "currents_a", "bridge."), "bridge.currents_a")
    if len(currents) < 2 or any(b <= a for a, b in zip(currents, currents[1:])):
        raise ModelError("bridge.currents_a must hold at least two ascending values")
    lines += _list_lines("bridge.currents_a", currents)
    for key in ("delay_rise_s", "delay_fall_s"):
        lines += _list_lines(f"bridge.{key}",
                             _list(_get(bridge, key, "bridge."), f"bridge.{key}", len(currents)))

    if abs(lines[[name for name, _ in lines].index("tri.period_s")][1] / (2 * CLOCK_PERIOD) - 1) > 0.01:
        raise ModelError("tri.period_s is not two clock periods")
    for key in LOOP + ["a0", "gbw_hz"]:
        value = dict(lines).get(f"loop.{key}", dict(lines).get(f"ota.{key}"))
        if value <= 0:
            raise ModelError(f"parameter {key} must be positive")
    return lines


def _list_lines(name, values):
    return [(f"{name}.count", len(values))] + [(name, value) for value in values]


def ideal_params(vbat):
    """A channel without mismatch, offsets, delays or Ron, with a fast OTA and an exact triangle
    of 0.7 V about 0.9 V."""
    phase = np.arange(50) / 50
    shape = 0.55 + 1.4 * np.where(phase < 0.5, phase, 1 - phase)
    return {
        "corner": "ideal", "seed": 0, "temp": 27.0,
        "vdda": 1.8, "vbat": float(vbat), "vref": 0.9,
        "loop": {"rin_p": 250e3, "rin_n": 250e3, "rfb_p": 500e3, "rfb_n": 500e3,
                 "c1_p": 41.7e-12, "c2_p": 41.7e-12, "rz_p": 48e3,
                 "c1_n": 41.7e-12, "c2_n": 41.7e-12, "rz_n": 48e3,
                 "ccm_p": 32.8e-12, "ccm_n": 32.8e-12, "rhold": 500e3},
        "ota": {"a0": 1e6, "gbw_hz": 1e9, "vos_v": 0.0, "cm_in_v": vbat / 6 + 0.6,
                "vos_cm_slope": 0.0},
        "tri": {"period_s": 2 * CLOCK_PERIOD, "shape_v": [float(v) for v in shape]},
        "cmp": {"slopes_v_per_s": [0.28e6, 0.56e6, 0.84e6],
                "p": {"vos_v": 0.0, "delay_rise_s": [0.0] * 3, "delay_fall_s": [0.0] * 3},
                "n": {"vos_v": 0.0, "delay_rise_s": [0.0] * 3, "delay_fall_s": [0.0] * 3}},
        "bridge": {"ron_p_ohm": 0.0, "ron_n_ohm": 0.0, "currents_a": [-0.06, 0.06],
                   "delay_rise_s": [0.0, 0.0], "delay_fall_s": [0.0, 0.0]},
    }


def nominal_gain(params):
    """Differential gain from the input sources to outp - outn, through the resistor ratios."""
    loop = params["loop"]
    return 0.5 * (loop["rfb_p"] / (loop["rin_n"] + RSOURCE) + loop["rfb_n"] / (loop["rin_p"] + RSOURCE))


def thd_amplitude(params, frequency=1e3, load_power=THD_POWER):
    """Differential input amplitude that puts load_power into the 32 ohm at the nominal gain."""
    current = math.sqrt(2 * load_power / RLOAD)
    impedance = abs(complex(RLOAD, 2 * math.pi * frequency * LLOAD))
    return current * impedance / nominal_gain(params)


def write_input(params, settings, path):
    lines = validate(params)
    for key in ("step_s", "end_s", "en_s", "stop_s", "record_s", "tone_hz", "tone_amp_v",
                "vcm_in_v", "tone_s", "ripple_hz", "ripple_amp_v", "ripple_s"):
        lines.append((f"run.{key}", _number(settings[key], f"run.{key}")))
    with open(path, "w") as handle:
        for name, value in lines:
            handle.write(f"{name} {value!r}\n")
        handle.write("end\n")


def read_output(path):
    """Strict reader of the model's 125 ns means: returns times, load current, outp - outn and the
    hand-over time. A missing, empty, garbled or truncated file raises."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"no model output at {path}") from error
    lines = text.splitlines()
    if not lines or lines[0].split() != ["time_s", "iload_a", "vdiff_v"]:
        raise ModelError(f"{path}: missing header")
    footer = lines[-1].split()
    if len(footer) != 3 or footer[0] != "end":
        raise ModelError(f"{path}: truncated, no end line")
    try:
        count, handover = int(footer[1]), float(footer[2])
        rows = np.array([[float(field) for field in line.split()] for line in lines[1:-1]])
    except ValueError as error:
        raise ModelError(f"{path}: garbled line") from error
    if count < 2 or rows.shape != (count, 3):
        raise ModelError(f"{path}: {len(lines) - 2} lines against {count} announced")
    if not np.all(np.isfinite(rows)):
        raise ModelError(f"{path}: a value is not finite")
    if not np.allclose(np.diff(rows[:, 0]), WINDOW, rtol=0, atol=1e-12):
        raise ModelError(f"{path}: the windows are not consecutive")
    # each mean stands at the middle of its window
    return rows[:, 0] + WINDOW / 2, rows[:, 1], rows[:, 2], handover


def _settings(params, **changes):
    settings = {"step_s": DEFAULT_STEP, "en_s": EN_TIME, "stop_s": 1.0, "record_s": 0.0,
                "tone_hz": 1e3, "tone_amp_v": 0.0, "vcm_in_v": 0.9, "tone_s": TONE_TIME,
                "ripple_hz": 217.0, "ripple_amp_v": 0.0, "ripple_s": TONE_TIME, "end_s": 100e-6}
    settings.update(changes)
    return settings


def _grid(moment, step):
    return math.ceil(moment / step - 1e-9) * step


def simulate(params, settings, workdir, binary=None):
    """Writes the input, runs the model once and returns its output as read_output does."""
    binary = Path(binary or BINARY)
    if not binary.exists():
        raise ModelError(f"the model is not built ({binary}); run make model")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    input_path, output_path = workdir / "model_input.txt", workdir / "model_output.txt"
    if output_path.exists():
        output_path.unlink()
    write_input(params, settings, input_path)
    result = subprocess.run([str(binary), f"+params={input_path}", f"+out={output_path}"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"the model failed ({result.returncode}): {result.stderr or result.stdout}")
    return read_output(output_path)


def _tone_figures(time, current, vdiff, frequency, start, periods):
    try:
        current_harmonics = spectrum.harmonics(time, current, frequency, start, periods)
        vdiff_harmonics = spectrum.harmonics(time, vdiff, frequency, start, periods)
        thd = spectrum.thd_db(current_harmonics)
    except MeasureError as error:
        raise ModelError(str(error)) from error
    return {"amp_diff_v": float(vdiff_harmonics[0]), "thd_db": float(thd),
            "pload_mw": 1e3 * power.load_power(current_harmonics[0], RLOAD),
            "current_harmonics": current_harmonics}


def run(params, case, workdir, **options):
    """Runs one case of the model; returns its figures as a dict."""
    validate(params)
    step = options.get("step_s", DEFAULT_STEP)
    binary = options.get("binary")

    if case in ("thd", "tone"):
        if case == "thd":
            frequency = 1e3
            amplitude = thd_amplitude(params, frequency)
            vcm_in, tone_start = 0.9, TONE_TIME
            record = _grid(tone_start + 200e-6, WINDOW)
            periods = options.get("periods", 1)
        else:
            frequency = options["frequency"]
            amplitude = options["amplitude"]
            vcm_in = options.get("vcm_in", 0.9)
            tone_start = _grid(options.get("tone_s", TONE_TIME), step)
            record = _grid(options.get("record_s", tone_start + 25e-6), WINDOW)
            periods = options.get("periods", 1)
        stop = record + periods / frequency
        settings = _settings(params, step_s=step, record_s=record - 2 * WINDOW, tone_hz=frequency,
                             tone_amp_v=amplitude, vcm_in_v=vcm_in, tone_s=tone_start,
                             end_s=_grid(stop + 2 * WINDOW, WINDOW))
        time, current, vdiff, handover = simulate(params, settings, workdir, binary)
        if not 0 < handover < tone_start:
            raise ModelError(f"hand-over at {handover:.3e} s is not before the tone at {tone_start:.3e} s")
        figures = _tone_figures(time, current, vdiff, frequency, record, periods)
        figures["input_amp_v"] = amplitude
        figures["record_s"] = record
        if options.get("waveform"):
            figures["waveform"] = (time, current, vdiff)
        figures["handover_us"] = handover * 1e6
        return figures

    if case == "psrr":
        frequency, ripple = options.get("frequency", 217.0), 0.1
        ripple_start = _grid(TONE_TIME, step)
        record = _grid(ripple_start + 1 / frequency, WINDOW)
        periods = options.get("periods", 1)
        settings = _settings(params, step_s=step, record_s=record - 2 * WINDOW, ripple_hz=frequency,
                             ripple_amp_v=ripple, ripple_s=ripple_start, vcm_in_v=0.9,
                             end_s=_grid(record + periods / frequency + 2 * WINDOW, WINDOW))
        time, current, vdiff, handover = simulate(params, settings, workdir, binary)
        if not 0 < handover < ripple_start:
            raise ModelError(f"hand-over at {handover:.3e} s is not before the ripple")
        try:
            amplitude = spectrum.harmonics(time, vdiff, frequency, record, periods, highest=frequency)[0]
        except MeasureError as error:
            raise ModelError(str(error)) from error
        if amplitude <= 0:
            raise ModelError("no output at 217 Hz to measure")
        return {"psrr_db": float(20 * np.log10(ripple / amplitude)), "amp_217_v": float(amplitude),
                "handover_us": handover * 1e6}

    raise ModelError(f"unknown case {case}")


def floor(vbat, workdir, step=DEFAULT_STEP, binary=None):
    """Numerical floor: the ideal channel's THD at one step and at half of it, and the harmonics 2
    to 20 of their difference over the fundamental."""
    params = ideal_params(vbat)
    coarse = run(params, "thd", Path(workdir) / "coarse", step_s=step, binary=binary)
    fine = run(params, "thd", Path(workdir) / "fine", step_s=step / 2, binary=binary)
    difference = coarse["current_harmonics"] - fine["current_harmonics"]
    level = np.sqrt(np.sum(difference[1:] ** 2)) / fine["current_harmonics"][0]
    return {"thd_db": coarse["thd_db"], "thd_half_step_db": fine["thd_db"],
            "difference_db": float(20 * np.log10(max(level, 1e-300))),
            "fundamental_change": float(abs(difference[0]) / fine["current_harmonics"][0])}


def logic_settings(params):
    """Run settings of the logic bench: a full-scale 4 kHz tone from 10 us, so that it is present
    during the first mute, and an end far past the bench's own."""
    return _settings(params, tone_hz=4e3, tone_amp_v=0.75, tone_s=10e-6, end_s=2e-3)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="parameter file (JSON)")
    parser.add_argument("--case", required=True, choices=["thd", "psrr", "floor", "logic"])
    parser.add_argument("--step", type=float, default=DEFAULT_STEP, help="time step in seconds")
    parser.add_argument("--workdir", help="folder for the model's files (default: a temporary one)")
    parser.add_argument("--write-input", help="only write the model's input file (case logic)")
    arguments = parser.parse_args(argv)
    with open(arguments.params) as handle:
        params = json.load(handle)

    if arguments.case == "logic":
        if not arguments.write_input:
            raise SystemExit("case logic only writes the input file of the logic bench (--write-input)")
        Path(arguments.write_input).parent.mkdir(parents=True, exist_ok=True)
        write_input(params, logic_settings(params), arguments.write_input)
        return 0

    with tempfile.TemporaryDirectory() as scratch:
        if arguments.case == "floor":
            figures = floor(params["vbat"], arguments.workdir or scratch, arguments.step)
        else:
            figures = run(params, arguments.case, arguments.workdir or scratch, step_s=arguments.step)
    for name, value in figures.items():
        if np.ndim(value) == 0:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
