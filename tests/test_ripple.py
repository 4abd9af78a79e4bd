import numpy as np
import pytest

from synthetic import bd_channel
from torrentmeas import ripple, waveform
from torrentmeas.waveform import MeasureError


def measure(channel, start=0.0, stop=None):
    time = channel["time"]
    stop = time[-1] if stop is None else stop
    outp = waveform.edges(time, channel["outp"], 0.3, 0.7)
    outn = waveform.edges(time, channel["outn"], 0.3, 0.7)
    clock = np.concatenate(waveform.edges(time, channel["tri_clk"], 0.3, 0.7))
    tops = ripple.vertices(time, channel["tri"], clock)
    cuts = np.concatenate([*outp, *outn, tops])
    return ripple.slope_ratio(time, channel["tri"], [(channel["vop"], np.concatenate(outp)),
                                                    (channel["von"], np.concatenate(outn))], cuts, start, stop)


def test_known_bd_answer():
    worst, pieces = measure(bd_channel(0.45))
    assert worst == pytest.approx(0.45, abs=0.01)
    assert pieces > 100


def test_scaled_integrator_slopes():
    worst, _ = measure(bd_channel(0.45 * 1.6))
    assert worst == pytest.approx(0.72, abs=0.01)


def test_fitting_between_own_edges_would_read_low():
    # the measure must not blend the slope over the other output's edges
    channel = bd_channel(0.45)
    time = channel["time"]
    rising, falling = waveform.edges(time, channel["outp"], 0.3, 0.7)
    blended = []
    for left, right in zip(rising[:-1], falling[1:]):
        inside = (time > left) & (time < right)
        blended.append(abs(np.polyfit(time[inside], channel["vop"][inside], 1)[0]))
    assert max(blended) / (2 * 0.7 * 400e3) < 0.3
    assert measure(channel)[0] > 0.44


def test_worst_of_two_outputs_in_both_orders():
    small, large = bd_channel(0.3), bd_channel(0.6)
    time = small["time"]
    outp = waveform.edges(time, small["outp"], 0.3, 0.7)
    outn = waveform.edges(time, small["outn"], 0.3, 0.7)
    clock = np.concatenate(waveform.edges(time, small["tri_clk"], 0.3, 0.7))
    cuts = np.concatenate([*outp, *outn, ripple.vertices(time, small["tri"], clock)])
    first = (small["vop"], np.concatenate(outp))
    second = (large["von"], np.concatenate(outn))
    one = ripple.slope_ratio(time, small["tri"], [first, second], cuts, 0, time[-1])[0]
    other = ripple.slope_ratio(time, small["tri"], [second, first], cuts, 0, time[-1])[0]
    assert one == pytest.approx(0.6, abs=0.01)
    assert other == pytest.approx(0.6, abs=0.01)


def test_no_pieces_fails():
    channel = bd_channel(0.45)
    with pytest.raises(MeasureError, match="no piece"):
        measure(channel, start=0, stop=1e-9)


def test_truncated_waveform_fails():
    channel = bd_channel(0.45)
    channel["vop"] = channel["vop"][:-10]
    with pytest.raises(MeasureError):
        measure(channel)
