"""Edges, windows and carrier periods of transient waveforms."""

import numpy as np


class MeasureError(ValueError):
    pass


def check(time, *signals):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")
    out = [time]
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise MeasureError(f"a signal has {signal.size} points against {time.size} times")
        if not np.all(np.isfinite(signal)):
            raise MeasureError("a signal holds a NaN or infinity")
        out.append(signal)
    return out


def crossings(time, signal, level, direction):
    """Interpolated times where signal crosses level; direction +1 rising, -1 falling, 0 both."""
    time, signal = check(time, signal)
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    left, right = signal[index], signal[index + 1]
    return time[index] + (level - left) / (right - left) * (time[index + 1] - time[index])


def edges(time, signal, low, high):
    """Rising and falling edges with hysteresis: an edge counts once the signal passes the far level,
    and is time-stamped where it last crossed the middle of low and high."""
    time, signal = check(time, signal)
    if not low < high:
        raise MeasureError("edges need low < high")
    middle = 0.5 * (low + high)
    events = sorted([(moment, 1) for moment in crossings(time, signal, high, 1)] +
                    [(moment, -1) for moment in crossings(time, signal, low, -1)])
    mid_up, mid_down = crossings(time, signal, middle, 1), crossings(time, signal, middle, -1)
    state = 1 if signal[0] > middle else -1
    rising, falling = [], []
    for moment, sense in events:
        if sense == state:
            continue
        state = sense
        marks = mid_up if sense > 0 else mid_down
        before = marks[marks <= moment]
        (rising if sense > 0 else falling).append(before[-1] if before.size else moment)
    return np.array(rising), np.array(falling)


def tone_start(time, signal, tone, fraction=0.1, jump=50e-9):
    """Start of a tone: the first crossing of a fraction of its peak, less the time a sine from zero
    takes to get there. A tone that starts with a step (past twice that fraction within jump of the
    crossing, which a 4 kHz sine from zero needs about 4 us for) starts at the crossing itself."""
    time, signal = check(time, signal)
    peak = float(np.abs(signal).max())
    if peak < 1e-3:
        raise MeasureError("no tone in the input")
    above = np.nonzero(np.abs(signal) > fraction * peak)[0]
    first = above[0]
    if first == 0:
        raise MeasureError("the tone is present from the first point, so its start is unknown")
    level = np.abs(signal[first - 1:first + 1])
    moment = np.interp(fraction * peak, level, time[first - 1:first + 1]) if level[0] < level[1] else time[first]
    if abs(np.interp(moment + jump, time, signal)) > 2 * fraction * peak:
        return float(moment)
    return float(moment - np.arcsin(fraction) / (2 * np.pi * tone))


def zero_crossings(time, signal, apart, since=-np.inf):
    """Times from since on where signal changes sign, keeping only the first of any that lie closer
    than apart to the one kept before them, so that ripple on a slow crossing counts once."""
    kept = []
    for moment in crossings(time, signal, 0.0, 0):
        if moment >= since and (not kept or moment - kept[-1] >= apart):
            kept.append(moment)
    return np.array(kept)


def window(time, signal, start, stop):
    """The part of a waveform from start to stop, with both ends interpolated."""
    time, signal = check(time, signal)
    if not (time[0] <= start < stop <= time[-1] * (1 + 1e-12)):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    stop = min(stop, time[-1])
    inside = (time > start) & (time < stop)
    cut_time = np.concatenate([[start], time[inside], [stop]])
    cut = np.concatenate([[np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]])
    return cut_time, cut


def mean(time, signal, start, stop):
    cut_time, cut = window(time, signal, start, stop)
    return np.trapezoid(cut, cut_time) / (stop - start)


def period_means(time, signal, boundaries):
    """Mean of signal over each carrier period between consecutive boundaries."""
    boundaries = np.asarray(boundaries, dtype=float)
    if boundaries.size < 2:
        raise MeasureError("period means need at least one whole period")
    return np.array([mean(time, signal, left, right) for left, right in zip(boundaries[:-1], boundaries[1:])])


def largest_step(values):
    """Largest absolute difference between adjacent values, such as the means of adjacent carrier periods."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MeasureError("a step between adjacent values needs at least two of them")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a value is a NaN or infinity")
    return float(np.abs(np.diff(values)).max())


def bad_period_mask(boundaries, *edge_sets):
    """For each carrier period (between consecutive boundaries), whether any output has other than
    one rising and one falling edge in it. edge_sets holds (rising, falling) pairs, one for each output."""
    boundaries = np.asarray(boundaries, dtype=float)
    if boundaries.size < 2:
        raise MeasureError("bad-period counting needs at least one whole period")
    bad = np.zeros(boundaries.size - 1, dtype=bool)
    for rising, falling in edge_sets:
        ups = np.histogram(np.asarray(rising), bins=boundaries)[0]
        downs = np.histogram(np.asarray(falling), bins=boundaries)[0]
        bad |= (ups != 1) | (downs != 1)
    return bad


def count_bad_periods(boundaries, *edge_sets):
    """The number of bad carrier periods and the number of periods."""
    bad = bad_period_mask(boundaries, *edge_sets)
    return int(bad.sum()), bad.size
