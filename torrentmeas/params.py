"""Block parameters of the real-number model, from block simulations at one corner and sample."""

import math
import re

import numpy as np

from . import waveform
from .waveform import MeasureError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def echoed(text, names):
    """Values of 'name = number' lines that a deck echoed. Each name must appear once with a finite number."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"the deck printed {name} {len(found)} times, once expected")
        if not re.fullmatch(NUMBER, found[0].strip()):
            raise MeasureError(f"{name} reads '{found[0].strip()}', not a number")
        value = float(found[0])
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        values[name] = value
    return values


# loop network

def loop_values(echo):
    """The loop section from the loop network deck's printout; each Ccm is its node's capacitance less
    the share carried by the far side's C2."""
    names = ["rin_p", "rin_n", "rfb_p", "rfb_n", "rhold_p", "rhold_n", "c1_p", "c2_p", "rz_p", "c1_n", "c2_n", "rz_n",
             "cnode_p", "cnode_n", "share_p", "share_n"]
    value = echoed(echo, names)
    loop = {name: value[name] for name in ["rin_p", "rin_n", "rfb_p", "rfb_n", "c1_p", "c2_p", "rz_p", "c1_n", "c2_n", "rz_n"]}
    loop["ccm_p"] = value["cnode_p"] - value["c2_n"] * value["share_p"]
    loop["ccm_n"] = value["cnode_n"] - value["c2_p"] * value["share_n"]
    loop["rhold"] = 0.5 * (value["rhold_p"] + value["rhold_n"])
    for name, number in loop.items():
        if not number > 0:
            raise MeasureError(f"loop network: {name} = {number:g} is not positive")
    return loop


# integrator OTA

def single_pole_fit(frequency, gain):
    """DC gain and unity-gain frequency of a(f) = a0 / (1 + j f a0 / gbw), fitted to complex gain over
    the decades where the response falls at one pole (from a tenth of the -3 dB point to a tenth of
    the measured unity-gain crossing)."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 4 or gain.shape != frequency.shape:
        raise MeasureError("a gain fit needs at least four frequencies with one gain each")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise MeasureError("the gain holds a NaN or infinity")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must rise strictly")
    magnitude = np.abs(gain)
    a0 = float(magnitude[0])
    if a0 < 10:
        raise MeasureError(f"gain of {a0:g} at the lowest frequency is no amplifier's")
    below = np.nonzero(magnitude < a0 / math.sqrt(2))[0]
    unity = np.nonzero(magnitude < 1)[0]
    if below.size == 0 or unity.size == 0:
        raise MeasureError("the gain never falls through its -3 dB point and unity within the sweep")
    corner, crossing = frequency[below[0]], frequency[unity[0]]
    band = (frequency >= 0.1 * corner) & (frequency <= 0.1 * crossing)
    if np.count_nonzero(band) < 3:
        raise MeasureError("fewer than three points lie where the gain falls at one pole")
    # 1/a = 1/a0 + j f / gbw, so the imaginary part of 1/a against f is a line through zero
    inverse = 1 / gain[band]
    slope = np.sum(inverse.imag * frequency[band]) / np.sum(frequency[band] ** 2)
    if not slope > 0:
        raise MeasureError("the fitted pole lies in the right half plane")
    return a0, float(1 / slope)


def offset_line(common_mode, offset, at):
    """Offset at one input common mode, and its slope, from a line through every point of a sweep."""
    common_mode, offset = waveform.check(common_mode, offset)
    if common_mode.size < 2:
        raise MeasureError("an offset line needs two points")
    if not common_mode[0] <= at <= common_mode[-1]:
        raise MeasureError(f"common mode {at:g} V lies outside the sweep, {common_mode[0]:g} to {common_mode[-1]:g} V")
    slope, intercept = np.polyfit(common_mode, offset, 1)
    return float(intercept + slope * at), float(slope)


def ota_offsets(gatep, gaten, vop, von, a0):
    """Input-referred offset of each point: vop - von = a0 * (gatep - gaten + vos)."""
    return (np.asarray(vop) - np.asarray(von)) / a0 - (np.asarray(gatep) - np.asarray(gaten))


# triangle

def triangle_period(time, tri, clock, threshold, samples=50):
    """The last whole period of tri between rising edges of the clock: its length, its samples from the
    edge, its mean ramp slope (twice peak to peak over the period), and how far it moved from the
    period before, as the change of the mean and the largest change of the shape about its mean."""
    time, tri, clock = waveform.check(time, tri, clock)
    rising = waveform.crossings(time, clock, threshold, 1)
    if rising.size < 3:
        raise MeasureError(f"the clock rose {rising.size} times, three needed for two whole periods")
    start, stop = rising[-2], rising[-1]
    before = rising[-3]
    period = stop - start
    if abs(period / (start - before) - 1) > 1e-3:
        raise MeasureError("the last two clock periods differ")
    moments = start + period * np.arange(samples) / samples
    shape = np.interp(moments, time, tri)
    earlier = np.interp(moments - period, time, tri)
    _, cut = waveform.window(time, tri, start, stop)
    slope = 2 * (cut.max() - cut.min()) / period
    if not slope > 0:
        raise MeasureError("the triangle is flat")
    drift = float(shape.mean() - earlier.mean())
    change = float(np.abs((shape - shape.mean()) - (earlier - earlier.mean())).max())
    return {"period": float(period), "shape": shape, "slope": float(slope), "drift": drift, "shape_change": change}


# comparator

def trip_point(difference, out, level):
    """Input difference where the output first rises through level in a DC sweep."""
    difference, out = waveform.check(difference, out)
    found = waveform.crossings(difference, out, level, 1)
    if found.size != 1:
        raise MeasureError(f"the output rose through {level:g} V {found.size} times in the sweep, once expected")
    if out[0] > level or out[-1] < level:
        raise MeasureError("the output does not run from low to high over the sweep")
    return float(found[0])


def ramp_delays(time, difference, out, trip, level, windows):
    """Delay from each crossing of the trip point by the input difference to the output's crossing of
    level in the same direction, one for each (start, stop, direction) window, with the magnitude of
    the input slope at the crossing. Each window must hold exactly one of each."""
    time, difference, out = waveform.check(time, difference, out)
    results = []
    for start, stop, direction in windows:
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 3:
            raise MeasureError(f"window {start:g} to {stop:g} s holds fewer than three points")
        crossing = waveform.crossings(time[inside], difference[inside], trip, direction)
        edge = waveform.crossings(time[inside], out[inside], level, direction)
        if crossing.size != 1 or edge.size != 1:
            raise MeasureError(f"window {start:g} to {stop:g} s holds {crossing.size} input crossings and "
                               f"{edge.size} output edges, one of each expected")
        delay = edge[0] - crossing[0]
        if not 0 < delay < stop - start:
            raise MeasureError(f"the output edge at {edge[0]:g} s does not follow the input crossing at {crossing[0]:g} s")
        near = inside & (np.abs(time - crossing[0]) <= 0.02 * (stop - start))
        slope = np.polyfit(time[near], difference[near], 1)[0] if np.count_nonzero(near) >= 2 else np.nan
        if not np.isfinite(slope):
            raise MeasureError(f"too few points near the crossing at {crossing[0]:g} s for its slope")
        results.append((float(delay), float(abs(slope))))
    return results


def delay_table(slopes, rise, fall):
    """Slopes in ascending order with the rising and falling delays that go with them."""
    slopes, rise, fall = (np.asarray(values, dtype=float) for values in (slopes, rise, fall))
    if not (slopes.shape == rise.shape == fall.shape) or slopes.size < 1:
        raise MeasureError("each slope needs one rising and one falling delay")
    order = np.argsort(slopes)
    if np.any(np.diff(slopes[order]) <= 0):
        raise MeasureError("two slopes are equal")
    return slopes[order].tolist(), rise[order].tolist(), fall[order].tolist()


# bridge

def level(time, signal, start, stop):
    return waveform.mean(time, signal, start, stop)


def fit_ron(currents, levels, supply=0.0):
    """On resistance from settled levels: level = supply - current * ron, through the supply."""
    currents = np.asarray(currents, dtype=float)
    drop = supply - np.asarray(levels, dtype=float)
    if currents.shape != drop.shape or np.count_nonzero(currents) < 2:
        raise MeasureError("an on resistance needs two nonzero load currents")
    ron = float(np.sum(drop * currents) / np.sum(currents ** 2))
    if not ron > 0:
        raise MeasureError(f"on resistance of {ron:g} ohm is not positive")
    return ron


def equivalent_step(time, out, start, stop, low, high, rising):
    """Instant of an ideal step from low to high (or back) with the same volt-seconds as out over
    start to stop. The window must begin before the output moves and end after it settles."""
    if not high > low:
        raise MeasureError("the high level must lie above the low one")
    cut_time, cut = waveform.window(time, out, start, stop)
    if rising:
        area = np.trapezoid(high - cut, cut_time)
    else:
        area = np.trapezoid(cut - low, cut_time)
    return float(start + area / (high - low))


def check_settled(time, out, moment, target, tolerance, what):
    value = float(np.interp(moment, *waveform.check(time, out)))
    if abs(value - target) > tolerance:
        raise MeasureError(f"{what}: {value:.4f} V at {moment:g} s, {target:.4f} V expected within {tolerance:g} V")
