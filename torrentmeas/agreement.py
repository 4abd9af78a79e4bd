"""Differential output amplitude of the model against the transistor channel at 4 kHz.

Run by signoff as the command of the agreement bench: python3 -m torrentmeas.agreement."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

from . import model, model_bench, raw, spectrum
from .bench import Channel
from .waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "agreement.sp"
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


def run_channel(folder, header, netlist):
    deck = folder / "channel.sp"
    deck.write_text(channel_deck(header, netlist))
    log = folder / "channel.log"
    with log.open("w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise MeasureError(f"the channel run failed; see {log}")
    return folder / "channel.raw"


def transistor_amplitude(path, vdda, vbat, tone):
    """Fundamental amplitude of outp - outn over one tone period after settling, and where it starts."""
    channel = Channel(path, vdda, vbat)
    start, _ = channel.record(tone)
    amplitude = spectrum.harmonics(channel.time, channel["outp"] - channel["outn"], tone, start, 1)[0]
    return float(amplitude), start, channel.handover()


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
        channel = run_channel(corner.folder, corner.header, corner.netlist)
        amplitude, start, handover = transistor_amplitude(channel, corner.vdd, corner.vbat, stimulus["tone"])
        figures = model.run(params, "tone", corner.folder, frequency=stimulus["tone"], amplitude=stimulus["amp"],
                            vcm_in=stimulus["vcm_in"], tone_s=stimulus["t_tone"], record_s=start, periods=1)
    except (MeasureError, raw.RawError, model_bench.RunError, model.ModelError, OSError, ValueError) as error:
        print(f"Error: agreement: {error}", file=sys.stderr)
        return 1
    print(f"amp_transistor_v = {amplitude:.6g}")
    print(f"amp_model_v = {figures['amp_diff_v']:.6g}")
    print(f"handover_us = {handover * 1e6:.6g}")
    print(f"record_start_us = {start * 1e6:.6g}")
    print(f"error_pct = {error_pct(figures['amp_diff_v'], amplitude):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
