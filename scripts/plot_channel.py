#!/usr/bin/env python3
"""Plot one tone period of a channel run: load current, and the integrator outputs against the triangle."""

import argparse

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from torrentmeas.bench import Channel


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("raw")
    parser.add_argument("png")
    parser.add_argument("--vdda", type=float, default=1.8)
    parser.add_argument("--vbat", type=float, default=3.6)
    parser.add_argument("--tone", type=float, default=4e3)
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()
    channel = Channel(arguments.raw, arguments.vdda, arguments.vbat)
    start, stop = channel.record(arguments.tone)
    time = channel.time
    inside = (time >= start) & (time <= stop)
    micro = (time[inside] - start) * 1e6

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 5), dpi=90)
    upper.plot(micro, channel.load_current()[inside] * 1e3, lw=0.6)
    upper.set_ylabel("receiver current (mA)")
    upper.set_title(arguments.title, fontsize=9)
    upper.grid(alpha=0.3)

    # zoom on two carrier periods at the tone's peak
    peak = channel.tone_start(arguments.tone) + 0.25 / arguments.tone
    zoom = (time >= peak) & (time <= peak + 5e-6)
    offset = (time[zoom] - peak) * 1e6
    lower.plot(offset, channel["xdut.tri"][zoom], lw=0.8, label="tri")
    lower.plot(offset, channel["xdut.vop"][zoom], lw=0.8, label="vop")
    lower.plot(offset, channel["xdut.von"][zoom], lw=0.8, label="von")
    lower.set_xlabel(f"time (us), from {(peak - start) * 1e6:.1f} us into the record")
    lower.set_ylabel("V")
    lower.legend(fontsize=8, loc="upper right")
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.png)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
