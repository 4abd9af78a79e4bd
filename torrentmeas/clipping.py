"""Recovery of the loop from clipping, on per-carrier-period means of output and input."""

import numpy as np

from .waveform import MeasureError


def recovery(starts, output, expected, in_range, tolerance):
    """Worst time from leaving clipping to tracking again, and the number of clipped stretches.

    starts, output and expected are per carrier period: its start time, the output's mean and the
    output that the gain asks for. A period is in range where |expected| is at most in_range. After
    each clipped stretch, the loop has recovered at the first in-range period from which the output
    stays within tolerance of expected until the next clipped period (or the end of the record)."""
    starts, output, expected = (np.asarray(values, dtype=float) for values in (starts, output, expected))
    if not starts.size == output.size == expected.size:
        raise MeasureError("starts, output and expected need one value per period")
    if starts.size < 2 or not np.all(np.isfinite(output)) or not np.all(np.isfinite(expected)):
        raise MeasureError("recovery needs finite means over two periods or more")
    inside = np.abs(expected) <= in_range
    if inside.all():
        raise MeasureError("the record never clips")
    wrong = np.abs(output - expected) > tolerance
    worst, stretches = 0.0, 0
    index = 0
    while index < starts.size:
        if inside[index]:
            index += 1
            continue
        while index < starts.size and not inside[index]:
            index += 1
        if index == starts.size:
            break
        stretches += 1
        leave = index
        stop = leave
        while stop < starts.size and inside[stop]:
            stop += 1
        bad = np.nonzero(wrong[leave:stop])[0]
        if bad.size and leave + bad[-1] + 1 >= stop:
            if stop == starts.size:
                raise MeasureError("the output has not recovered from clipping by the end of the record")
            raise MeasureError(f"the output clips again at {starts[stop] * 1e6:.1f} us before it has recovered")
        settled = leave + (bad[-1] + 1 if bad.size else 0)
        worst = max(worst, starts[settled] - starts[leave])
        index = stop
    if stretches == 0:
        raise MeasureError("the record never leaves clipping")
    return worst, stretches
