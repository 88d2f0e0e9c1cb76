import math
import re

import pytest

from docladder import handcalc
from docladder.errors import DesignError
from docladder.figures import read_figures
from docladder.handcalc import GM_TOLERANCE, NOISE_TOLERANCE, compare, gm_hand, thermal_hand


def operating_point(cases):
    names = [f"{name.lower()}_{quantity}" for name in ("MIP", "MDP", "MTP", "MPP", "MCP")
             for quantity in handcalc.QUANTITIES] + ["gm_sim"]
    return read_figures((cases / "gm_unit_op_tt.txt").read_text(), names)


def test_gm_of_a_plain_degenerated_pair():
    # gm 20 uS, no body effect, 1 uS to the virtual ground: Gm = 0.5 * 20 * 1 / 21 uS
    op = {"mip_gm": 20e-6, "mip_gmbs": 0.0, "mip_gds": 0.0, "mdp_gds": 1e-6, "mtp_gds": 0.0}
    assert gm_hand(op) == pytest.approx(0.5 * 20e-6 / 21)


def test_hand_gm_matches_printed_ngspice_gm_at_tt(cases):
    op = operating_point(cases)
    assert gm_hand(op) == pytest.approx(op["gm_sim"], rel=0.02)


def test_thermal_noise_of_a_source_alone():
    # only the pmos sources: two of 4kT (2/3) gm, each halved at the output, referred by Gm
    op = {"mip_gm": 1.0, "mip_gmbs": 0.0, "mip_gds": 0.0, "mdp_gds": 1e-30, "mtp_gds": 0.0, "mtp_gm": 0.0,
          "mpp_gm": 3e-6, "mpp_gds": 0.0, "mcp_gm": 1e-5, "mcp_gmbs": 0.0, "mcp_gds": 0.0}
    four_kt = 4 * handcalc.BOLTZMANN * 300.15
    groups = thermal_hand(op, 27.0)
    expected = math.sqrt(four_kt * 2 * (2 / 3) * 3e-6 * 0.25) / gm_hand(op)
    assert groups["source"] == pytest.approx(expected)


def test_thermal_noise_with_the_tail_conductance_by_hand():
    op = {"mip_gm": 20e-6, "mip_gmbs": 4e-6, "mip_gds": 1e-8, "mdp_gds": 4e-6, "mtp_gds": 1e-6, "mtp_gm": 6e-6,
          "mpp_gm": 3e-6, "mpp_gds": 2e-8, "mcp_gm": 1e-5, "mcp_gmbs": 0.0, "mcp_gds": 1e-8}
    four_kt = 4 * handcalc.BOLTZMANN * 300.15
    into_source, to_ground = 20e-6 + 4e-6 + 1e-8, 4e-6 + 1e-6
    gm = 0.5 * 20e-6 * to_ground / (into_source + to_ground)
    groups = thermal_hand(op, 27.0)
    assert gm_hand(op) == pytest.approx(gm, rel=1e-12)

    # the pair's own noise splits between its source and ground exactly as its signal does
    assert groups["input"] == pytest.approx(math.sqrt(four_kt * (2 / 3) * 20e-6 * 2) / 20e-6, rel=1e-12)

    # tail and degeneration currents split at the pair's source, into_source / (into_source + to_ground) to the output
    reach = 0.5 * into_source / (into_source + to_ground)
    assert groups["tail"] == pytest.approx(math.sqrt(four_kt * (2 / 3) * 6e-6 * 2) * reach / gm, rel=1e-12)
    assert groups["degen"] == pytest.approx(math.sqrt(four_kt * 4e-6 * 2) * reach / gm, rel=1e-12)
    assert groups["source"] == pytest.approx(math.sqrt(four_kt * (2 / 3) * 3e-6 * 2 * 0.25) / gm, rel=1e-12)


@pytest.mark.parametrize("group", ["input", "degen", "tail", "source"])
def test_doubling_one_device_group_moves_the_total(cases, group):
    op = operating_point(cases)
    base = thermal_hand(op, 27.0)
    key = {"input": "mip_gm", "degen": "mdp_gds", "tail": "mtp_gm", "source": "mpp_gm"}[group]
    doubled = thermal_hand(dict(op, **{key: 2 * op[key]}), 27.0)
    assert doubled[group] != pytest.approx(base[group], rel=0.05)


# 1.08 / 1.00 = +8 % and 1.00 / 1.08 = -7.4 % in gm (10 %), 230 / 200 = +15 % and 200 / 230 = -13 % in noise (20 %)
@pytest.mark.parametrize("hand_gm, sim_gm, hand_noise, sim_noise", [(1.08e-6, 1.0e-6, 230e-9, 200e-9),
                                                                    (1.0e-6, 1.08e-6, 200e-9, 230e-9)])
def test_agreement_inside_tolerance_gives_no_miss(hand_gm, sim_gm, hand_noise, sim_noise):
    assert compare(hand_gm, sim_gm, hand_noise, sim_noise) == []


@pytest.mark.parametrize("sign", [1, -1])
def test_gm_just_past_tolerance_misses_in_both_directions(sign):
    hand = 1e-6 * (1 + sign * (GM_TOLERANCE + 0.002))
    assert len(compare(hand, 1e-6, 200e-9, 200e-9)) == 1
    inside = 1e-6 * (1 + sign * (GM_TOLERANCE - 0.002))
    assert compare(inside, 1e-6, 200e-9, 200e-9) == []


@pytest.mark.parametrize("sign", [1, -1])
def test_noise_just_past_tolerance_misses_in_both_directions(sign):
    hand = 200e-9 * (1 + sign * (NOISE_TOLERANCE + 0.002))
    assert len(compare(1e-6, 1e-6, hand, 200e-9)) == 1
    inside = 200e-9 * (1 + sign * (NOISE_TOLERANCE - 0.002))
    assert compare(1e-6, 1e-6, inside, 200e-9) == []


def test_factor_of_two_in_noise_power_is_caught():
    assert compare(1e-6, 1e-6, 200e-9 * math.sqrt(2), 200e-9)
    assert compare(1e-6, 1e-6, 200e-9 / math.sqrt(2), 200e-9)


def test_non_positive_simulation_is_a_miss():
    assert compare(1e-6, 0.0, 200e-9, 200e-9)
    assert compare(1e-6, 1e-6, 200e-9, -1.0)


def test_noise_file_missing_garbled_or_negative(tmp_path):
    with pytest.raises(DesignError, match="no noise file"):
        handcalc.read_noise(tmp_path / "absent.txt", 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1000 1e-14 1000 x\n")
    with pytest.raises(DesignError, match="not a number"):
        handcalc.read_noise(garbled, 2)
    negative = tmp_path / "negative.txt"
    negative.write_text("1000 1e-14 1000 -1e-14\n")
    with pytest.raises(DesignError, match="negative"):
        handcalc.read_noise(negative, 2)
    two_rows = tmp_path / "rows.txt"
    two_rows.write_text("100 1e-14 100 2e-14\n5000 3e-14 5000 4e-14\n")
    assert handcalc.read_noise(two_rows, 2, 2) == [[1e-14, 2e-14], [3e-14, 4e-14]]
    with pytest.raises(DesignError, match="noise values"):
        handcalc.read_noise(two_rows, 2, 1)
    short = tmp_path / "short.txt"
    short.write_text("1000 1e-14\n")
    with pytest.raises(DesignError, match="1 noise values for 2"):
        handcalc.read_noise(short, 2)


def test_unknown_corner_fails(tmp_path, root):
    with pytest.raises(DesignError, match="unknown corner nokit"):
        handcalc.simulate("nokit", root / "design/gm_unit/sizes.toml", root / "cells/gm_unit.spice", tmp_path)


def test_hand_calculation_agrees_with_ngspice_at_tt(tmp_path, root):
    lines, misses = handcalc.check("tt", root / "design/gm_unit/sizes.toml", root / "cells/gm_unit.spice", tmp_path)
    assert misses == []
    assert any(line.startswith("gm_sim_us = ") for line in lines)


def test_printed_lines_of_the_check(tmp_path, cases, monkeypatch):
    op = operating_point(cases)
    # per device in the order of the netlist: MIP MIN MDP MDN MTP MTN MPP MPN MCP MCN
    thermal = [3.7e-14, 3.7e-14, 1.1e-13, 1.1e-13, 1.0e-13, 1.0e-13, 1.0e-13, 1.0e-13, 2.4e-16, 2.4e-16]
    monkeypatch.setattr(handcalc, "simulate", lambda corner, *args, **kwargs: (op, thermal, 27.0))
    lines, misses = handcalc.check("tt", "unused.toml", "unused.spice", tmp_path)
    assert all(re.fullmatch(r"\w+ = -?[0-9]+\.[0-9]+", line) for line in lines)
    names = [line.split(" = ")[0] for line in lines]
    assert len(names) == len(set(names))
    printed = read_figures("\n".join(lines), names)

    assert printed["gm_sim_us"] == 1.4215
    assert printed["gm_hand_us"] == pytest.approx(printed["gm_sim_us"], rel=0.02)

    # the ngspice side by hand: each group's two devices add in power, then divide by gm_sim
    gm_sim = 1.42152e-6
    assert printed["vn_thermal_sim_nv"] == pytest.approx(
        1e9 * math.sqrt(2 * (3.7e-14**2 + 1.1e-13**2 + 2 * 1.0e-13**2 + 2.4e-16**2)) / gm_sim, abs=0.005)
    for group, value in (("input", 3.7e-14), ("degen", 1.1e-13), ("tail", 1.0e-13), ("source", 1.0e-13)):
        assert printed[f"vn_thermal_sim_{group}_nv"] == pytest.approx(1e9 * math.sqrt(2) * value / gm_sim, abs=0.005)

    hand = [printed[f"vn_thermal_hand_{group}_nv"] for group in ("input", "degen", "tail", "source", "cascode")]
    assert printed["vn_thermal_hand_nv"] == pytest.approx(math.sqrt(sum(value**2 for value in hand)), abs=0.02)
    assert printed["degen_gds_us"] == 4.5074
    assert printed["degen_vbs"] == -0.5419
    assert misses == []


def test_degeneration_noise_ratio_is_one_for_exactly_4kt_gds():
    op = {"mip_gm": 20e-6, "mip_gmbs": 4e-6, "mip_gds": 1e-8, "mdp_gds": 4e-6, "mtp_gds": 3e-8, "mpp_gds": 1e-8,
          "mcp_gm": 1e-5, "mcp_gmbs": 0.0, "mcp_gds": 1e-8}
    into_source, to_ground = 24.01e-6, 4.03e-6
    single = math.sqrt(4 * handcalc.BOLTZMANN * 300.15 * 4e-6) * 0.5 * into_source / (into_source + to_ground)
    thermal = [0.0] * 10
    thermal[2] = single
    assert handcalc.degen_noise_ratio(op, thermal, 27.0) == pytest.approx(1.0)
    thermal[2] = single * math.sqrt(0.8)
    assert handcalc.degen_noise_ratio(op, thermal, 27.0) == pytest.approx(0.8)


def test_simulated_groups_add_the_two_devices_of_a_group_in_power():
    thermal = [3e-14, 4e-14, 0, 0, 0, 0, 0, 0, 0, 0]
    groups = handcalc.simulated_groups(thermal, 1e-6)
    assert groups["input"] == pytest.approx(5e-8)
    assert groups["tail"] == 0.0
