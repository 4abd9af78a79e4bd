"""Integrator ripple slope against triangle slope."""

import numpy as np

from .waveform import MeasureError, check

MIDDLE = 0.8
SHORTEST = 50e-9


def vertices(time, triangle, clock_edges, search=100e-9):
    """Triangle vertices: the extremum of the triangle near each edge of its clock."""
    time, triangle = check(time, triangle)
    found = []
    for edge in np.asarray(clock_edges, dtype=float):
        inside = (time >= edge - search) & (time <= edge + search)
        if np.count_nonzero(inside) < 3:
            continue
        part, moments = triangle[inside], time[inside]
        slope_before = part[len(part) // 4] - part[0]
        index = np.argmax(part) if slope_before > 0 else np.argmin(part)
        found.append(moments[index])
    return np.array(found)


def _line_slope(time, signal, start, stop):
    points = np.linspace(start, stop, 41)
    return np.polyfit(points, np.interp(points, time, signal), 1)[0]


def piece_ratios(time, integrator, triangle, watch_edges, cuts, start, stop):
    """Ratio of the fitted integrator slope to the fitted triangle slope on the piece that follows
    each watched edge, up to the next cut; pieces shorter than 50 ns are skipped."""
    time, integrator, triangle = check(time, integrator, triangle)
    cuts = np.unique(np.asarray(cuts, dtype=float))
    ratios = []
    for edge in np.asarray(watch_edges, dtype=float):
        if edge < start or edge >= stop:
            continue
        later = cuts[cuts > edge + 1e-12]
        if later.size == 0:
            continue
        end = min(later[0], stop)
        length = end - edge
        if length < SHORTEST:
            continue
        margin = 0.5 * (1 - MIDDLE) * length
        tri_slope = _line_slope(time, triangle, edge + margin, end - margin)
        if tri_slope == 0:
            raise MeasureError(f"the triangle is flat after {edge:g} s")
        ratios.append(abs(_line_slope(time, integrator, edge + margin, end - margin) / tri_slope))
    return np.array(ratios)


def slope_ratio(time, triangle, outputs, cuts, start, stop):
    """Worst ratio over all outputs. outputs is a list of (integrator waveform, watched edges)."""
    worst, pieces = None, 0
    for integrator, watch_edges in outputs:
        ratios = piece_ratios(time, integrator, triangle, watch_edges, cuts, start, stop)
        pieces += ratios.size
        if ratios.size:
            worst = ratios.max() if worst is None else max(worst, ratios.max())
    if worst is None:
        raise MeasureError("no piece of 50 ns or more follows a watched edge in the window")
    return float(worst), pieces
