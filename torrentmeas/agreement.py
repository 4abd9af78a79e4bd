"""Differential output amplitude of the model against the transistor channel at 4 kHz.

Run by signoff as the command of the agreement bench: python3 -m torrentmeas.agreement."""

import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import model, model_bench, raw, spectrum, waveform
from .bench import Channel
from .waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "agreement.sp"
CARRIER = 2.5e-6
# half a tone period: the fit on carrier-period means needs no more, and the channel runs 40 % shorter
RECORD_PERIODS = 0.5
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


def deck_parameters(text):
    """The .param values of the deck that the model must share, in SI units."""
    values = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\S+)", line):
                values[name.lower()] = spice_number(value)
    for name in ("amp", "tone", "vcm_in", "t_en", "t_tone"):
        if name not in values:
            raise MeasureError(f"the agreement deck sets no {name}")
    return values


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise MeasureError(f"'{text}' is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def flatten(path, seen=()):
    """The deck with every .include of ours written in place, since the run folder lies elsewhere."""
    path = Path(path).resolve()
    if path in seen:
        raise MeasureError(f"{path} includes itself")

    def expand(match):
        target = (path.parent / match.group(1)).resolve()
        if not target.is_file():
            raise MeasureError(f"{path.name} includes {match.group(1)}, which does not exist")
        return flatten(target, (*seen, path))

    return INCLUDE.sub(expand, path.read_text())


def channel_deck(header, netlist):
    title, _, body = flatten(DECK).partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}\n.end\n"


def run_channel(corner):
    (corner.folder / "channel.sp").write_text(channel_deck(corner.header, corner.netlist))
    model_bench.run_deck(corner, "channel")
    return corner.folder / "channel.raw"


def fitted_amplitude(time, difference, bounds, tone):
    """Sine amplitude at the tone fitted to the means of the carrier periods within bounds."""
    means = waveform.period_means(time, difference, bounds)
    return spectrum.sine_fit(0.5 * (bounds[:-1] + bounds[1:]), means, tone)


def transistor_amplitude(path, vdda, vbat, tone):
    """Fitted amplitude of outp - outn over half a tone period once settled, and where it starts."""
    channel = Channel(path, vdda, vbat)
    start, stop = channel.record(tone, RECORD_PERIODS)
    bounds = channel.periods_within(start, stop)
    amplitude = fitted_amplitude(channel.time, channel["outp"] - channel["outn"], bounds, tone)
    return amplitude, start, channel.handover()


def model_amplitude(figures, start, tone):
    """The same fit on the model, whose 125 ns means add up to carrier periods on its 2.5 us grid."""
    time, _, difference = figures["waveform"]
    first = np.ceil(start / CARRIER - 1e-9) * CARRIER
    bounds = np.arange(first, start + RECORD_PERIODS / tone + 1e-12, CARRIER)
    means = []
    for begin, end in zip(bounds[:-1], bounds[1:]):
        inside = (time > begin) & (time < end)
        if np.count_nonzero(inside) != round(CARRIER / model.WINDOW):
            raise MeasureError(f"the model's output does not fill the carrier period from {begin * 1e6:.3f} us")
        means.append(difference[inside].mean())
    return spectrum.sine_fit(0.5 * (bounds[:-1] + bounds[1:]), np.array(means), tone)


def error_pct(model_amplitude, transistor_amplitude):
    if transistor_amplitude <= 0:
        raise MeasureError("the transistor channel gave no output")
    return 100 * abs(model_amplitude - transistor_amplitude) / transistor_amplitude


def main():
    try:
        corner = model_bench.Corner(os.environ)
        stimulus = deck_parameters(DECK.read_text())
        params, _ = model_bench.extract(corner)
        (corner.folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")
        channel = run_channel(corner)
        amplitude, start, handover = transistor_amplitude(channel, corner.vdd, corner.vbat, stimulus["tone"])
        figures = model.run(params, "tone", corner.folder, frequency=stimulus["tone"], amplitude=stimulus["amp"],
                            vcm_in=stimulus["vcm_in"], tone_s=stimulus["t_tone"], record_s=start, periods=1, waveform=True)
        model_amp = model_amplitude(figures, start, stimulus["tone"])
    except (MeasureError, raw.RawError, model_bench.RunError, model.ModelError, OSError, ValueError) as error:
        print(f"Error: agreement: {error}", file=sys.stderr)
        return 1
    print(f"amp_transistor_v = {amplitude:.6g}")
    print(f"amp_model_v = {model_amp:.6g}")
    print(f"handover_us = {handover * 1e6:.6g}")
    print(f"record_start_us = {start * 1e6:.6g}")
    print(f"error_pct = {error_pct(model_amp, amplitude):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
