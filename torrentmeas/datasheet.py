"""doc/datasheet.md from a sign-off run's values, the model's long records and a start-up run.

Run as: python3 -m torrentmeas.datasheet --values FILE --run LABEL [--startup RAW] [--model CSV]."""

import argparse
import csv
import json
import math
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

import numpy as np

from . import raw
from .crossings import limit_text
from .bench import Channel
from .waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "torrent_bridge.limits.toml"
CORNERS = ("tt", "ss", "ff")

PINS = [
    ("inp, inn", "input", "VDDA", "0.9 ± 0.1 V common mode, 0.75 V peak differential at full scale, from a source of 1 kΩ"),
    ("clk", "input", "VDDA", "800 kHz, 50 % duty, 1.8 V CMOS"),
    ("en", "input", "VDDA", "high runs the channel, low holds both outputs low"),
    ("vref", "input", "VDDA", "0.9 V reference, at most 100 Ω source"),
    ("outp, outn", "output", "VBAT", "bridge outputs to the receiver, 32 Ω in series with 100 µH"),
    ("vbat", "supply", "", "Li-ion cell, 2.7 to 5.0 V"),
    ("vdda", "supply", "", "analog rail, 1.71 to 1.89 V"),
    ("agnd, pgnd", "ground", "", "analog and power grounds, joined off the IP"),
]

CONDITIONS = [
    ("Battery, VBAT", "2.7", "3.6", "5.0", "V"),
    ("Analog rail, VDDA", "1.71", "1.8", "1.89", "V"),
    ("Temperature", "-20", "27", "85", "°C"),
    ("Clock", "", "800", "", "kHz"),
    ("Reference, VREF", "", "0.9", "", "V"),
    ("Input common mode", "0.8", "0.9", "1.0", "V"),
    ("Receiver", "", "32 Ω + 100 µH", "", ""),
]

# rows whose benches simulate the extracted OTA; every other transistor row runs the schematics
EXTRACTED = {"ripple", "switching", "gain_tt", "pout", "pout_thd", "efficiency", "offset", "idle", "startup", "ota_pm", "ota_cm_pm", "agreement"}
MODEL = {"thd", "thd_stretch", "psrr", "psrr_stretch"}
LOGIC = {"logic_bench", "logic_reset", "logic_setup", "logic_hold", "logic_route"}


class DatasheetError(ValueError):
    pass


def read_values(path):
    """Figures of a sign-off run by row: a list of (where, value) pairs each."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no values file")
    rows = defaultdict(list)
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: not a values file (it needs row, where and value columns)")
        for number, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}:{number}: '{record['value']}' is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{number}: the figure is not finite")
            rows[record["row"]].append((record["where"], value))
    if not rows:
        raise DatasheetError(f"{path}: no figures")
    return dict(rows)


def read_limits(path=LIMITS):
    with open(path, "rb") as handle:
        return tomllib.load(handle)["spec"]


def worst(row, figures):
    """The figure furthest toward the row's limit, with where it was taken."""
    if not figures:
        raise DatasheetError(f"{row['name']}: no figures")
    if "max" in row:
        return max(figures, key=lambda item: item[1])
    return min(figures, key=lambda item: item[1])


def corner_of(where):
    """The corner of a values file's place, which signoff writes as "tt vbat=3.6" or "tt sample 1"
    (and a run folder as tt_vbat_3.6)."""
    return where.strip().replace("_", " ").split(" ", 1)[0]


def status(row, figures):
    _, value = worst(row, figures)
    met = (("max" not in row or value <= row["max"]) and ("min" not in row or value >= row["min"]))
    if row.get("stretch"):
        return "stretch, met" if met else "stretch, not met"
    return "met" if met else "missed"


def source(name):
    if name in MODEL:
        return "model"
    if name in LOGIC:
        return "RTL and routed logic"
    if name in EXTRACTED:
        return "schematic, extracted OTA"
    return "schematic"


def number(value):
    return f"{value:.3g}" if abs(value) < 1000 else f"{value:.0f}"


def results_table(limits, values):
    lines = ["| Row | Limit | tt | ss | ff | Worst | Source | Status |", "|---|---|---|---|---|---|---|---|"]
    for row in limits:
        name = row["name"]
        figures = values.get(name)
        if not figures:
            lines.append(f"| {name}: {row.get('about', '')} | {limit_text(row)} | | | | | {source(name)} | no figure in this run |")
            continue
        by_corner = {}
        for corner in CORNERS:
            here = [item for item in figures if corner_of(item[0]) == corner]
            by_corner[corner] = number(worst(row, here)[1]) if here else ""
        where, value = worst(row, figures)
        lines.append(f"| {name}: {row.get('about', '')} | {limit_text(row)} | {by_corner['tt']} | {by_corner['ss']} | {by_corner['ff']} "
                     f"| {number(value)} ({where}) | {source(name)} | {status(row, figures)} |")
    return "\n".join(lines)


def read_model_results(path):
    """Sweeps of the model's long records: sweep name to (x, y) arrays, in file order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no model results")
    sweeps = defaultdict(list)
    with path.open(newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or not {"sweep", "x", "y"} <= set(reader.fieldnames):
        raise DatasheetError(f"{path}: not a model results file")
    for record in reader:
        try:
            sweeps[record["sweep"]].append((float(record["x"]), float(record["y"])))
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}: a figure of {record.get('sweep')} is not a number") from None
    return {name: np.array(points) for name, points in sweeps.items()}


def efficiency_curve(values, ron_sum, levels_mw):
    """Efficiency at 3.6 V, tt, against load power: the idle power, conduction in the bridge's
    on-resistance, and the rest of the efficiency run's loss at 16 mW held constant."""
    idle = [value for where, value in values.get("idle", []) if corner_of(where) == "tt"]
    measured = [value for where, value in values.get("efficiency", []) if corner_of(where) == "tt"]
    if not idle or not measured:
        raise DatasheetError("the values hold no idle or efficiency figure at tt")
    rest = 16.0 * (100 / measured[0] - 1) - idle[0] - 16.0 * ron_sum / 32.0
    if rest < 0:
        raise DatasheetError("idle and conduction exceed the efficiency run's loss")
    levels = np.asarray(levels_mw, dtype=float)
    return np.column_stack([levels, 100 * levels / (levels * (1 + ron_sum / 32.0) + idle[0] + rest)])


def plot_curves(sweeps, efficiency, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    made = []
    panels = [
        (sweeps.get("thdn_level"), "thdn_level", "datasheet_thdn.png", "Output power (mW)", "THD+N (dB)", "THD+N at 1 kHz, 3.6 V, tt (model)"),
        (efficiency, "efficiency", "datasheet_efficiency.png", "Output power (mW)", "Efficiency (%)", "Efficiency at 3.6 V, tt (estimate, see text)"),
        (sweeps.get("psrr_frequency"), "psrr_frequency", "datasheet_psrr.png", "Frequency (Hz)", "PSRR (dB)", "PSRR, 100 mV on 3.6 V, tt (model)"),
    ]
    for points, sweep, name, xlabel, ylabel, title in panels:
        if points is None:
            raise DatasheetError(f"the model results hold no {sweep} sweep")
        figure, axes = plt.subplots(figsize=(4.2, 2.8), dpi=100)
        axes.plot(points[:, 0], points[:, 1], marker="o", markersize=3)
        axes.set_xscale("log")
        axes.set_xlabel(xlabel)
        axes.set_ylabel(ylabel)
        axes.set_title(title, fontsize=9)
        axes.grid(True, which="both", alpha=0.3)
        figure.tight_layout()
        figure.savefig(folder / name)
        plt.close(figure)
        made.append(name)
    return made


def plot_startup(path, vdda, vbat, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    channel = Channel(path, vdda, vbat)
    time = channel.time * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.0, 3.6), dpi=100, sharex=True)
    top.plot(time, channel["vbat"], label="vbat")
    top.plot(time, channel["vdda"], label="vdda")
    top.plot(time, channel["en"], label="en")
    top.set_ylabel("V")
    top.legend(fontsize=7, loc="center right")
    bottom.plot(time, channel["xdut.vop"], linewidth=0.6, label="vop")
    bottom.plot(time, channel["xdut.von"], linewidth=0.6, label="von")
    bottom.plot(time, 0.5 * (channel["xdut.vip"] + channel["xdut.vin"]), label="OTA input CM")
    bottom.set_ylabel("V")
    bottom.set_xlabel("Time (µs)")
    bottom.legend(fontsize=7, loc="upper left")
    top.set_title("Start-up at tt, 3.6 V, input shorted (schematic, extracted OTA)", fontsize=8)
    figure.tight_layout()
    figure.savefig(folder / "datasheet_startup.png")
    plt.close(figure)
    return "datasheet_startup.png"


def document(limits, values, run, curves, startup, model_run, startup_run):
    pins = "\n".join(f"| {pin} | {direction} | {domain} | {text} |" for pin, direction, domain, text in PINS)
    conditions = "\n".join(f"| {name} | {low} | {typical} | {high} | {unit} |" for name, low, typical, high, unit in CONDITIONS)
    parts = [
        "# torrent-bridge datasheet",
        "",
        "*Written by `make datasheet` (torrentmeas/datasheet.py); edit the generator, not this file.*",
        "",
        "torrent-bridge is a filterless class-D earpiece driver for SKY130. It drives a 32 Ω receiver in series with 100 µH at 16 mW or more "
        "straight from a Li-ion cell, with a closed, naturally sampled loop and three-level (BD) modulation at 400 kHz. Its gain is 6.0 dB, "
        "so full scale (0.75 V peak differential in) gives 1.5 V peak differential out, 35 mW into 32 Ω at every battery voltage.",
        "",
        "## Pins",
        "",
        "| Pin | Direction | Domain | Use |",
        "|---|---|---|---|",
        pins,
        "",
        "## Operating conditions",
        "",
        "| Condition | Least | Typical | Greatest | Unit |",
        "|---|---|---|---|---|",
        conditions,
        "",
        "## Results",
        "",
        f"Every figure comes from {run}. The corners are tt (1.8 V, 27 °C), ss (1.71 V, -20 °C, high resistance and capacitance) and ff "
        "(1.89 V, 85 °C, low resistance and capacitance), each at its own battery (3.6, 2.7 and 5.0 V) unless the row names one. "
        "The integrator OTA is simulated from its extracted layout (capacitance only) and every other block from its schematic with "
        "estimated wire loads. Mismatch rows give the worst of their fixed-seed samples.",
        "",
        results_table(limits, values),
        "",
        "## Curves",
        "",
        f"THD+N, efficiency and PSRR come from the real-number model with the block parameters of the typical corner ({model_run}). "
        "The model is noiseless, so its THD+N holds only distortion and the modulator's in-band residue. The efficiency curve "
        "is an estimate from three losses added to the load power: the idle power of the transistor idle run, conduction in "
        "the on-resistance of the model bench, and the rest of the transistor efficiency run's loss at 16 mW (carrier ripple, "
        "dead time and switching), held at its 16 mW value.",
        "",
    ]
    parts += [f"![{name}]({name})" for name in curves]
    parts += ["", f"The start-up waveform comes from {startup_run}.", "", f"![start-up]({startup})", "",
              "The integrator OTA as drawn (`make core`):", "", "![OTA layout](ota_layout.png)", ""]
    return "\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="torrentmeas.datasheet")
    parser.add_argument("--values", required=True, help="values.csv of a signoff run of signoff/torrent_bridge.toml")
    parser.add_argument("--run", required=True, help="words that name that run")
    parser.add_argument("--model", default=str(ROOT / "doc" / "model-results.csv"))
    parser.add_argument("--model-run", default="make thd-long (doc/model-results.md)")
    parser.add_argument("--params", required=True, help="params.json of the model bench at tt, for the bridge's on-resistance")
    parser.add_argument("--startup", required=True, help="raw file of a start-up bench run at tt")
    parser.add_argument("--startup-run", required=True)
    parser.add_argument("--out", default=str(ROOT / "doc"))
    arguments = parser.parse_args(argv)
    folder = Path(arguments.out)
    try:
        limits = read_limits()
        values = read_values(arguments.values)
        params = json.loads(Path(arguments.params).read_text())
        ron_sum = params["bridge"]["ron_p_ohm"] + params["bridge"]["ron_n_ohm"]
        sweeps = read_model_results(arguments.model)
        levels = sweeps["thdn_level"][:, 0] if "thdn_level" in sweeps else [1.0, 16.0]
        curves = plot_curves(sweeps, efficiency_curve(values, ron_sum, levels), folder)
        startup = plot_startup(arguments.startup, 1.8, 3.6, folder)
        text = document(limits, values, arguments.run, curves, startup, arguments.model_run, arguments.startup_run)
    except (DatasheetError, MeasureError, raw.RawError, OSError, KeyError) as error:
        print(f"Error: datasheet: {error}", file=sys.stderr)
        return 1
    (folder / "datasheet.md").write_text(text)
    print(f"wrote {folder / 'datasheet.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
