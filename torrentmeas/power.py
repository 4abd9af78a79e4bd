"""Mean power from supply voltage and current waveforms."""

import numpy as np

from .waveform import MeasureError, check, window


def mean_power(time, voltage, current, start, stop):
    """Mean of v * i over start to stop, in watts, with the current flowing into the circuit."""
    time, voltage, current = check(time, voltage, current)
    if stop <= start:
        raise MeasureError("the power window must have a positive length")
    cut_time, product = window(time, voltage * current, start, stop)
    return float(np.trapezoid(product, cut_time) / (stop - start))


def load_power(amplitude, resistance):
    """Power of a sine of this peak amplitude (current) in a resistance."""
    if resistance <= 0:
        raise MeasureError("resistance must be positive")
    return 0.5 * amplitude ** 2 * resistance
