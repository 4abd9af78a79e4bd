import numpy as np
import pytest

from torrentmeas import agreement
from torrentmeas.waveform import MeasureError


def test_error_is_relative_to_the_transistors_in_both_orders():
    assert agreement.error_pct(1.03, 1.0) == pytest.approx(3.0)
    assert agreement.error_pct(0.97, 1.0) == pytest.approx(3.0)
    assert agreement.error_pct(1.0, 1.03) == pytest.approx(100 * 0.03 / 1.03)
    with pytest.raises(MeasureError):
        agreement.error_pct(1.0, 0.0)


def test_deck_parameters_read_spice_numbers():
    values = agreement.deck_parameters(".param amp=0.5096 tone=4k vcm_in=0.9 t_en=2u t_tone=36u\n")
    assert values["tone"] == 4e3 and values["t_tone"] == pytest.approx(36e-6) and values["amp"] == 0.5096
    with pytest.raises(MeasureError):
        agreement.deck_parameters(".param amp=0.5 tone=4k\n")
    with pytest.raises(MeasureError):
        agreement.spice_number("four")


def test_model_amplitude_from_its_window_means():
    window = 125e-9
    time = np.arange(0, 200e-6, window) + window / 2
    difference = 1.0 * np.sin(2 * np.pi * 4e3 * time) + 0.9 * np.sign(np.sin(2 * np.pi * 800e3 * time + 0.2))
    figures = {"waveform": (time, np.zeros_like(time), difference)}
    assert agreement.model_amplitude(figures, 61e-6, 4e3) == pytest.approx(1.0, rel=2e-3)
    figures = {"waveform": (time[:600], np.zeros(600), difference[:600])}
    with pytest.raises(MeasureError):
        agreement.model_amplitude(figures, 61e-6, 4e3)


def test_transistor_amplitude_over_half_a_tone_period(tmp_path):
    from test_bench import VBAT, channel_raw

    path = tmp_path / "channel.raw"
    channel_raw(path, depth=0.3)
    amplitude, start, handover = agreement.transistor_amplitude(path, 1.8, VBAT, 4e3)
    # BD outputs of depth 0.3 differ on average by 0.3 VBAT sin, 1.08 V at its peak
    assert amplitude == pytest.approx(0.3 * VBAT, rel=1e-2)
    assert start == pytest.approx(25e-6, abs=1e-8)
    channel_raw(path, depth=0.15)
    assert agreement.transistor_amplitude(path, 1.8, VBAT, 4e3)[0] == pytest.approx(0.15 * VBAT, rel=1e-2)
