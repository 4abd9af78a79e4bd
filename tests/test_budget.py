import math

import pytest

from torrentmeas import budget, model
from torrentmeas.budget import BudgetError


def test_power_sum_of_shares():
    # -76 and -80 dB add to -74.5 dB; adding amplitudes would give -72.3 and a factor of 2 in power -73
    assert budget.power_sum_db([-76.0, -80.0]) == pytest.approx(-74.54, abs=0.01)
    assert budget.power_sum_db([-70.0, -70.0]) == pytest.approx(-66.99, abs=0.01)


def test_worst_in_both_orders():
    assert budget.worst_of([70.0, 66.0], lower_is_worse=True) == 66.0
    assert budget.worst_of([66.0, 70.0], lower_is_worse=True) == 66.0
    assert budget.worst_of([0.7, 0.9], lower_is_worse=False) == 0.9
    assert budget.worst_of([0.9, 0.7], lower_is_worse=False) == 0.9
    with pytest.raises(BudgetError):
        budget.worst_of([], lower_is_worse=True)


def test_one_group_from_the_circuits():
    ideal = model.ideal_params(3.6)
    circuit = model.ideal_params(3.6)
    circuit["bridge"]["ron_p_ohm"], circuit["ota"]["a0"] = 1.5, 3000.0
    mixed = budget.with_group(ideal, circuit, "hbridge (on-resistance)")
    assert mixed["bridge"]["ron_p_ohm"] == 1.5
    assert mixed["ota"]["a0"] == ideal["ota"]["a0"]
    assert ideal["bridge"]["ron_p_ohm"] == 0.0


def test_offset_of_the_ota_takes_the_noise_gain():
    samples = []
    for offset in (1e-3, -1e-3, 2e-3, -2e-3):
        params = model.ideal_params(3.6)
        params["ota"]["vos_v"] = offset
        samples.append(params)
    shares = budget.offset_shares(samples)
    sigma = math.sqrt((2 * 1e-6 + 2 * 4e-6) / 3)
    assert shares["ota (input offset times 3)"] == pytest.approx(3e3 * 3 * sigma, rel=1e-3)
    assert shares["loopnet (resistor imbalance)"] == pytest.approx(0.0, abs=1e-9)


def test_a_folder_without_runs_fails(tmp_path):
    with pytest.raises(BudgetError):
        budget.read_runs(tmp_path)
