"""Long audio records on the model: THD+N against level and frequency, PSRR against frequency, the
bridge's edge-error sweep and the idle noise estimate. Writes doc/model-results.md and .csv.

Run as: python3 -m torrentmeas.long --params FILE --params-run WORDS --noise RAW --noise-run WORDS."""

import argparse
import copy
import json
import math
import sys
import tempfile
from pathlib import Path

import numpy as np

from . import model, noise, raw, spectrum
from .crossings import commit
from .waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent
LEVELS_MW = (0.1, 0.5, 2.0, 8.0, 16.0, 25.0, 32.0)
FREQUENCIES = (100.0, 200.0, 500.0, 1e3, 2e3, 5e3, 10e3)
PSRR_FREQUENCIES = (100.0, 217.0, 500.0, 1e3, 2e3, 5e3, 10e3, 20e3)
SPREAD_SCALES = (0.0, 0.5, 1.0, 2.0, 4.0)
SETTLE = 200e-6
FULL_SCALE_RMS = 1.5 / math.sqrt(2)


def tone(params, frequency, load_mw, scratch):
    """THD and THD+N of the load current over one whole period, 200 us after the tone starts."""
    amplitude = model.thd_amplitude(params, frequency, load_mw * 1e-3)
    start = model.TONE_TIME
    figures = model.run(params, "tone", scratch, frequency=frequency, amplitude=amplitude, tone_s=start,
                        record_s=start + SETTLE, periods=1, waveform=True)
    time, current, _ = figures["waveform"]
    high = min(20e3, 0.5 / model.WINDOW)
    ratio = spectrum.thd_plus_noise(time, current, frequency, figures["record_s"], 1, high=high)
    return {"pload_mw": figures["pload_mw"], "thd_db": figures["thd_db"], "thdn_db": 20 * math.log10(ratio)}


def spread(params, scale):
    """The bridge's edge delays with their spread over load current scaled about their mean."""
    scaled = copy.deepcopy(params)
    for key in ("delay_rise_s", "delay_fall_s"):
        delays = np.asarray(params["bridge"][key], dtype=float)
        scaled["bridge"][key] = [float(value) for value in delays.mean() + scale * (delays - delays.mean())]
    return scaled


def spread_ns(params):
    return 1e9 * max(np.ptp(params["bridge"]["delay_rise_s"]), np.ptp(params["bridge"]["delay_fall_s"]))


def sweep_rows(name, points, x_unit, y_unit):
    return [f"{name},{x:.6g},{x_unit},{y:.6g},{y_unit}" for x, y in points]


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="torrentmeas.long")
    parser.add_argument("--params", required=True, help="params.json of the model bench at tt")
    parser.add_argument("--params-run", required=True)
    parser.add_argument("--noise", required=True, help="noise_total.raw of the noise bench at tt")
    parser.add_argument("--noise-run", required=True)
    parser.add_argument("--out", default=str(ROOT / "doc"))
    arguments = parser.parse_args(argv)
    failures = []
    levels, frequencies, psrr, spreads = [], [], [], []
    try:
        params = json.loads(Path(arguments.params).read_text())
        model.validate(params)
        blocks, total = noise.contributions(arguments.noise)
    except (OSError, ValueError, model.ModelError, MeasureError, raw.RawError) as error:
        print(f"Error: thd-long: {error}", file=sys.stderr)
        return 1

    with tempfile.TemporaryDirectory() as scratch:
        def attempt(label, action):
            try:
                return action()
            except (model.ModelError, MeasureError) as error:
                failures.append(f"{label}: {error}")
                return None

        for level in LEVELS_MW:
            result = attempt(f"1 kHz at {level} mW", lambda: tone(params, 1e3, level, scratch))
            if result:
                levels.append((level, result))
        for frequency in FREQUENCIES:
            result = attempt(f"{frequency:g} Hz at 16 mW", lambda: tone(params, frequency, 16.0, scratch))
            if result:
                frequencies.append((frequency, result))
        for frequency in PSRR_FREQUENCIES:
            result = attempt(f"PSRR at {frequency:g} Hz", lambda: model.run(params, "psrr", scratch, frequency=frequency))
            if result:
                psrr.append((frequency, result["psrr_db"]))
        for scale in SPREAD_SCALES:
            scaled = spread(params, scale)
            result = attempt(f"edge spread times {scale:g}", lambda: model.run(scaled, "thd", scratch))
            if result:
                spreads.append((scale, spread_ns(scaled), result["thd_db"]))

    revision = commit(own=("doc/model-results.md", "doc/model-results.csv"))
    folder = Path(arguments.out)
    csv_lines = [f"# written by make thd-long (torrentmeas/long.py) at {revision}", "sweep,x,x_unit,y,y_unit"]
    csv_lines += sweep_rows("thdn_level", [(r["pload_mw"], r["thdn_db"]) for _, r in levels], "mW", "dB")
    csv_lines += sweep_rows("thd_level", [(r["pload_mw"], r["thd_db"]) for _, r in levels], "mW", "dB")
    csv_lines += sweep_rows("thdn_frequency", [(f, r["thdn_db"]) for f, r in frequencies], "Hz", "dB")
    csv_lines += sweep_rows("psrr_frequency", psrr, "Hz", "dB")
    csv_lines += sweep_rows("thd_edge_spread", [(ns, thd) for _, ns, thd in spreads], "ns", "dB")
    (folder / "model-results.csv").write_text("\n".join(csv_lines) + "\n")

    noise_rows = [[name, f"{value * 1e6:.1f}"] for name, value in sorted(blocks.items(), key=lambda item: -item[1])]
    text = [
        "# Model results",
        "",
        f"*Written by `make thd-long` (torrentmeas/long.py) at {revision}; the numbers are also in model-results.csv.*",
        "",
        f"These are long records on the real-number model (`make model`) with the block parameters of the typical corner, "
        f"3.6 V, from {arguments.params_run}. The model has no noise, so its THD+N is the distortion and the modulator's "
        "in-band residue from 20 Hz to 20 kHz. Every record starts 200 µs "
        "after its tone and holds one whole period of the load current.",
        "",
        "## THD+N against output power, 1 kHz",
        "",
        markdown_table(["Load power (mW)", "THD (dB)", "THD+N (dB)"],
                       [[f"{r['pload_mw']:.3g}", f"{r['thd_db']:.1f}", f"{r['thdn_db']:.1f}"] for _, r in levels]),
        "",
        "## THD+N against frequency, 16 mW",
        "",
        markdown_table(["Frequency (Hz)", "Load power (mW)", "THD (dB)", "THD+N (dB)"],
                       [[f"{f:g}", f"{r['pload_mw']:.3g}", f"{r['thd_db']:.1f}", f"{r['thdn_db']:.1f}"] for f, r in frequencies]),
        "",
        "Harmonics above 20 kHz are not counted, so the THD at 10 kHz holds the second harmonic alone.",
        "",
        "## PSRR against frequency, 100 mV on 3.6 V, input shorted",
        "",
        markdown_table(["Frequency (Hz)", "PSRR (dB)"], [[f"{f:g}", f"{value:.1f}"] for f, value in psrr]),
        "",
        "The typical corner's parameters hold no mismatch, so this is the PSRR of the circuit as drawn; the specification's "
        "row is judged on the mismatch samples by the model bench.",
        "",
        "## THD against the bridge's edge error (review R1)",
        "",
        "The bridge's equivalent edge delays against load current come from the pre-driver and bridge sweep of the model "
        "bench. Their spread about the mean, which is what the dead time turns into distortion, is scaled here.",
        "",
        markdown_table(["Scale", "Spread of edge delay (ns)", "THD at 1 kHz, 16 mW (dB)"],
                       [[f"{scale:g}", f"{ns:.2f}", f"{thd:.1f}"] for scale, ns, thd in spreads]),
        "",
        "## Idle noise, an estimate",
        "",
        f"From .noise on the front end with the modulator replaced by its averaged gain ({arguments.noise_run}, "
        "benches/noise.sp). ngspice has no periodic noise analysis, so the sampling of the ripple and the comparators' and "
        f"bridges' own noise are not in it. The output noise from 20 Hz to 20 kHz is {total * 1e6:.1f} µV rms, "
        f"{20 * math.log10(FULL_SCALE_RMS / total):.1f} dB below full scale.",
        "",
        markdown_table(["Block", "Output noise (µV rms)"], noise_rows),
        "",
        "## Failed runs",
        "",
        "\n".join(f"- {failure}" for failure in failures) if failures else "None.",
        "",
    ]
    (folder / "model-results.md").write_text("\n".join(text))
    print(f"wrote {folder / 'model-results.md'} with {len(failures)} failed runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
