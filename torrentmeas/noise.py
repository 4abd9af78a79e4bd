"""Integrated output noise of the noise bench, split by block."""

import re

import numpy as np

from . import raw
from .waveform import MeasureError

# integrated contributions of a MOSFET, of a kit resistor's body and heads, and of a bench resistor
DEVICE = re.compile(r"onoise_total\.m\.(\w+)\..*\.msky130_fd_pr__\w+")
KIT_RESISTOR = re.compile(r"onoise_total_r\.(\w+)\..*\.(rbody|rhead)")
BENCH_RESISTOR = re.compile(r"onoise_total_(r\w+?)")
BLOCKS = {"xdut": "ota", "xnet": "loopnet"}


def block_of(instance):
    return BLOCKS.get(instance.lower(), "bench")


def contributions(path):
    """Output noise in V rms by block, and the total. The parts must add up in power to the total."""
    plot = raw.read_plot(path, "integrated noise")
    values = {re.sub(r"^v\((.*)\)$", r"\1", name): float(np.real(plot[name])[0]) for name in plot.variables}
    if "onoise_total" not in values:
        raise MeasureError(f"{path}: no onoise_total")
    power = {}
    for name, value in values.items():
        for pattern in (DEVICE, KIT_RESISTOR):
            match = pattern.fullmatch(name)
            if match:
                block = block_of(match.group(1))
                power[block] = power.get(block, 0.0) + value ** 2
                break
        else:
            match = BENCH_RESISTOR.fullmatch(name)
            if match and not name.endswith(("_1overf", "_thermal")):
                label = "source" if match.group(1).startswith("rsource") else "bench"
                power[label] = power.get(label, 0.0) + value ** 2
    total = values["onoise_total"]
    if total <= 0 or not power:
        raise MeasureError(f"{path}: no noise contributions")
    if abs(sum(power.values()) - total ** 2) > 1e-3 * total ** 2:
        raise MeasureError(f"{path}: the contributions add up to {np.sqrt(sum(power.values())):.4g} V, not {total:.4g} V")
    return {block: float(np.sqrt(value)) for block, value in power.items()}, total
