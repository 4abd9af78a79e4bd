"""Strict reader of ngspice's binary raw files."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


@dataclass
class Plot:
    name: str
    flags: str
    variables: list
    data: dict = field(default_factory=dict)

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.data:
            raise RawError(f"no vector {name} in plot '{self.name}'; it has {', '.join(self.variables)}")
        return self.data[key]


HEADER_KEYS = ("title", "date", "plotname", "flags", "no. variables", "no. points")


def read(path):
    """Every plot of the file, in order. Any missing, short or garbled part raises RawError."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    blob = path.read_bytes()
    plots, offset = [], 0
    while offset < len(blob):
        plot, offset = _read_plot(blob, offset, path)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path}: empty raw file")
    return plots


def read_plot(path, kind="transient"):
    """The last plot whose name contains kind."""
    found = [plot for plot in read(path) if kind in plot.name.lower()]
    if not found:
        raise RawError(f"{path}: no {kind} plot")
    return found[-1]


def _read_plot(blob, offset, path):
    marker = blob.find(b"Binary:\n", offset)
    if marker < 0:
        raise RawError(f"{path}: no 'Binary:' section after byte {offset}")
    try:
        header = blob[offset:marker].decode("ascii")
    except UnicodeDecodeError:
        raise RawError(f"{path}: garbled header") from None
    fields, variables, lines = {}, [], header.split("\n")
    for index, line in enumerate(lines):
        if line.lower().startswith("variables:"):
            variables = [entry for entry in lines[index + 1:] if entry.strip()]
            break
        key, _, value = line.partition(":")
        if key.strip().lower() in HEADER_KEYS:
            fields[key.strip().lower()] = value.strip()
    missing = [key for key in HEADER_KEYS[2:] if key not in fields]
    if missing:
        raise RawError(f"{path}: header lacks {', '.join(missing)}")
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except ValueError:
        raise RawError(f"{path}: unreadable variable or point count") from None
    names = []
    for position, entry in enumerate(variables):
        words = entry.split()
        if len(words) < 3 or words[0] != str(position):
            raise RawError(f"{path}: garbled variable line '{entry.strip()}'")
        names.append(words[1].lower())
    if len(names) != count or count < 1 or points < 1:
        raise RawError(f"{path}: header gives {count} variables and {points} points, found {len(names)} names")
    complex_data = "complex" in fields["flags"].lower()
    width = 16 if complex_data else 8
    start = marker + len(b"Binary:\n")
    end = start + points * count * width
    if end > len(blob):
        raise RawError(f"{path}: truncated, {len(blob) - start} of {end - start} data bytes")
    values = np.frombuffer(blob[start:end], dtype="<f8")
    if complex_data:
        values = values[0::2] + 1j * values[1::2]
    values = values.reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise RawError(f"{path}: data holds a NaN or infinity")
    plot = Plot(fields["plotname"], fields["flags"], names, {name: values[:, column].copy() for column, name in enumerate(names)})
    if not complex_data and "time" in plot.data and np.any(np.diff(plot.data["time"]) < 0):
        raise RawError(f"{path}: time runs backwards")
    return plot, end + (1 if blob[end:end + 1] == b"\n" else 0)


def write(path, vectors, plotname="Transient Analysis"):
    """Write real vectors as ngspice does (for tests and fixtures). The first vector is the scale."""
    names = list(vectors)
    columns = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    lines = ["Title: torrentmeas", "Date: none", f"Plotname: {plotname}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {columns.shape[0]}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + columns.tobytes())


def vector_names(plot):
    return [re.sub(r"^v\((.*)\)$", r"\1", name) for name in plot.variables]
