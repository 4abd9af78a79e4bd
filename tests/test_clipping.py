import numpy as np
import pytest

from test_bench import channel_raw, figures, supplies  # noqa: F401
from torrentmeas import bench, clipping, waveform
from torrentmeas.waveform import MeasureError

PERIOD = 2.5e-6
TONE = 4e3
LEVEL = 2.5
TOLERANCE = 0.075


def clipped_tone(tau=(2e-6, 2e-6), kick=0.5, periods=100, phase=0.0):
    """Per-period means of a 3 V tone clipped at 2.5 V; after each clipped stretch the output starts
    kick volts short of the tone and closes in with time constant tau (one for each stretch)."""
    starts = np.arange(periods) * PERIOD
    expected = 3.0 * np.sin(2 * np.pi * TONE * starts + phase)
    output = np.clip(expected, -LEVEL, LEVEL)
    clipped = np.abs(expected) > 0.75 * LEVEL
    exits = np.nonzero(clipped[:-1] & ~clipped[1:])[0] + 1
    for number, leave in enumerate(exits):
        stop = leave
        while stop < periods and not clipped[stop]:
            stop += 1
        elapsed = starts[leave:stop] - starts[leave]
        output[leave:stop] -= np.sign(expected[leave]) * kick * np.exp(-elapsed / tau[number % len(tau)])
    return starts, output, expected


def settle_time(tau, kick=0.5):
    """The first period start at which kick * exp(-t / tau) is within TOLERANCE."""
    return np.ceil(tau * np.log(kick / TOLERANCE) / PERIOD) * PERIOD


def test_recovery_of_a_known_decay():
    starts, output, expected = clipped_tone()
    worst, stretches = clipping.recovery(starts, output, expected, 0.75 * LEVEL, TOLERANCE)
    assert stretches == 2
    assert worst == pytest.approx(settle_time(2e-6), abs=1e-12)
    # twice the time constant takes about twice as long, which a factor of 2 in the code would not
    worst_slow, _ = clipping.recovery(*clipped_tone(tau=(4e-6,)), 0.75 * LEVEL, TOLERANCE)
    assert worst_slow == pytest.approx(settle_time(4e-6), abs=1e-12)
    assert worst_slow > 1.5 * worst


def test_clean_recovery_reads_zero():
    starts, output, expected = clipped_tone(kick=0.0)
    assert clipping.recovery(starts, output, expected, 0.75 * LEVEL, TOLERANCE) == (0.0, 2)


def test_worst_stretch_in_both_orders():
    fast, slow = 1e-6, 5e-6
    for order in ((fast, slow), (slow, fast)):
        worst, _ = clipping.recovery(*clipped_tone(tau=order), 0.75 * LEVEL, TOLERANCE)
        assert worst == pytest.approx(settle_time(slow), abs=1e-12)


def test_inverted_output_never_recovers():
    starts, output, expected = clipped_tone(kick=0.0)
    with pytest.raises(MeasureError):
        clipping.recovery(starts, -output, expected, 0.75 * LEVEL, TOLERANCE)


def test_output_stuck_at_the_rail_fails():
    # an integrator that latches up holds the output at its clipped level
    starts, output, expected = clipped_tone(kick=0.0)
    output[40:] = LEVEL
    with pytest.raises(MeasureError):
        clipping.recovery(starts, output, expected, 0.75 * LEVEL, TOLERANCE)


def test_record_cut_before_recovery_fails():
    starts, output, expected = clipped_tone(tau=(40e-6,), periods=60)
    with pytest.raises(MeasureError):
        clipping.recovery(starts, output, expected, 0.75 * LEVEL, TOLERANCE)


def test_garbled_inputs_fail():
    starts, output, expected = clipped_tone()
    with pytest.raises(MeasureError):
        clipping.recovery(starts, output[:-1], expected, 0.75 * LEVEL, TOLERANCE)
    output[10] = np.nan
    with pytest.raises(MeasureError):
        clipping.recovery(starts, output, expected, 0.75 * LEVEL, TOLERANCE)
    with pytest.raises(MeasureError):
        clipping.recovery(starts, expected, expected, 10.0, TOLERANCE)


def test_period_means_of_a_square():
    time = np.linspace(0, 10e-6, 10001)
    square = np.where((time % PERIOD) < 0.25 * PERIOD, 1.0, 0.0)
    means = waveform.period_means(time, square, np.arange(5) * PERIOD)
    assert means == pytest.approx(np.full(4, 0.25), abs=1e-3)
    with pytest.raises(MeasureError):
        waveform.period_means(time, square, np.array([0.0, 12e-6]))


def test_bench_refuses_a_record_that_never_clips(tmp_path, supplies, capsys):  # noqa: F811
    path = channel_raw(tmp_path / "channel.raw", periods=2)
    assert bench.main(["clipping", "--raw", str(path)]) == 1
    assert "never clips" in capsys.readouterr().err
