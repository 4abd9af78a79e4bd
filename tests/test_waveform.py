import numpy as np
import pytest

from torrentmeas import waveform
from torrentmeas.waveform import MeasureError


def pulses(rises, falls, stop=10e-6, step=1e-9, high=1.8):
    time = np.arange(0, stop, step)
    level = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        level[(time >= rise) & (time < fall)] = high
    return time, level


def test_edges_in_order_and_sense():
    time, level = pulses([1e-6, 5e-6], [3e-6, 8e-6])
    rising, falling = waveform.edges(time, level, 0.54, 1.26)
    assert rising == pytest.approx([1e-6, 5e-6], abs=2e-9)
    assert falling == pytest.approx([3e-6, 8e-6], abs=2e-9)


def test_glitch_below_hysteresis_is_no_edge():
    time, level = pulses([1e-6], [3e-6])
    level[(time > 5e-6) & (time < 5.1e-6)] = 1.0
    rising, falling = waveform.edges(time, level, 0.54, 1.26)
    assert rising.size == 1 and falling.size == 1


def test_crossing_direction():
    time = np.linspace(0, 1, 101)
    signal = np.sin(2 * np.pi * time)
    assert waveform.crossings(time, signal, 0.5, 1) == pytest.approx([1 / 12], abs=2e-3)
    assert waveform.crossings(time, signal, 0.5, -1) == pytest.approx([5 / 12], abs=2e-3)


def test_bad_periods_both_orders():
    bounds = np.arange(0, 11) * 1e-6
    good = (bounds[:-1] + 0.2e-6, bounds[:-1] + 0.7e-6)
    extra_rise = np.sort(np.append(good[0], 3.5e-6))
    extra_fall = np.sort(np.append(good[1], 3.4e-6))
    missing = (np.delete(good[0], 6), np.delete(good[1], 6))
    assert waveform.count_bad_periods(bounds, good, good) == (0, 10)
    assert waveform.count_bad_periods(bounds, (extra_rise, extra_fall), good) == (1, 10)
    assert waveform.count_bad_periods(bounds, good, (extra_rise, extra_fall)) == (1, 10)
    assert waveform.count_bad_periods(bounds, missing, (extra_rise, extra_fall)) == (2, 10)
    assert waveform.count_bad_periods(bounds, (extra_rise, extra_fall), missing) == (2, 10)


def test_bad_periods_need_a_period():
    with pytest.raises(MeasureError):
        waveform.count_bad_periods([1e-6], ([], []))


def test_mean_window():
    time, level = pulses([2e-6], [4e-6])
    assert waveform.mean(time, level, 1e-6, 5e-6) == pytest.approx(0.9, rel=1e-3)


def test_backwards_time_fails():
    with pytest.raises(MeasureError):
        waveform.check([0, 2, 1], [0, 0, 0])


@pytest.mark.parametrize("start, sign", [(50e-6, 1.0), (50e-6, -1.0), (12.5e-6, 1.0)])
def test_tone_start_of_a_sine_from_zero(start, sign):
    time = np.arange(0, 200e-6, 10e-9)
    tone = sign * 0.75 * np.sin(2 * np.pi * 4e3 * (time - start)) * (time >= start)
    assert waveform.tone_start(time, tone, 4e3) == pytest.approx(start, abs=20e-9)


@pytest.mark.parametrize("start, phase", [(50e-6, 90.0), (50e-6, -90.0), (12.5e-6, 45.0)])
def test_tone_start_of_a_tone_that_starts_with_a_step(start, phase):
    # a step needs no sine's lead time: read as one, these would seem to start 4 us early
    time = np.arange(0, 200e-6, 10e-9)
    tone = 0.75 * np.sin(2 * np.pi * 4e3 * (time - start) + np.radians(phase)) * (time >= start)
    assert waveform.tone_start(time, tone, 4e3) == pytest.approx(start, abs=20e-9)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_zero_crossings_count_a_rippled_crossing_once(sign):
    time = np.arange(0, 300e-6, 5e-9)
    # a 4 kHz sine with 2 mV of 400 kHz ripple, which crosses zero a few times at each slow crossing,
    # the first of them up to 2 mV / (0.1 V * 2 pi * 4 kHz) = 0.8 us before the sine does
    signal = sign * (0.1 * np.sin(2 * np.pi * 4e3 * time + 0.3) + 2e-3 * np.sin(2 * np.pi * 400e3 * time))
    found = waveform.zero_crossings(time, signal, 0.4 / 4e3)
    expected = (np.arange(1, 3) * np.pi - 0.3) / (2 * np.pi * 4e3)
    assert found.size == 2
    assert found == pytest.approx(expected, abs=1e-6)
    # from a later time on, only the crossings after it
    assert waveform.zero_crossings(time, signal, 0.4 / 4e3, since=150e-6) == pytest.approx(expected[1:], abs=1e-6)


def test_tone_start_uses_the_tone_frequency():
    # read as a 2 kHz tone, the same waveform would seem to start about 4 us early
    time = np.arange(0, 200e-6, 10e-9)
    tone = 0.75 * np.sin(2 * np.pi * 4e3 * (time - 50e-6)) * (time >= 50e-6)
    assert waveform.tone_start(time, tone, 2e3) == pytest.approx(50e-6 - 3.99e-6, abs=0.05e-6)


def test_tone_start_needs_a_tone_and_a_quiet_start():
    time = np.arange(0, 200e-6, 10e-9)
    with pytest.raises(MeasureError, match="no tone"):
        waveform.tone_start(time, 1e-4 * np.sin(2 * np.pi * 4e3 * time), 4e3)
    with pytest.raises(MeasureError, match="first point"):
        waveform.tone_start(time, 0.75 * np.cos(2 * np.pi * 4e3 * time), 4e3)
    with pytest.raises(MeasureError):
        waveform.tone_start(time[:1], time[:1], 4e3)


@pytest.mark.parametrize("values", [[0.0, 0.003, -0.004, 0.001], [0.001, -0.004, 0.003, 0.0]])
def test_largest_step_either_order(values):
    assert waveform.largest_step(values) == pytest.approx(0.007)


@pytest.mark.parametrize("values", [[0.002], [0.001, float("nan"), 0.002]])
def test_largest_step_needs_two_finite_values(values):
    with pytest.raises(MeasureError):
        waveform.largest_step(values)
