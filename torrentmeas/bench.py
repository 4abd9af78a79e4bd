"""Figures of the whole-channel benches and the triangle loop bench, from the raw file that each deck writes.

Run as: python3 -m torrentmeas.bench BENCH [--raw FILE] [options]; it prints 'name = number' lines."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import clipping, power, raw, ripple, servo, spectrum, waveform
from .waveform import MeasureError

LOAD_OHMS = 32.0
SETTLE = 10e-6
TONE_SETTLE = 25e-6
# the ripple record holds both zero crossings of the tone (where its worst pieces lie, within about
# 25 degrees of them in the clean-clone runs at 2926651) with 30 degrees of the tone on either side
CROSSING_MARGIN = 1 / 12
GAIN = 2.0
FULL_SCALE_OUT = 1.5


def vector(plot, name):
    for key in (name, f"v({name})", f"i({name})", f"{name}#branch", f"i({name.removesuffix('#branch')})"):
        if key.lower() in plot.data:
            return plot.data[key.lower()]
    raise MeasureError(f"no vector {name} in the raw file; it has {', '.join(plot.variables)}")


class Channel:
    """Named waveforms of one channel run, with the supply levels for logic thresholds."""

    def __init__(self, path, vdda, vbat):
        self.plot = raw.read_plot(path, "transient")
        self.time = self.plot["time"]
        self.vdda, self.vbat = vdda, vbat

    def __getitem__(self, name):
        return vector(self.plot, name)

    def logic_edges(self, name, supply=None):
        supply = self.vdda if supply is None else supply
        return waveform.edges(self.time, self[name], 0.3 * supply, 0.7 * supply)

    def periods(self):
        """Carrier period boundaries: rising edges of tri_clk."""
        return self.logic_edges("xdut.tri_clk")[0]

    def handover(self):
        """Time at which hold falls, so the comparators drive the bridge."""
        falls = self.logic_edges("xdut.hold")[1]
        if falls.size == 0:
            raise MeasureError("the channel never left mute (hold never fell)")
        return float(falls[0])

    def mute_returns(self):
        """Rises of hold after hand-over: each is a return to the mute pattern that ctrl never
        commands while en and clk_ok stay high (see doc/failures.md, ctrl)."""
        rises = self.logic_edges("xdut.hold")[0]
        return int(np.count_nonzero(rises > self.handover()))

    def sequence_figures(self, start=None):
        """When hand-over came, how often the run fell back to mute after it, and where the record began."""
        figures = {"handover_at_us": self.handover() * 1e6, "mute_returns": self.mute_returns()}
        if start is not None:
            figures["record_start_us"] = start * 1e6
        return figures

    def tone_start(self, tone):
        """When the input tone starts, from the input difference."""
        return waveform.tone_start(self.time, self["inp"] - self["inn"], tone)

    def record(self, tone, periods=1):
        """Start and stop of whole tone periods once the loop has settled after hand-over and after
        the tone's own start, whichever comes later."""
        start = max(self.handover() + SETTLE, self.tone_start(tone) + TONE_SETTLE)
        stop = start + periods / tone
        if stop > self.time[-1] * (1 + 1e-9):
            raise MeasureError(f"the run ends at {self.time[-1] * 1e6:.1f} us, before the record ends at {stop * 1e6:.1f} us")
        return start, stop

    def crossing_record(self, tone, margin=CROSSING_MARGIN):
        """Start and stop of a record that holds the input's next two zero crossings, each with
        margin of a tone period on either side; it starts as record() does."""
        start, _ = self.record(tone, periods=0)
        crossings = waveform.zero_crossings(self.time, self["inp"] - self["inn"], 0.4 / tone, since=start + margin / tone)
        if crossings.size < 2:
            raise MeasureError(f"the run ends at {self.time[-1] * 1e6:.1f} us, before the record ends: it holds fewer than two zero crossings of the tone")
        stop = crossings[1] + margin / tone
        if stop > self.time[-1] * (1 + 1e-9):
            raise MeasureError(f"the run ends at {self.time[-1] * 1e6:.1f} us, before the record ends at {stop * 1e6:.1f} us")
        return start, float(stop)

    def settled(self):
        """Start and stop of 20 carrier periods from SETTLE after hand-over."""
        start = self.handover() + SETTLE
        stop = start + 20 / 400e3
        if stop > self.time[-1] * (1 + 1e-9):
            raise MeasureError("the run ends before 20 carrier periods after settling")
        return start, stop

    def load_current(self):
        return self["vsense#branch"]

    def supply_power(self, start, stop):
        """Power drawn from the battery and from VDDA; source currents flow out of the + node."""
        battery = -power.mean_power(self.time, self["vbat"], self["vbat_src#branch"], start, stop)
        analog = -power.mean_power(self.time, self["vdda"], self["vdda_src#branch"], start, stop)
        return battery, analog

    def periods_within(self, start, stop):
        """Carrier period boundaries from start to stop."""
        bounds = self.periods()
        return bounds[(bounds >= start - 1e-12) & (bounds <= stop + 1e-12)]

    def bad_periods(self, start, stop):
        bounds = self.periods_within(start, stop)
        return waveform.count_bad_periods(bounds, self.logic_edges("outp", self.vbat), self.logic_edges("outn", self.vbat))

    def alternation(self, start, stop):
        """Largest change of the output's mean from one carrier period to the next, from start to stop."""
        bounds = self.periods_within(start, stop)
        if bounds.size < 3:
            raise MeasureError("the record holds fewer than two whole carrier periods")
        return waveform.largest_step(waveform.period_means(self.time, self["outp"] - self["outn"], bounds))


def tone_figures(channel, tone):
    start, stop = channel.record(tone)
    current = spectrum.harmonics(channel.time, channel.load_current(), tone, start, 1)
    return start, stop, current


def efficiency(channel, tone):
    start, stop, current = tone_figures(channel, tone)
    output = spectrum.harmonics(channel.time, channel["outp"] - channel["outn"], tone, start, 1)[0]
    source = spectrum.harmonics(channel.time, channel["inp"] - channel["inn"], tone, start, 1)[0]
    load = power.load_power(current[0], LOAD_OHMS)
    battery, analog = channel.supply_power(start, stop)
    return {"pload_mw": load * 1e3, "eff_pct": 100 * load / (battery + analog), "gain_db": 20 * np.log10(output / source),
            "pbat_mw": battery * 1e3, "pvdda_mw": analog * 1e3, "thd_pct": 100 * spectrum.thd(current), **channel.sequence_figures(start)}


def output_power(channel, tone):
    start, stop, current = tone_figures(channel, tone)
    bad, periods = channel.bad_periods(start, stop)
    return {"pout_mw": power.load_power(current[0], LOAD_OHMS) * 1e3, "thd_pct": 100 * spectrum.thd(current), "bad_periods": bad, **channel.sequence_figures(start)}


def slope(channel, tone):
    start, stop = channel.crossing_record(tone)
    time = channel.time
    outp = channel.logic_edges("outp", channel.vbat)
    outn = channel.logic_edges("outn", channel.vbat)
    clock = np.concatenate(channel.logic_edges("xdut.tri_clk"))
    tops = ripple.vertices(time, channel["xdut.tri"], clock)
    cuts = np.concatenate([*outp, *outn, tops])
    outputs = [(channel["xdut.vop"], np.concatenate(outp)), (channel["xdut.von"], np.concatenate(outn))]
    worst, pieces = ripple.slope_ratio(time, channel["xdut.tri"], outputs, cuts, start, stop)
    bad, periods = channel.bad_periods(start, stop)
    return {"slope_ratio": worst, "bad_periods": bad, "pieces": pieces, "periods": periods, **channel.sequence_figures(start),
            "record_stop_us": stop * 1e6}


def idle(channel, tone):
    start, stop = channel.settled()
    battery, analog = channel.supply_power(start, stop)
    bad, periods = channel.bad_periods(start, stop)
    return {"idle_mw": (battery + analog) * 1e3, "pbat_mw": battery * 1e3, "pvdda_mw": analog * 1e3, "bad_periods": bad,
            "alternation_mv": channel.alternation(start, stop) * 1e3}


def offset(channel, tone):
    start, stop = channel.settled()
    difference = waveform.mean(channel.time, channel["outp"] - channel["outn"], start, stop)
    return {"offset_mv": abs(difference) * 1e3}


def startup(channel, tone):
    """Time from en to the first carrier period after which every per-period mean of the output
    stays within 20 mV of the final one and no period is bad; counted only after hand-over."""
    time = channel.time
    enable = channel.logic_edges("en")[0]
    if enable.size == 0:
        raise MeasureError("en never rose")
    begin, handover = float(enable[0]), channel.handover()
    bounds = channel.periods()
    bounds = bounds[bounds >= handover]
    if bounds.size < 12:
        raise MeasureError("fewer than 11 carrier periods after hand-over")
    difference = channel["outp"] - channel["outn"]
    means = waveform.period_means(time, difference, bounds)
    final = means[-10:].mean()
    bad = waveform.bad_period_mask(bounds, channel.logic_edges("outp", channel.vbat), channel.logic_edges("outn", channel.vbat))
    wrong = (np.abs(means - final) > 20e-3) | bad
    if wrong[-10:].any():
        raise MeasureError("the output has not settled by the end of the run")
    last = np.nonzero(wrong)[0]
    settled = bounds[last[-1] + 1] if last.size else bounds[0]
    common = 0.5 * (channel["xdut.vip"] + channel["xdut.vin"])
    during = (time >= begin + 20e-6) & (time <= handover)
    if not during.any():
        raise MeasureError("mute ended within 20 us of en")
    # the idle record's alternation, at the corner's own battery, after the power-up
    return {"settle_us": (settled - begin) * 1e6, "handover_us": (handover - begin) * 1e6, "mute_cm_min_v": float(common[during].min()),
            "sample_margin_ns": sample_margin(channel, begin, handover) * 1e9, "alternation_mv": channel.alternation(*channel.settled()) * 1e3}


def sample_margin(channel, begin, handover):
    """Shortest time during mute between an edge of either comparator and a rising edge of clk, at
    which ctrl samples the comparators."""
    clock = channel.logic_edges("clk")[0]
    edges = np.concatenate([*channel.logic_edges("xdut.cmp_p"), *channel.logic_edges("xdut.cmp_n")])
    edges = edges[(edges > begin) & (edges < handover)]
    if edges.size == 0 or clock.size == 0:
        raise MeasureError("no comparator or clock edge during mute")
    return float(np.abs(edges[:, None] - clock[None, :]).min())


def clip(channel, tone):
    """Recovery from clipping over one tone period: the output's per-period mean against twice the
    input's, in range below 75 % of the clipped level, within 5 % of the full-scale output."""
    start, stop = channel.record(tone)
    bounds = channel.periods()
    bounds = bounds[(bounds >= start) & (bounds <= stop)]
    time = channel.time
    output = waveform.period_means(time, channel["outp"] - channel["outn"], bounds)
    expected = GAIN * waveform.period_means(time, channel["inp"] - channel["inn"], bounds)
    plateau = float(np.abs(output).max())
    worst, stretches = clipping.recovery(bounds[:-1], output, expected, 0.75 * plateau, 0.05 * FULL_SCALE_OUT)
    inside = (time >= start) & (time <= stop)
    integrator = max(float(channel["xdut.vop"][inside].max()), float(channel["xdut.von"][inside].max()))
    return {"recovery_us": worst * 1e6, "stretches": stretches, "plateau_v": plateau, "vint_max_v": integrator,
            **channel.sequence_figures(start)}


BENCHES = {"efficiency": efficiency, "power": output_power, "ripple": slope, "idle": idle, "offset": offset, "startup": startup, "clipping": clip}


def trigen_loop(path, vdda):
    """Least phase margin of the reference V-to-I loop (AC plot) and the level servo (transient plot)."""
    response = raw.read_plot(path, "ac")
    vi_pm, crossover = servo.loop_margin(vector(response, "frequency"), vector(response, "xbias.x") / vector(response, "vref"))
    plot = raw.read_plot(path, "transient")
    time = plot["time"]
    start, charge = servo.charge_step(time, vector(plot, "vinj#branch"))
    bounds = waveform.edges(time, vector(plot, "tri_clk"), 0.3 * vdda, 0.7 * vdda)[0]
    figures = {"vi_pm_deg": vi_pm, "vi_crossover_khz": crossover * 1e-3, "step_pc": charge * 1e12,
               **servo.servo_margin(time, vector(plot, "tri"), bounds, start)}
    figures["pm_deg"] = min(vi_pm, figures["servo_pm_deg"])
    return figures


BLOCK_BENCHES = {"trigen_loop": trigen_loop}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="torrentmeas.bench")
    parser.add_argument("bench", choices=sorted([*BENCHES, *BLOCK_BENCHES]))
    parser.add_argument("--raw", help="raw file (default: channel.raw, or BENCH.raw for a block bench, in $SIGNOFF_DIR)")
    parser.add_argument("--tone", type=float, default=4e3)
    arguments = parser.parse_args(argv)
    block = arguments.bench in BLOCK_BENCHES
    path = Path(arguments.raw or Path(os.environ.get("SIGNOFF_DIR", "."), f"{arguments.bench}.raw" if block else "channel.raw"))
    try:
        vdda, vbat = (float(os.environ[name]) for name in ("SIGNOFF_VDD", "SIGNOFF_VBAT"))
    except (KeyError, ValueError):
        print("Error: SIGNOFF_VDD and SIGNOFF_VBAT must give the corner's supplies", file=sys.stderr)
        return 2
    try:
        if block:
            figures = BLOCK_BENCHES[arguments.bench](path, vdda)
        else:
            figures = BENCHES[arguments.bench](Channel(path, vdda, vbat), arguments.tone)
    except (MeasureError, raw.RawError) as error:
        print(f"Error: {arguments.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
