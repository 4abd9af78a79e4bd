import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from torrentmeas import model
from torrentmeas.model import ModelError

CASES = Path(__file__).parent / "cases" / "model"


def typical():
    return json.loads((CASES / "typical.json").read_text())


def test_output_read_with_window_centres():
    time, current, vdiff, handover = model.read_output(CASES / "output_good.txt")
    assert time == pytest.approx([62.5e-9, 187.5e-9, 312.5e-9])
    assert current == pytest.approx([1e-3, 1.5e-3, 2e-3])
    assert vdiff == pytest.approx([0.02, 0.025, 0.03])
    assert handover == pytest.approx(35e-6)


@pytest.mark.parametrize("name, message", [
    ("output_truncated.txt", "truncated"),
    ("output_garbled.txt", "garbled"),
    ("output_empty.txt", "header"),
    ("output_short.txt", "announced"),
    ("output_missing.txt", "no model output"),
])
def test_bad_output_raises(name, message):
    with pytest.raises(ModelError, match=message):
        model.read_output(CASES / name)


def test_typical_parameters_pass():
    lines = model.validate(typical())
    assert ("loop.rfb_n", 499.96e3) in lines
    assert sum(1 for name, _ in lines if name == "tri.shape_v") == 50


@pytest.mark.parametrize("path", [("loop", "rfb_n"), ("cmp", "n", "delay_fall_s"), ("vbat",),
                                  ("bridge", "currents_a"), ("tri",)])
def test_missing_parameter_raises(path):
    params = typical()
    entry = params
    for key in path[:-1]:
        entry = entry[key]
    del entry[path[-1]]
    with pytest.raises(ModelError, match="missing"):
        model.validate(params)


def test_non_finite_and_short_parameters_raise():
    params = typical()
    params["ota"]["gbw_hz"] = math.nan
    with pytest.raises(ModelError, match="finite"):
        model.validate(params)
    params = typical()
    params["tri"]["shape_v"] = params["tri"]["shape_v"][:49]
    with pytest.raises(ModelError, match="50"):
        model.validate(params)
    params = typical()
    params["bridge"]["delay_rise_s"] = params["bridge"]["delay_rise_s"][:-1]
    with pytest.raises(ModelError, match="values"):
        model.validate(params)


def test_thd_amplitude_for_16_mw():
    # 31.6 mA peak in 32 ohm, |32 + j 0.628| ohm, gain 500k / 251k
    expected = math.sqrt(2 * 16e-3 / 32) * abs(complex(32, 2 * math.pi * 1e3 * 100e-6)) / (500 / 251)
    assert model.thd_amplitude(model.ideal_params(3.6)) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(0.50809, rel=1e-4)


def test_nominal_gain_averages_both_sides():
    params = typical()
    low = copy.deepcopy(params)
    low["loop"]["rfb_p"] = 400e3
    assert model.nominal_gain(low) < model.nominal_gain(params)
    assert model.nominal_gain(params) == pytest.approx(1.992, rel=1e-3)


def test_missing_binary_raises(tmp_path):
    with pytest.raises(ModelError, match="not built"):
        model.run(model.ideal_params(3.6), "thd", tmp_path, binary=tmp_path / "absent")


def test_unknown_case_raises(tmp_path):
    with pytest.raises(ModelError, match="unknown"):
        model.run(model.ideal_params(3.6), "noise", tmp_path)


# known answers of the built model; CI builds it before the tests, so these fail when it is missing

def test_ideal_gain_is_the_resistor_ratio(tmp_path):
    amplitude = 0.3
    figures = model.run(model.ideal_params(3.6), "tone", tmp_path, frequency=1e3, amplitude=amplitude)
    expected = amplitude * 500e3 / 251e3
    assert figures["amp_diff_v"] == pytest.approx(expected, rel=0.005)
    # en at 2 us, go at the second rising clock edge after it (3.75 us), the 15-clock count done at
    # 22.5 us, and sel at the next rising edge
    assert figures["handover_us"] == pytest.approx(23.75)


def test_ideal_thd_case_puts_16_mw_in_the_load(tmp_path):
    figures = model.run(model.ideal_params(3.6), "thd", tmp_path)
    assert figures["pload_mw"] == pytest.approx(16.0, rel=0.01)
    assert figures["thd_db"] < -90
    assert figures["current_harmonics"].size == 20
