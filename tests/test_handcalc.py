import math
import re
import shutil

import numpy as np
import pytest

from docladder import gmid, handcalc, render
from docladder.cells import gm_unit
from docladder.devices import Device
from docladder.errors import DesignError
from docladder.figures import read_figures
from docladder.handcalc import (CM_TOLERANCE, GM_TOLERANCE, NOISE_TOLERANCE, compare, compare_cm, gm_cm_hand, gm_hand,
                               half_circuit, stacked, thermal_hand)

HAND_START = "design/gm_unit/hand_start.toml"

# synthetic triode table: gds0 = G_REF (W / 1 um) exp(SLOPE (VGS - 1.8 V) - BODY VSB), which the lookup
# reproduces exactly because it interpolates the logarithm
G_REF = 4e-6
SLOPE = 2.0
BODY = 0.8


@pytest.fixture(scope="module")
def sizes(root):
    return gm_unit.read_sizes(root / HAND_START)


def operating_point(cases, sizes):
    names = [f"{name.lower()}_{quantity}" for name, _ in handcalc.device_models(sizes)
             for quantity in handcalc.QUANTITIES] + ["gm_sim", "gm_cm_sim"]
    return read_figures((cases / "gm_unit_op_tt.txt").read_text(), names)


def plain(gm=0.0, gmbs=0.0, gds=0.0):
    return {"gm": gm, "gmbs": gmbs, "gds": gds}


def synthetic_table(path, corner="tt", lengths=(10.0, 20.0)):
    widths = np.array([1.0, 2.0])
    lengths = np.array(lengths)
    vgs = gmid.axis(0.0, 3.3, 0.05)
    vsb = np.array([0.0, 0.2, 0.4, 0.6, 0.8, 1.0])
    shape = (len(widths), len(lengths), len(vgs), len(vsb))
    gds0 = (G_REF * widths[:, None, None, None] * np.ones(shape)
            * np.exp(SLOPE * (vgs[None, None, :, None] - 1.8) - BODY * vsb[None, None, None, :]))
    filler = np.ones((len(widths), len(lengths), len(vgs), 1, len(vsb)))
    noise = np.ones((len(widths), len(lengths), len(vgs), 1, len(vsb), 1))
    quantities = {name: filler for name in gmid.QUANTITIES + ("gm_id", "gm_gds", "id_w", "cgg_area")}
    np.savez(path, width_um=widths, length_um=lengths, vgs=vgs, vds=np.array([0.1]), vsb=vsb,
             vds_noise=np.array([0.4]), frequency=np.array([1e3]), gds0=gds0, sid=noise, sid_thermal=noise,
             sid0=noise[:, :, :, 0], device="nfet_g5v0d10v5", corner=corner, **quantities)
    return path


@pytest.fixture
def case_tables(tmp_path, cases):
    folder = tmp_path / "tables"
    folder.mkdir()
    shutil.copy(cases / "gmid_nfet_g5v0d10v5_tt.npz", folder / "nfet_g5v0d10v5_tt.npz")
    return folder


# half circuit

def test_gm_of_a_plain_degenerated_pair():
    # gm 20 uS, no body effect, 1 uS to the virtual ground: Gm = 0.5 * 20 * 1 / 21 uS
    half = {"input": plain(gm=20e-6), "tail": plain(), "degen": 1e-6}
    assert gm_hand(half) == pytest.approx(0.5 * 20e-6 / 21)


def test_a_chain_of_one_is_its_device():
    assert stacked([plain(5e-6, 2e-6, 1e-7)]) == plain(5e-6, 2e-6, 1e-7)


def test_tail_chain_output_conductance_by_hand():
    top, bottom = plain(5e-6, 2e-6, 4e-7), plain(2e-6, 1e-6, 7e-6)
    # looking into the top drain: rds_top + rds_bottom + (gm + gmbs)_top rds_top rds_bottom
    resistance = 1 / 4e-7 + 1 / 7e-6 + 7e-6 / (4e-7 * 7e-6)
    assert stacked([top, bottom])["gds"] == pytest.approx(1 / resistance, rel=1e-12)

    # the same two devices the other way up see the other one's gm
    other = 4e-7 * 7e-6 / (2e-6 + 1e-6 + 7e-6 + 4e-7)
    assert stacked([bottom, top])["gds"] == pytest.approx(other, rel=1e-12)
    assert other != pytest.approx(1 / resistance, rel=0.1)


def test_chain_gm_is_the_bottom_gm_pulled_toward_the_top():
    top, bottom = plain(5e-6, 2e-6, 4e-7), plain(2e-6, 1e-6, 7e-6)
    expected = 2e-6 + 7e-6 * (5e-6 - 2e-6) / (5e-6 + 2e-6 + 4e-7 + 7e-6)
    assert stacked([top, bottom])["gm"] == pytest.approx(expected, rel=1e-12)


def test_hand_gm_matches_printed_ngspice_gm_at_tt(cases, sizes):
    op = operating_point(cases, sizes)
    half = half_circuit(op, sizes, sizes.segments["nominal_band"])
    assert gm_hand(half) == pytest.approx(op["gm_sim"], rel=0.02)


def test_each_band_sums_the_units_it_turns_on(cases, sizes):
    op = operating_point(cases, sizes)
    for unit, conductance in enumerate((1e-6, 2e-6, 4e-6, 8e-6)):
        op[f"mdp{unit}_gds"] = conductance
    assert [half_circuit(op, sizes, band)["degen"] for band in gm_unit.BANDS] == pytest.approx(
        [1e-6, 3e-6, 13e-6, 15e-6], rel=1e-12)


def test_hand_tail_is_the_whole_chain(cases, sizes):
    op = operating_point(cases, sizes)
    half = half_circuit(op, sizes, 1)
    top, bottom = handcalc.device(op, "mtpa"), handcalc.device(op, "mtpb")
    assert half["tail"]["gds"] == pytest.approx(stacked([top, bottom])["gds"], rel=1e-12)
    assert half["tail"]["gds"] < 0.5 * min(top["gds"], bottom["gds"])


# thermal noise

def test_thermal_noise_of_a_source_alone():
    # only the pmos sources: two of 4kT (2/3) gm, each halved at the output, referred by Gm
    half = {"input": plain(gm=1.0), "degen": 1e-30, "tail": plain(), "source": plain(gm=3e-6),
            "cascode": plain(gm=1e-5)}
    four_kt = 4 * handcalc.BOLTZMANN * 300.15
    groups = thermal_hand(half, 27.0)
    expected = math.sqrt(four_kt * 2 * (2 / 3) * 3e-6 * 0.25) / gm_hand(half)
    assert groups["source"] == pytest.approx(expected)


def test_thermal_noise_with_the_tail_conductance_by_hand():
    half = {"input": plain(20e-6, 4e-6, 1e-8), "degen": 4e-6, "tail": plain(6e-6, 0.0, 1e-6),
            "source": plain(3e-6, 0.0, 2e-8), "cascode": plain(1e-5, 0.0, 1e-8)}
    four_kt = 4 * handcalc.BOLTZMANN * 300.15
    into_source, to_ground = 20e-6 + 4e-6 + 1e-8, 4e-6 + 1e-6
    gm = 0.5 * 20e-6 * to_ground / (into_source + to_ground)
    groups = thermal_hand(half, 27.0)
    assert gm_hand(half) == pytest.approx(gm, rel=1e-12)

    # the pair's own noise splits between its source and ground exactly as its signal does
    assert groups["input"] == pytest.approx(math.sqrt(four_kt * (2 / 3) * 20e-6 * 2) / 20e-6, rel=1e-12)

    # tail and degeneration currents split at the pair's source, into_source / (into_source + to_ground) to the output
    reach = 0.5 * into_source / (into_source + to_ground)
    assert groups["tail"] == pytest.approx(math.sqrt(four_kt * (2 / 3) * 6e-6 * 2) * reach / gm, rel=1e-12)
    assert groups["degen"] == pytest.approx(math.sqrt(four_kt * 4e-6 * 2) * reach / gm, rel=1e-12)
    assert groups["source"] == pytest.approx(math.sqrt(four_kt * (2 / 3) * 3e-6 * 2 * 0.25) / gm, rel=1e-12)


@pytest.mark.parametrize("group", ["input", "degen", "tail", "source"])
def test_doubling_one_device_group_moves_the_total(cases, sizes, group):
    half = half_circuit(operating_point(cases, sizes), sizes, 1)
    base = thermal_hand(half, 27.0)
    if group == "degen":
        changed = dict(half, degen=2 * half["degen"])
    else:
        changed = dict(half, **{group: dict(half[group], gm=2 * half[group]["gm"])})
    assert thermal_hand(changed, 27.0)[group] != pytest.approx(base[group], rel=0.05)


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


# common-mode sensitivity

def test_common_mode_figure_on_a_synthetic_table(tmp_path):
    table = gmid.Table(synthetic_table(tmp_path / "nfet_g5v0d10v5_tt.npz"))
    degen = Device("degen", {"kind": "nfet", "w": 0.42, "l": 20, "nf": 1})
    half = {"input": plain(16e-6, 5e-6, 1e-8), "tail": plain(gds=2e-7), "degen": 0.0}
    value, follow = gm_cm_hand(half, table, degen, 2, 2.4, 0.54)

    # the sources follow 16 / (16 + 5 + 0.01 + 0.2) of the 10 mV fall
    assert follow == pytest.approx(16 / 21.21, rel=1e-12)

    # two units of 0.42 um read at the table's 1 um; VGS rises and VSB falls by the sources' fall
    before = 2 * 0.42 * G_REF * math.exp(SLOPE * (2.4 - 0.54 - 1.8) - BODY * 0.54)
    after = before * math.exp((SLOPE + BODY) * follow * 0.010)
    into_source = 21.01e-6

    def gm(degeneration):
        to_ground = degeneration + 2e-7
        return 0.5 * 16e-6 * to_ground / (into_source + to_ground)

    assert value == pytest.approx(100 * (gm(after) / gm(before) - 1), rel=1e-6)

    # 2.4595 uS of degeneration rises 2.135 %, so to_ground goes from 2.6595 to 2.7120 uS and Gm rises 1.748 %
    assert value == pytest.approx(1.748, abs=0.002)


def test_common_mode_figure_grows_with_the_body_and_gate_slopes(tmp_path):
    table = gmid.Table(synthetic_table(tmp_path / "nfet_g5v0d10v5_tt.npz"))
    degen = Device("degen", {"kind": "nfet", "w": 0.42, "l": 20, "nf": 1})
    half = {"input": plain(16e-6, 5e-6, 1e-8), "tail": plain(gds=2e-7), "degen": 0.0}
    small, _ = gm_cm_hand(half, table, degen, 2, 2.4, 0.54, step=0.005)
    large, _ = gm_cm_hand(half, table, degen, 2, 2.4, 0.54, step=0.010)
    assert 0 < small < large


@pytest.mark.parametrize("finger, read, scale", [(0.42, 1.0, 0.42), (1.5, 1.5, 1.0), (20.0, 2.0, 10.0)])
def test_table_width_clamps_to_the_tabled_widths(tmp_path, finger, read, scale):
    table = gmid.Table(synthetic_table(tmp_path / "nfet_g5v0d10v5_tt.npz"))
    device = Device("degen", {"kind": "nfet", "w": finger, "l": 20, "nf": 1})
    assert handcalc.table_width(table, device) == pytest.approx((read, scale))


@pytest.mark.parametrize("sign", [1, -1])
def test_common_mode_just_past_tolerance_misses_in_both_directions(sign):
    assert len(compare_cm(1.2 * (1 + sign * (CM_TOLERANCE + 0.002)), 1.2)) == 1
    assert compare_cm(1.2 * (1 + sign * (CM_TOLERANCE - 0.002)), 1.2) == []


@pytest.mark.parametrize("hand, sim", [(-1.2, 1.2), (1.2, -1.2), (2.4, 1.2), (0.6, 1.2)])
def test_common_mode_sign_flip_or_factor_of_two_misses(hand, sim):
    assert len(compare_cm(hand, sim)) == 1


@pytest.mark.parametrize("hand, sim", [(1.2, 0.0), (math.nan, 1.2), (1.2, math.inf)])
def test_common_mode_without_a_usable_figure_misses(hand, sim):
    assert len(compare_cm(hand, sim)) == 1


def test_missing_table_fails_with_the_sweep_to_run(tmp_path, root):
    with pytest.raises(DesignError) as error:
        handcalc.check_inputs(["tt", "ss_hot"], root / HAND_START, root / "cells/gm_unit.spice", tables=tmp_path)
    assert str(error.value) == (f"{tmp_path}/nfet_g5v0d10v5_tt.npz: no gm/id table for tt; run docladder gmid sweep "
                                f"--device nfet_g5v0d10v5 --corners tt --out {tmp_path}")


def test_missing_table_of_the_default_folder_names_the_plain_sweep(tmp_path, root, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(DesignError, match=r"build/gmid/nfet_g5v0d10v5_ss.npz: no gm/id table for ss_hot; "
                                          r"run docladder gmid sweep --device nfet_g5v0d10v5 --corners ss$"):
        handcalc.check_inputs(["ss_hot"], root / HAND_START, root / "cells/gm_unit.spice", tables="build/gmid")


def test_table_of_another_corner_or_without_the_length_fails(tmp_path, sizes):
    wrong = synthetic_table(tmp_path / "nfet_g5v0d10v5_ss.npz", corner="tt")
    with pytest.raises(DesignError, match=f"{wrong}: a table of nfet_g5v0d10v5 at tt, not of nfet_g5v0d10v5 at ss"):
        handcalc.read_table(tmp_path, "ss_hot", sizes.devices["degen"])
    synthetic_table(tmp_path / "nfet_g5v0d10v5_tt.npz", lengths=(4.0, 10.0))
    with pytest.raises(DesignError, match="lengths 4 to 10 um leave out the degeneration's 20 um"):
        handcalc.read_table(tmp_path, "tt", sizes.devices["degen"])


def test_garbled_table_fails(tmp_path, sizes):
    (tmp_path / "nfet_g5v0d10v5_tt.npz").write_text("not a table\n")
    with pytest.raises(DesignError, match="not a gm/id table"):
        handcalc.read_table(tmp_path, "tt", sizes.devices["degen"])


# ngspice output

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
        handcalc.simulate("nokit", root / HAND_START, root / "cells/gm_unit.spice", tmp_path)


def test_op_deck_drives_the_segments_of_the_nominal_band(tmp_path, root, monkeypatch):
    def stop(folder, deck):
        raise DesignError("stopped before ngspice")
    monkeypatch.setattr(handcalc.ngspice, "run", stop)
    with pytest.raises(DesignError, match="stopped"):
        handcalc.simulate("tt", root / HAND_START, root / "cells/gm_unit.spice", tmp_path)
    deck = (tmp_path / "op.sp").read_text()
    assert "vseg0 vseg0 0 2.4\n" in deck and "vseg1 vseg1 0 0.0\n" in deck
    assert "vhead head vcm {head}" in deck and "head=0.75" in deck
    assert re.search(r"^XMBNA VBN VBN BN_1 0 \S+ w=3.0 l=20.0 nf=1 ", deck, re.M)
    assert re.search(r"^XMBNB BN_1 VBN 0 0 \S+ w=3.0 l=20.0 nf=1 ", deck, re.M)
    assert re.search(r"^XMBC VCP VCP HEAD VDD \S+pfet\S+ w=16.0 l=4.0 nf=2 ", deck, re.M)
    assert "alter vic dc = 1.64\n" in deck


def test_hand_calculation_agrees_with_ngspice_at_tt(tmp_path, root, case_tables):
    netlist = tmp_path / "hand_start.spice"
    netlist.write_text(render.netlist("gm_unit", root / HAND_START))
    lines, misses = handcalc.check("tt", root / HAND_START, netlist, tmp_path / "run", tables=case_tables)
    assert misses == []
    printed = read_figures("\n".join(lines), ["gm_sim_us", "gm_cm_pct_hand", "gm_cm_pct_sim"])
    assert printed["gm_cm_pct_sim"] > 0 and printed["gm_cm_pct_hand"] > 0


def test_printed_lines_of_the_check(tmp_path, root, cases, sizes, case_tables, monkeypatch):
    op = operating_point(cases, sizes)
    # per device in the order of the netlist: MIP MIN, four units of MDP MDN (two on), MTPA MTPB MTNA MTNB,
    # MPP MPN MCP MCN
    thermal = [3.7e-14] * 2 + [7.8e-14] * 4 + [1e-20] * 4 + [7.0e-14] * 4 + [1.0e-13] * 2 + [2.4e-16] * 2
    monkeypatch.setattr(handcalc, "simulate", lambda corner, *args, **kwargs: (op, thermal, 27.0))
    lines, misses = handcalc.check("tt", root / HAND_START, "unused.spice", tmp_path, tables=case_tables)
    assert all(re.fullmatch(r"\w+ = -?[0-9]+\.[0-9]+", line) for line in lines)
    names = [line.split(" = ")[0] for line in lines]
    assert len(names) == len(set(names))
    printed = read_figures("\n".join(lines), names)

    assert printed["gm_sim_us"] == 1.2112
    assert printed["gm_hand_us"] == pytest.approx(printed["gm_sim_us"], rel=0.02)

    # the ngspice side by hand: each group's devices add in power, then divide by gm_sim
    gm_sim = 1.21119e-6
    assert printed["vn_thermal_sim_nv"] == pytest.approx(
        1e9 * math.sqrt(sum(value**2 for value in thermal)) / gm_sim, abs=0.005)
    for group, value, count in (("input", 3.7e-14, 2), ("degen", 7.8e-14, 4), ("tail", 7.0e-14, 4),
                                ("source", 1.0e-13, 2)):
        assert printed[f"vn_thermal_sim_{group}_nv"] == pytest.approx(1e9 * math.sqrt(count) * value / gm_sim,
                                                                       abs=0.005)

    hand = [printed[f"vn_thermal_hand_{group}_nv"] for group in ("input", "degen", "tail", "source", "cascode")]
    assert printed["vn_thermal_hand_nv"] == pytest.approx(math.sqrt(sum(value**2 for value in hand)), abs=0.02)

    # two units on in band 1, 1.80058 uS each
    assert printed["degen_gds_us"] == 3.6012
    assert printed["degen_vbs"] == -0.5422
    assert printed["gm_cm_pct_sim"] == pytest.approx(100 * (1.22607 / 1.21119 - 1), abs=1e-4)
    assert printed["source_follower_gain"] == pytest.approx(
        op["mip_gm"] / (op["mip_gm"] + op["mip_gmbs"] + op["mip_gds"] + printed_tail(op)), abs=1e-4)
    assert misses == []


def printed_tail(op):
    return stacked([handcalc.device(op, "mtpa"), handcalc.device(op, "mtpb")])["gds"]


def test_degeneration_noise_ratio_is_one_for_exactly_4kt_gds(cases, sizes):
    op = operating_point(cases, sizes)
    half = half_circuit(op, sizes, 1)
    transfers = handcalc.noise_transfers(half["input"], half["degen"] + half["tail"]["gds"], half["source"]["gds"],
                                         half["cascode"])
    single = math.sqrt(4 * handcalc.BOLTZMANN * 300.15 * op["mdp0_gds"] * transfers["degen"] / 2)
    thermal = [0.0] * 18
    thermal[2] = single
    assert handcalc.degen_noise_ratio(op, thermal, 27.0, sizes, half) == pytest.approx(1.0)
    thermal[2] = single * math.sqrt(0.8)
    assert handcalc.degen_noise_ratio(op, thermal, 27.0, sizes, half) == pytest.approx(0.8)


def test_simulated_groups_add_the_devices_of_a_group_in_power():
    groups = handcalc.simulated_groups([3e-14, 4e-14, 0, 0], 1e-6, ["input", "input", "tail", "tail"])
    assert groups["input"] == pytest.approx(5e-8)
    assert groups["tail"] == 0.0
