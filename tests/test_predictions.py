import math

import pytest

from docladder import predictions
from docladder.errors import DesignError

GROUPS = ("input", "degen", "tail", "source", "cascode")


def figures():
    simulated = {"gm_us": 1.42, "idd_ua": 2.48, "a_dc": 2340.0, "phase_deg_7k": -0.025, "vn_in_uvrms": 31.1}
    groups = {frequency: {group: 1e-14 * (index + 1) for index, group in enumerate(GROUPS)}
              for frequency in predictions.NOISE_HZ}
    return dict(simulated), simulated, {f: dict(g) for f, g in groups.items()}, groups


def test_agreement_gives_no_miss():
    predicted, simulated, groups_predicted, groups_simulated = figures()
    assert predictions.misses(predicted, simulated, groups_predicted, groups_simulated) == []


@pytest.mark.parametrize("name", ["gm_us", "idd_ua", "a_dc"])
@pytest.mark.parametrize("sign", [1, -1])
def test_a_relative_figure_just_past_its_tolerance_misses(name, sign):
    predicted, simulated, groups_predicted, groups_simulated = figures()
    tolerance = predictions.TOLERANCES[name]
    predicted[name] = simulated[name] * (1 + sign * (tolerance + 0.002))
    assert len(predictions.misses(predicted, simulated, groups_predicted, groups_simulated)) == 1
    predicted[name] = simulated[name] * (1 + sign * (tolerance - 0.002))
    assert predictions.misses(predicted, simulated, groups_predicted, groups_simulated) == []


@pytest.mark.parametrize("sign", [1, -1])
def test_phase_just_past_its_absolute_tolerance_misses(sign):
    predicted, simulated, groups_predicted, groups_simulated = figures()
    predicted["phase_deg_7k"] = simulated["phase_deg_7k"] + sign * 0.0151
    assert len(predictions.misses(predicted, simulated, groups_predicted, groups_simulated)) == 1
    predicted["phase_deg_7k"] = simulated["phase_deg_7k"] + sign * 0.0149
    assert predictions.misses(predicted, simulated, groups_predicted, groups_simulated) == []


@pytest.mark.parametrize("group", ["input", "degen", "tail", "source"])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_factor_of_two_in_any_group_is_caught_at_both_frequencies(group, factor):
    predicted, simulated, groups_predicted, groups_simulated = figures()
    for frequency in predictions.NOISE_HZ:
        groups_predicted[frequency][group] *= factor
    lines = predictions.misses(predicted, simulated, groups_predicted, groups_simulated)
    assert sum(line.startswith(f"{group} noise") for line in lines) == 2


@pytest.mark.parametrize("ratio", [1.251, 0.749])
def test_group_power_just_past_25_percent_misses(ratio):
    predicted, simulated, groups_predicted, groups_simulated = figures()
    groups_predicted[100.0]["tail"] *= ratio
    assert len(predictions.misses(predicted, simulated, groups_predicted, groups_simulated)) == 1


@pytest.mark.parametrize("sign", [1, -1])
def test_total_noise_just_past_15_percent_in_rms_misses(sign):
    predicted, simulated, groups_predicted, groups_simulated = figures()
    predicted["vn_in_uvrms"] = simulated["vn_in_uvrms"] * (1 + sign * 0.152)
    assert len(predictions.misses(predicted, simulated, groups_predicted, groups_simulated)) == 1


def test_a_missing_or_nan_figure_fails():
    predicted, simulated, groups_predicted, groups_simulated = figures()
    del simulated["a_dc"]
    with pytest.raises(DesignError, match="no a_dc"):
        predictions.misses(predicted, simulated, groups_predicted, groups_simulated)
    predicted, simulated, groups_predicted, groups_simulated = figures()
    predicted["gm_us"] = math.nan
    with pytest.raises(DesignError, match="not finite"):
        predictions.misses(predicted, simulated, groups_predicted, groups_simulated)
