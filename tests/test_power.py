import numpy as np
import pytest

from torrentmeas import power
from torrentmeas.waveform import MeasureError


def test_sine_power_in_resistance():
    time = np.linspace(0, 1e-3, 10001)
    voltage = 2.0 * np.sin(2e3 * np.pi * time)
    current = voltage / 8.0
    assert power.mean_power(time, voltage, current, 0, 1e-3) == pytest.approx(0.25, rel=1e-5)
    assert power.load_power(0.25, 8.0) == pytest.approx(0.25)


def test_direction_and_dc():
    time = np.linspace(0, 1e-6, 101)
    volts = np.full_like(time, 3.6)
    amps = np.full_like(time, -2e-3)
    assert power.mean_power(time, volts, amps, 0, 1e-6) == pytest.approx(-7.2e-3)
    assert power.mean_power(time, volts, -amps, 0, 1e-6) == pytest.approx(7.2e-3)


def test_square_current_window():
    time = np.linspace(0, 2e-6, 2001)
    current = np.where(time < 1e-6, 1.0, 3.0)
    volts = np.ones_like(time)
    assert power.mean_power(time, volts, current, 0.5e-6, 1.5e-6) == pytest.approx(2.0, rel=2e-3)
    assert power.mean_power(time, volts, current, 1.2e-6, 1.8e-6) == pytest.approx(3.0)


def test_mismatched_lengths_fail():
    with pytest.raises(MeasureError):
        power.mean_power([0, 1, 2], [1, 1], [1, 1, 1], 0, 2)


def test_empty_window_fails():
    with pytest.raises(MeasureError):
        power.mean_power([0, 1, 2], [1, 1, 1], [1, 1, 1], 1, 1)
