"""Phase margins of the triangle path: the reference V-to-I loop from its AC response, and the level
servo from the per-period mean of tri after a charge step."""

import numpy as np

from . import waveform
from .waveform import MeasureError

# below this the per-period mean no longer resolves an undershoot
OVERSHOOT_FLOOR = 1e-3

# settling: the last TAIL periods lie within SETTLED of the peak deviation from the final value
# (the mean of the last FINAL periods), and so does the mean of the BEFORE periods ahead of the step
FINAL = 8
TAIL = 16
BEFORE = 8
SETTLED = 0.01


def loop_margin(frequency, closed):
    """Phase margin in degrees and crossover in Hz of a loop closed with unity feedback, from its
    closed-loop response H. The loop gain is L = H / (1 - H), and the margin is 180 degrees plus
    its phase where |L| first falls through 1."""
    frequency = np.real(np.asarray(frequency)).astype(float)
    closed = np.asarray(closed, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 2 or closed.shape != frequency.shape:
        raise MeasureError("the AC response needs at least two points and one value per frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(closed))):
        raise MeasureError("the AC response holds a NaN or infinity")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("AC frequencies must be positive and rise strictly")
    if np.any(closed == 1):
        raise MeasureError("the closed-loop response is exactly 1, so the loop gain is infinite")

    gain = closed / (1 - closed)
    level = 20 * np.log10(np.abs(gain))
    if level[0] <= 0:
        raise MeasureError(f"the loop gain is {level[0]:.1f} dB at {frequency[0]:g} Hz, already below 1")
    below = np.nonzero(level <= 0)[0]
    if below.size == 0:
        raise MeasureError(f"the loop gain never falls to 1 below {frequency[-1]:g} Hz")

    index = below[0]
    fraction = level[index - 1] / (level[index - 1] - level[index])
    logs = np.log10(frequency)
    crossover = 10 ** (logs[index - 1] + fraction * (logs[index] - logs[index - 1]))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase_at = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return 180 + phase_at, crossover


def charge_step(time, current):
    """Start (where the current first passes half its peak) and charge of the injected pulse."""
    time, current = waveform.check(time, current)
    peak = current.max()
    if not peak > 0:
        raise MeasureError("no charge step: the injected current never rises above zero")
    start = waveform.crossings(time, current, 0.5 * peak, 1)
    if start.size == 0:
        raise MeasureError("no charge step: the injected current starts above half its peak")
    return float(start[0]), float(np.trapezoid(current, time))


def margin_from_overshoot(overshoot):
    """Phase margin in degrees of the second-order loop whose closed-loop step overshoots by this fraction."""
    if not 0 < overshoot < 1:
        raise MeasureError(f"an overshoot of {overshoot:g} has no second-order margin")
    log = np.log(overshoot)
    zeta = -log / np.sqrt(np.pi ** 2 + log ** 2)
    return float(np.degrees(np.arctan(2 * zeta / np.sqrt(np.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2))))


def servo_margin(time, tri, bounds, step):
    """Level-servo figures from tri and the carrier period boundaries, for a charge step that starts
    at time step on one boundary. A charge step leaves the equilibrium where it was, so the per-period
    mean of tri must come back to its level before the step. It falls back from the step through the
    closed loop, so its undershoot below the final value, over the peak deviation, is the overshoot
    of the closed loop."""
    time, tri = waveform.check(time, tri)
    bounds = np.asarray(bounds, dtype=float)
    if bounds.size < BEFORE + TAIL + 4:
        raise MeasureError(f"only {bounds.size} carrier period boundaries")
    period = float(np.median(np.diff(bounds)))
    first = int(np.argmin(np.abs(bounds - step)))
    if abs(bounds[first] - step) > 0.1 * period:
        raise MeasureError(f"the charge step at {step * 1e6:.3f} us does not start a carrier period")
    if first < BEFORE:
        raise MeasureError(f"only {first} carrier periods before the charge step, {BEFORE} needed")

    means = waveform.period_means(time, tri, bounds)
    before = means[first - BEFORE:first].mean()
    after = means[first:]
    if after.size < 2 * TAIL:
        raise MeasureError(f"only {after.size} carrier periods after the charge step, {2 * TAIL} needed")
    final = after[-FINAL:].mean()
    deviation = after - final
    top = int(np.argmax(deviation))
    peak = deviation[top]
    if not peak > 0 or top > 2:
        raise MeasureError("the per-period mean of tri does not rise at the charge step")

    tail = np.abs(deviation[-TAIL:]).max() / peak
    drift = abs(before - final) / peak
    if tail > SETTLED or drift > SETTLED:
        raise MeasureError(f"the per-period mean of tri has not settled: the last {TAIL} periods stray "
                           f"{100 * tail:.2f} % of the step's peak deviation from their final value, "
                           f"which lies {100 * drift:.2f} % from the level before the step (at most "
                           f"{100 * SETTLED:g} % each)")

    overshoot = max(-deviation[top:].min() / peak, OVERSHOOT_FLOOR)
    return {"servo_pm_deg": margin_from_overshoot(overshoot), "servo_overshoot_pct": 100 * overshoot,
            "servo_step_mv": 1e3 * peak, "servo_settled_pct": 100 * max(tail, drift)}
