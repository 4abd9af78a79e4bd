import numpy as np
import pytest

from torrentmeas import spectrum, waveform
from torrentmeas.waveform import MeasureError


def uneven_time(stop, count=20000, seed=3):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    return np.concatenate([[0], np.cumsum(steps)]) * stop / steps.sum() * 1.02


def test_sine_amplitude_on_uneven_steps():
    tone = 1e3
    time = uneven_time(2e-3)
    signal = 0.3 + 1.25 * np.sin(2 * np.pi * tone * time + 0.4)
    amplitudes = spectrum.harmonics(time, signal, tone, 0.2e-3, 1)
    assert amplitudes[0] == pytest.approx(1.25, rel=1e-4)
    assert np.all(amplitudes[1:] < 1e-4)


def test_known_third_harmonic():
    tone = 1e3
    time = uneven_time(3e-3)
    signal = np.sin(2 * np.pi * tone * time) - 0.01 * np.cos(2 * np.pi * 3 * tone * time)
    amplitudes = spectrum.harmonics(time, signal, tone, 0.5e-3, 2)
    assert amplitudes[2] == pytest.approx(0.01, rel=1e-3)
    assert spectrum.thd(amplitudes) == pytest.approx(0.01, rel=1e-3)
    assert spectrum.thd_db(amplitudes) == pytest.approx(-40, abs=0.01)


def test_square_wave_harmonics():
    tone = 1e3
    time = np.linspace(0, 1e-3, 400001)
    signal = np.where((time * tone) % 1 < 0.5, 1.0, -1.0)
    amplitudes = spectrum.harmonics(time, signal, tone, 0.0, 1)
    assert amplitudes[0] == pytest.approx(4 / np.pi, rel=1e-3)
    assert amplitudes[1] < 1e-3
    assert amplitudes[2] == pytest.approx(4 / (3 * np.pi), rel=1e-3)
    odd = np.arange(3, 21, 2)
    assert spectrum.thd(amplitudes) == pytest.approx(np.sqrt(np.sum(1 / odd ** 2)), rel=2e-3)


def test_harmonics_stop_at_20_khz():
    time = np.linspace(0, 1e-3, 1001)
    assert spectrum.harmonics(time, np.sin(2e3 * np.pi * time), 1e3, 0, 1).size == 20
    assert spectrum.harmonics(time, np.sin(2e3 * np.pi * time), 4e3, 0, 1).size == 5


def test_window_outside_run_fails():
    time = np.linspace(0, 1e-3, 1001)
    with pytest.raises(MeasureError, match="outside"):
        spectrum.harmonics(time, np.sin(2e3 * np.pi * time), 1e3, 0.5e-3, 1)


def test_fractional_periods_refused():
    time = np.linspace(0, 1e-3, 1001)
    with pytest.raises(MeasureError, match="whole"):
        spectrum.harmonics(time, np.sin(2e3 * np.pi * time), 1e3, 0, 0.5)


def test_thd_needs_a_fundamental():
    with pytest.raises(MeasureError):
        spectrum.thd([0.0, 0.1])


def test_thd_plus_noise_counts_harmonics_and_in_band_noise_only():
    step = 125e-9
    time = np.arange(0, 2e-3, step)
    sine = np.sin(2 * np.pi * 1e3 * time)
    third = 0.01 * np.sin(2 * np.pi * 3e3 * time)
    tone_above = 0.5 * np.sin(2 * np.pi * 40e3 * time)
    assert spectrum.thd_plus_noise(time, sine + third + tone_above, 1e3, 0.0, 2) == pytest.approx(0.01, rel=1e-6)
    # a second in-band tone adds in power, 0.01 and 0.02 give 0.02236, not 0.03
    ten_k = 0.02 * np.sin(2 * np.pi * 10e3 * time)
    assert spectrum.thd_plus_noise(time, 2 * (sine + third + ten_k), 1e3, 0.0, 2) == pytest.approx(np.hypot(0.01, 0.02), rel=1e-6)


def test_thd_plus_noise_refuses_short_or_uneven_records():
    time = np.arange(0, 1.5e-3, 125e-9)
    signal = np.sin(2 * np.pi * 1e3 * time)
    with pytest.raises(MeasureError):
        spectrum.thd_plus_noise(time, signal, 1e3, 0.0, 2)
    uneven = np.concatenate([time[:100], time[100:] + 10e-9])
    with pytest.raises(MeasureError):
        spectrum.thd_plus_noise(uneven, signal, 1e3, 0.0, 1)


def test_sine_fit_on_carrier_period_means():
    period = 2.5e-6
    time = np.arange(0, 200e-6, 2e-9)
    tone = 1.2 * np.sin(2 * np.pi * 4e3 * time + 0.3) + 0.05
    carrier = 0.8 * np.sign(np.sin(2 * np.pi * 800e3 * time))
    bounds = np.arange(50e-6, 175e-6 + period / 2, period)
    means = waveform.period_means(time, tone + carrier, bounds)
    centres = 0.5 * (bounds[:-1] + bounds[1:])
    assert spectrum.sine_fit(centres, means, 4e3) == pytest.approx(1.2, rel=1e-3)
    # half the amplitude reads half, so a fit that took the peak to peak would be caught
    assert spectrum.sine_fit(centres, 0.5 * means, 4e3) == pytest.approx(0.6, rel=1e-3)


def test_sine_fit_refuses_short_or_garbled_samples():
    times = np.arange(0, 50e-6, 2.5e-6)
    values = np.sin(2 * np.pi * 4e3 * times)
    with pytest.raises(MeasureError):
        spectrum.sine_fit(times, values, 4e3)
    times = np.arange(0, 150e-6, 2.5e-6)
    values = np.sin(2 * np.pi * 4e3 * times)
    with pytest.raises(MeasureError):
        spectrum.sine_fit(times, values[:-1], 4e3)
    values[3] = np.nan
    with pytest.raises(MeasureError):
        spectrum.sine_fit(times, values, 4e3)
