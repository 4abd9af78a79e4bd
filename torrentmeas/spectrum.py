"""Harmonic analysis over whole periods of a tone."""

import numpy as np

from .waveform import MeasureError, window


def harmonics(time, signal, frequency, start, periods, highest=20e3):
    """Peak amplitudes of the harmonics 1, 2, ... up to highest, by exact Fourier integrals of the
    linearly interpolated waveform over a whole number of periods from start."""
    if periods < 1 or int(periods) != periods:
        raise MeasureError("harmonics need a whole number of periods")
    if frequency <= 0:
        raise MeasureError("the tone frequency must be positive")
    stop = start + periods / frequency
    cut_time, cut = window(time, signal, start, stop)
    count = int(np.floor(highest / frequency + 1e-9))
    if count < 1:
        raise MeasureError("no harmonic lies below the highest frequency")
    span = stop - start
    amplitudes = []
    for order in range(1, count + 1):
        omega = 2 * np.pi * order * frequency
        amplitudes.append(abs(_fourier(cut_time - start, cut, omega)) * 2 / span)
    return np.array(amplitudes)


def _fourier(time, signal, omega):
    """Integral of signal * exp(-j omega t), exact for a piecewise-linear signal."""
    step = np.diff(time)
    slope = np.diff(signal) / step
    start, end = time[:-1], time[1:]
    # integral of (a + b (t - t0)) exp(-j w t) over each segment
    phase_start, phase_end = np.exp(-1j * omega * start), np.exp(-1j * omega * end)
    first = (signal[:-1] * phase_start - signal[1:] * phase_end) / (1j * omega)
    second = slope * (phase_end - phase_start) / (omega ** 2)
    return np.sum(first + second)


def thd(amplitudes):
    """Root sum of squares of harmonics 2 and up over the fundamental, as a ratio."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.size < 2:
        raise MeasureError("THD needs the fundamental and at least one harmonic")
    if amplitudes[0] <= 0:
        raise MeasureError("THD needs a fundamental")
    return float(np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])


def thd_db(amplitudes):
    return 20 * np.log10(thd(amplitudes))


def thd_plus_noise(time, signal, frequency, start, periods, low=20.0, high=20e3):
    """Everything but the fundamental from low to high, over the fundamental, as a ratio, by an FFT
    of uniformly spaced samples over whole periods from start."""
    if periods < 1 or int(periods) != periods:
        raise MeasureError("THD+N needs a whole number of periods")
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    stop = start + periods / frequency
    inside = (time >= start - 1e-12) & (time < stop - 1e-12)
    samples = signal[inside]
    if samples.size < 4 or time[-1] < stop - 2 * np.median(np.diff(time)):
        raise MeasureError("the record does not hold the whole periods")
    spacing = np.diff(time[inside])
    if not np.allclose(spacing, spacing[0], rtol=1e-6, atol=1e-15):
        raise MeasureError("THD+N needs uniformly spaced samples")
    if abs(samples.size * spacing[0] - periods / frequency) > 0.5 * spacing[0]:
        raise MeasureError("the samples do not span whole periods")
    bins = np.fft.rfft(samples - samples.mean())
    resolution = frequency / periods
    index = np.arange(bins.size)
    fundamental = int(periods)
    band = (index * resolution >= low) & (index * resolution <= high) & (index != fundamental)
    if abs(bins[fundamental]) == 0:
        raise MeasureError("THD+N needs a fundamental")
    return float(np.sqrt(np.sum(np.abs(bins[band]) ** 2)) / abs(bins[fundamental]))


def sine_fit(times, values, frequency):
    """Amplitude of the sine at frequency that, with a constant, fits the samples by least squares.
    Fed with the means of whole carrier periods, it sees no switching, so half a tone period will do."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if frequency <= 0:
        raise MeasureError("the fit needs a positive frequency")
    if times.size != values.size or times.size < 8:
        raise MeasureError("the fit needs at least eight samples, one value each")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasureError("the fit's samples are not finite")
    if (times[-1] - times[0]) * frequency < 0.45:
        raise MeasureError("the fit needs about half a period of samples")
    phase = 2 * np.pi * frequency * (times - times[0])
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    (sine, cosine, _), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(np.hypot(sine, cosine))
