"""Synthetic waveforms with known answers for the measurement tests."""

import numpy as np

CARRIER = 400e3
TRI_LOW, TRI_HIGH = 0.55, 1.25


def triangle(time):
    phase = (time * CARRIER) % 1.0
    rise = phase < 0.5
    span = TRI_HIGH - TRI_LOW
    return np.where(rise, TRI_LOW + 2 * span * phase, TRI_HIGH - 2 * span * (phase - 0.5))


def triangle_slope():
    return 2 * (TRI_HIGH - TRI_LOW) * CARRIER


def bd_channel(ratio, tone=4e3, depth=0.3, step=1e-9, periods=1):
    """Naturally sampled BD outputs of a tone, and integrator outputs whose slope is ratio times the
    triangle's whenever the two outputs differ (each integrator output moves at half the differential rate)."""
    time = np.arange(0, periods / tone, step)
    tri = triangle(time)
    span = TRI_HIGH - TRI_LOW
    level_p = TRI_LOW + span * (0.5 + 0.5 * depth * np.sin(2 * np.pi * tone * time))
    level_n = TRI_LOW + span * (0.5 - 0.5 * depth * np.sin(2 * np.pi * tone * time))
    outp = (level_p > tri).astype(float)
    outn = (level_n > tri).astype(float)
    rate = ratio * triangle_slope()
    vop = 0.9 + np.concatenate([[0], np.cumsum(-rate * (outp - outn)[:-1] * step)])
    von = 0.9 + np.concatenate([[0], np.cumsum(rate * (outp - outn)[:-1] * step)])
    clock = ((time * CARRIER) % 1.0 < 0.5).astype(float)
    return {"time": time, "tri": tri, "outp": outp, "outn": outn, "vop": vop, "von": von, "tri_clk": clock}
