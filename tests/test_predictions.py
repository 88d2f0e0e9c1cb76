import math

import pytest

from docladder import predictions
from docladder.cells import gm_unit
from docladder.errors import DesignError

GROUPS = ("input", "degen", "tail", "source", "cascode")

# unequal figures inside tolerance either way round
#   gm_us        1.46 / 1.40 = +4.3 %, 1.40 / 1.46 = -4.1 %    (5 %)
#   idd_ua       2.48 / 2.40 = +3.3 %, 2.40 / 2.48 = -3.2 %    (5 %)
#   a_dc         2340 / 2100 = +11.4 %, 2100 / 2340 = -10.3 %  (15 %)
#   phase_deg_7k -0.020 and -0.030 lie 0.010 apart             (0.015)
#   vn_in_uvrms  32.0 / 29.0 = +10.3 %, 29.0 / 32.0 = -9.4 %   (15 %)
#   group power  1.2 = +20 %, 1 / 1.2 = -16.7 %                (25 %)
LOW = {"gm_us": 1.40, "idd_ua": 2.40, "a_dc": 2100.0, "phase_deg_7k": -0.030, "vn_in_uvrms": 29.0}
HIGH = {"gm_us": 1.46, "idd_ua": 2.48, "a_dc": 2340.0, "phase_deg_7k": -0.020, "vn_in_uvrms": 32.0}
GROUP_RATIO = 1.2


def base_groups():
    return {frequency: {group: 1e-14 * (index + 1) for index, group in enumerate(GROUPS)}
            for frequency in predictions.NOISE_HZ}


def figures(order):
    """Predicted and simulated figures and group powers, the prediction above or below ngspice."""
    high_groups = {frequency: {group: GROUP_RATIO * value for group, value in groups.items()}
                   for frequency, groups in base_groups().items()}
    if order == "above":
        return dict(HIGH), dict(LOW), high_groups, base_groups()
    return dict(LOW), dict(HIGH), base_groups(), high_groups


@pytest.fixture(params=["above", "below"])
def order(request):
    return request.param


def test_the_figures_differ_inside_their_tolerances(order):
    predicted, simulated, groups_predicted, groups_simulated = figures(order)
    for name in predictions.TOLERANCES:
        assert predicted[name] != simulated[name]
    assert predicted["vn_in_uvrms"] != simulated["vn_in_uvrms"]
    assert groups_predicted[100.0]["tail"] != groups_simulated[100.0]["tail"]


def test_agreement_inside_tolerance_gives_no_miss(order):
    predicted, simulated, groups_predicted, groups_simulated = figures(order)
    assert predictions.misses(predicted, simulated, groups_predicted, groups_simulated) == []


@pytest.mark.parametrize("name", ["gm_us", "idd_ua", "a_dc"])
@pytest.mark.parametrize("sign", [1, -1])
def test_a_relative_figure_just_past_its_tolerance_misses(order, name, sign):
    predicted, simulated, groups_predicted, groups_simulated = figures(order)
    tolerance = predictions.TOLERANCES[name]
    predicted[name] = simulated[name] * (1 + sign * (tolerance + 0.002))
    lines = predictions.misses(predicted, simulated, groups_predicted, groups_simulated)
    assert len(lines) == 1 and lines[0].startswith(f"{name}: ")
    predicted[name] = simulated[name] * (1 + sign * (tolerance - 0.002))
    assert predictions.misses(predicted, simulated, groups_predicted, groups_simulated) == []


@pytest.mark.parametrize("sign", [1, -1])
def test_phase_just_past_its_absolute_tolerance_misses(order, sign):
    predicted, simulated, groups_predicted, groups_simulated = figures(order)
    predicted["phase_deg_7k"] = simulated["phase_deg_7k"] + sign * 0.0151
    assert len(predictions.misses(predicted, simulated, groups_predicted, groups_simulated)) == 1
    predicted["phase_deg_7k"] = simulated["phase_deg_7k"] + sign * 0.0149
    assert predictions.misses(predicted, simulated, groups_predicted, groups_simulated) == []


@pytest.mark.parametrize("group", ["input", "degen", "tail", "source"])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_factor_of_two_in_any_group_is_caught_at_both_frequencies(order, group, factor):
    predicted, simulated, groups_predicted, groups_simulated = figures(order)
    for frequency in predictions.NOISE_HZ:
        groups_predicted[frequency][group] = groups_simulated[frequency][group] * factor
    lines = predictions.misses(predicted, simulated, groups_predicted, groups_simulated)
    assert sum(line.startswith(f"{group} noise") for line in lines) == 2
    assert len(lines) == 2


@pytest.mark.parametrize("ratio", [1.251, 0.749])
def test_group_power_just_past_25_percent_misses(order, ratio):
    predicted, simulated, groups_predicted, groups_simulated = figures(order)
    groups_predicted[100.0]["tail"] = groups_simulated[100.0]["tail"] * ratio
    assert len(predictions.misses(predicted, simulated, groups_predicted, groups_simulated)) == 1


def test_the_cascode_group_is_not_compared(order):
    predicted, simulated, groups_predicted, groups_simulated = figures(order)
    for frequency in predictions.NOISE_HZ:
        groups_predicted[frequency]["cascode"] = groups_simulated[frequency]["cascode"] * 10
    assert predictions.misses(predicted, simulated, groups_predicted, groups_simulated) == []


@pytest.mark.parametrize("sign", [1, -1])
def test_total_noise_just_past_15_percent_in_rms_misses(order, sign):
    predicted, simulated, groups_predicted, groups_simulated = figures(order)
    predicted["vn_in_uvrms"] = simulated["vn_in_uvrms"] * (1 + sign * 0.152)
    assert len(predictions.misses(predicted, simulated, groups_predicted, groups_simulated)) == 1
    predicted["vn_in_uvrms"] = simulated["vn_in_uvrms"] * (1 + sign * 0.148)
    assert predictions.misses(predicted, simulated, groups_predicted, groups_simulated) == []


# one miss of each kind, written out by hand
@pytest.mark.parametrize("name, predicted_value, simulated_value, line", [
    # 1.5 / 1.4 = +7.1 %, past 5 %
    ("gm_us", 1.5, 1.4, "gm_us: predicted 1.5 against ngspice 1.4, beyond 5 %"),
    # 2.2 / 2.4 = -8.3 %, past 5 %
    ("idd_ua", 2.2, 2.4, "idd_ua: predicted 2.2 against ngspice 2.4, beyond 5 %"),
    # 2500 / 2100 = +19 %, past 15 %
    ("a_dc", 2500.0, 2100.0, "a_dc: predicted 2500 against ngspice 2100, beyond 15 %"),
    # 0.02 degrees apart, past 0.015
    ("phase_deg_7k", -0.01, -0.03, "phase_deg_7k: predicted -0.01 against ngspice -0.03, beyond 0.015"),
    # 36 / 31 = +16.1 %, past 15 %
    ("vn_in_uvrms", 36.0, 31.0, "vn_in_uvrms: predicted 36 against ngspice 31, beyond 15 % in rms"),
    # 25 / 31 = -19.4 %, past 15 %
    ("vn_in_uvrms", 25.0, 31.0, "vn_in_uvrms: predicted 25 against ngspice 31, beyond 15 % in rms"),
])
def test_the_text_of_a_figure_miss(name, predicted_value, simulated_value, line):
    predicted, simulated, groups_predicted, groups_simulated = figures("above")
    predicted[name], simulated[name] = predicted_value, simulated_value
    assert predictions.misses(predicted, simulated, groups_predicted, groups_simulated) == [line]


@pytest.mark.parametrize("frequency, guess, line", [
    # 3.9e-14 / 3e-14 = +30 % in power, past 25 %
    (100.0, 3.9e-14, "tail noise at 100 Hz: predicted 3.9e-14 against ngspice 3e-14 V2/Hz, beyond 25 % in power"),
    # 2.1e-14 / 3e-14 = -30 % in power, past 25 %
    (5000.0, 2.1e-14, "tail noise at 5000 Hz: predicted 2.1e-14 against ngspice 3e-14 V2/Hz, beyond 25 % in power"),
])
def test_the_text_of_a_group_miss(frequency, guess, line):
    predicted, simulated, _, _ = figures("above")
    groups_predicted, groups_simulated = base_groups(), base_groups()
    groups_predicted[frequency]["tail"] = guess
    assert predictions.misses(predicted, simulated, groups_predicted, groups_simulated) == [line]


def test_a_missing_or_nan_figure_fails():
    predicted, simulated, groups_predicted, groups_simulated = figures("above")
    del simulated["a_dc"]
    with pytest.raises(DesignError, match="no a_dc"):
        predictions.misses(predicted, simulated, groups_predicted, groups_simulated)
    predicted, simulated, groups_predicted, groups_simulated = figures("below")
    predicted["gm_us"] = math.nan
    with pytest.raises(DesignError, match="not finite"):
        predictions.misses(predicted, simulated, groups_predicted, groups_simulated)


# ngspice's per-device noise gathered by group, with the noise run replaced by the test

HAND_START = "design/gm_unit/hand_start.toml"


def noise_run(monkeypatch, rows, gm=2e-6):
    def simulate(corner, sizes_file, netlist, folder, frequencies=(1000.0,), parts=(".id",), vtune=None):
        assert (corner, frequencies, parts) == ("tt", predictions.NOISE_HZ, ("",))
        return {"gm_sim": gm}, rows, 27.0

    monkeypatch.setattr(predictions.handcalc, "simulate", simulate)


def test_every_device_of_the_cell_counts_in_its_group(monkeypatch, root):
    sizes = gm_unit.read_sizes(root / HAND_START)
    names = [device.name for device in gm_unit.instances(sizes)]
    # device k carries k + 1 nV/rtHz of output noise at 100 Hz and twice that at 5 kHz
    rows = [[1e-9 * (index + 1) for index in range(len(names))], [2e-9 * (index + 1) for index in range(len(names))]]
    noise_run(monkeypatch, rows)
    groups = predictions.simulated_groups(sizes, root / "cells/gm_unit.spice", "unused")

    def expected(members, scale):
        return sum((scale * 1e-9 * (names.index(name) + 1)) ** 2 for name in members) / 2e-6**2

    degen = [name for name in names if name.startswith("MD")]
    assert len(degen) == 8
    for frequency, scale in zip(predictions.NOISE_HZ, (1, 2)):
        assert groups[frequency]["degen"] == pytest.approx(expected(degen, scale))
        assert groups[frequency]["tail"] == pytest.approx(expected(["MTPA", "MTPB", "MTNA", "MTNB"], scale))
        assert groups[frequency]["input"] == pytest.approx(expected(["MIP", "MIN"], scale))
        assert sum(groups[frequency].values()) == pytest.approx(expected(names, scale))


def test_a_noise_run_that_does_not_match_the_cell_fails(monkeypatch, root):
    sizes = gm_unit.read_sizes(root / HAND_START)
    count = len(gm_unit.instances(sizes))
    noise_run(monkeypatch, [[1e-9] * (count - 1), [1e-9] * (count - 1)])
    with pytest.raises(DesignError, match=f"{count - 1} device noise values where gm_unit has {count} devices"):
        predictions.simulated_groups(sizes, root / "cells/gm_unit.spice", "unused")


def test_a_missing_table_fails_before_any_run(tmp_path, root, monkeypatch):
    monkeypatch.chdir(root)
    with pytest.raises(DesignError, match="no such gm/id table; run docladder gmid sweep"):
        predictions.check(sizes_file=HAND_START, tables_folder=tmp_path / "absent", folder=tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


def test_a_netlist_of_another_cell_fails_before_any_run(tmp_path, root, monkeypatch):
    monkeypatch.chdir(root)
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other A B\n.ends other\n")
    with pytest.raises(DesignError, match="no .subckt gm_unit"):
        predictions.check(sizes_file=HAND_START, netlist=netlist, folder=tmp_path / "runs")
    assert not (tmp_path / "runs").exists()
