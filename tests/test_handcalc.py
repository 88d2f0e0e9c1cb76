import math
import re

import numpy as np
import pytest

from conftest import edited_copy
from docladder import gmid, handcalc, render
from docladder.cells import gm_unit
from docladder.devices import Device
from docladder.errors import DesignError
from docladder.figures import read_figures
from docladder.handcalc import (CM_TOLERANCE, GM_TOLERANCE, NOISE_TOLERANCE, Bias, compare, compare_cm, gm_cm_hand,
                               gm_hand, half_circuit, stacked, thermal_hand)

HAND_START = "design/gm_unit/hand_start.toml"
# the recorded operating point and the synthetic chains are of the hand start's earlier tail of 6 / 60 um,
# a chain of three pieces
TAIL_60 = "tests/cases/sizes_tail_60.toml"

# synthetic table: every quantity is its reference at VGS 1.8 V, VSB 0, W 1 um and L 20 um, times
# W (20 um / L) exp(SLOPE (VGS - 1.8 V) - BODY VSB), and gds also times exp(-DRAIN VDS); the lookup
# reproduces it exactly because it interpolates the logarithm, with the length in log too
G_REF = 4e-6
SLOPE = 2.0
BODY = 0.8
DRAIN = 6.0
SATURATION = {"id": 1e-6, "gm": 12e-6, "gmbs": 4e-6, "gds": 1e-6}


def synthetic(quantity, width, length, vgs, vds, vsb):
    reference = G_REF if quantity == "gds0" else SATURATION[quantity]
    drain = DRAIN * vds if quantity == "gds" else 0.0
    return reference * width * (20 / length) * math.exp(SLOPE * (vgs - 1.8) - BODY * vsb - drain)


@pytest.fixture(scope="module")
def sizes(root):
    return gm_unit.read_sizes(root / TAIL_60)


def operating_point(cases, sizes):
    names = [f"{name.lower()}_{quantity}" for name, _ in handcalc.device_models(sizes)
             for quantity in handcalc.QUANTITIES] + ["gm_sim", "gm_cm_sim"]
    return read_figures((cases / "gm_unit_op_tt.txt").read_text(), names)


def plain(gm=0.0, gmbs=0.0, gds=0.0):
    return {"gm": gm, "gmbs": gmbs, "gds": gds}


def synthetic_table(path, corner="tt", lengths=(10.0, 20.0, 40.0)):
    widths = np.array([1.0, 2.0])
    lengths = np.array(lengths)
    vgs = gmid.axis(0.0, 3.3, 0.05)
    vds = gmid.axis(0.1, 3.3, 0.2)
    vsb = np.array([0.0, 0.2, 0.4, 0.6, 0.8, 1.0])
    grid = np.meshgrid(widths, lengths, vgs, vds, vsb, indexing="ij")
    tables = {quantity: np.vectorize(synthetic)(quantity, *grid) for quantity in SATURATION}
    tables["cgg"] = tables["cdg"] = tables["cds"] = tables["csg"] = tables["css"] = np.ones(grid[0].shape)
    tables["gm_id"] = tables["gm_gds"] = tables["id_w"] = tables["cgg_area"] = np.ones(grid[0].shape)
    triode = np.meshgrid(widths, lengths, vgs, vsb, indexing="ij")
    gds0 = np.vectorize(synthetic)("gds0", triode[0], triode[1], triode[2], 0.0, triode[3])
    noise = np.ones((len(widths), len(lengths), len(vgs), 1, len(vsb), 1))
    np.savez(path, width_um=widths, length_um=lengths, vgs=vgs, vds=vds, vsb=vsb, vds_noise=np.array([0.4]),
             frequency=np.array([1e3]), gds0=gds0, sid=noise, sid_thermal=noise, sid0=noise[:, :, :, 0],
             device="nfet_g5v0d10v5", corner=corner, **tables)
    return path


@pytest.fixture(scope="module")
def small_tables(tmp_path_factory):
    """A tt table with only the widths, lengths and VSB that the case reads, swept by ngspice."""
    folder = tmp_path_factory.mktemp("gmid")
    gmid.sweep(["nfet_g5v0d10v5"], ["tt"], folder, widths=(1.0, 5.0, 10.0), lengths=(14.0, 20.0, 40.0),
               vsb=(0.0, 0.2, 0.4, 0.6), jobs=1)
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
    parts = [handcalc.device(op, name) for name in ("mtpa", "mtpb", "mtpc")]
    assert half["tail"]["gds"] == pytest.approx(stacked(parts)["gds"], rel=1e-12)
    assert half["tail"]["gds"] == pytest.approx(stacked([parts[0], stacked(parts[1:])])["gds"], rel=1e-12)
    assert half["tail"]["gds"] < 0.5 * min(part["gds"] for part in parts)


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

def synthetic_op(top_vds=0.36):
    """Biases of the pair, the tail chain MTPA MTPB MTPC and the degeneration, near the case's."""
    op = {"mip_vgs": 1.11, "mip_vds": 1.11, "mip_vbs": -0.54,
          "mtpa_vgs": 1.16, "mtpa_vds": top_vds, "mtpa_vbs": -0.18,
          "mtpb_vgs": 1.26, "mtpb_vds": 0.10, "mtpb_vbs": -0.08,
          "mtpc_vgs": 1.34, "mtpc_vds": 0.08, "mtpc_vbs": 0.0}
    op.update({f"mdp{unit}_vbs": -0.54 for unit in range(4)})
    return op


CM_HALF = {"input": plain(16e-6, 5e-6, 1e-8), "tail": plain(3e-6, 1e-6, 1e-7), "degen": 3e-6}

# the sources follow 16 / (16 + 5 + 0.01 + 0.1) of the 10 mV fall
CM_FALL = 16 / 21.11 * 0.010


def cm_gm(input_scale=1.0, degen=3e-6, tail=1e-7, input_gds=1e-8):
    """Gm of CM_HALF with its pair scaled, its degeneration and its tail's output conductance replaced."""
    to_ground = degen + tail
    return 0.5 * 16e-6 * input_scale * to_ground / ((21e-6 + input_gds) * input_scale + to_ground)


def test_tail_term_on_a_synthetic_case(tmp_path, sizes):
    table = gmid.Table(synthetic_table(tmp_path / "nfet_g5v0d10v5_tt.npz"))
    readings = handcalc.cm_biases(synthetic_op(), sizes, table, 1, 2.4)
    value, shares, follow = gm_cm_hand(CM_HALF, table, readings, 1.27e-6)
    assert follow * 0.010 == pytest.approx(CM_FALL, rel=1e-12)

    # the 6 um tail as a 20 um top piece over the 40 um rest, MTPB and MTPC in series
    def parts(top_vgs, top_vds, top_vsb, rest_vds):
        top = {quantity: synthetic(quantity, 6, 20, top_vgs, top_vds, top_vsb) for quantity in ("gm", "gmbs", "gds")}
        rest = {quantity: synthetic(quantity, 6, 40, 1.34, rest_vds, 0.0) for quantity in ("gm", "gmbs", "gds")}
        return top, rest

    def output(top, rest):
        return top["gds"] * rest["gds"] / (top["gm"] + top["gmbs"] + top["gds"] + rest["gds"])

    # the top node falls with the sources and the middle node by the top piece's share of that
    top, rest = parts(1.16, 0.36, 0.18, 0.18)
    middle = CM_FALL * top["gds"] / (top["gm"] + top["gmbs"] + top["gds"] + rest["gds"])
    moved = parts(1.16 + middle, 0.36 - CM_FALL + middle, 0.18 - middle, 0.18 - middle)
    tail = 1e-7 * output(*moved) / output(top, rest)
    assert shares["tail"] == pytest.approx(100 * (cm_gm(tail=tail) / cm_gm() - 1), rel=1e-6)

    # the middle node falls 53 uV, so the top piece's gds rises by exp(6 x 7.526 mV + 2.8 x 53 uV), 4.63 %,
    # the chain's by 4.62 % and Gm by 0.130 %
    assert middle == pytest.approx(53.3e-6, abs=0.1e-6)
    assert tail / 1e-7 - 1 == pytest.approx(0.0462, abs=0.0001)
    assert shares["tail"] == pytest.approx(0.130, abs=0.001)
    assert value == pytest.approx(sum(shares.values()), abs=0.001)


def test_tail_of_one_piece_is_read_alone(tmp_path, root):
    table = gmid.Table(synthetic_table(tmp_path / "nfet_g5v0d10v5_tt.npz"))
    short = gm_unit.read_sizes(edited_copy(root / TAIL_60, tmp_path / "sizes.toml", "w = 6\nl = 60\n",
                                           "w = 6\nl = 20\n"))
    op = synthetic_op()
    op.update(mtp_vgs=1.34, mtp_vds=0.54, mtp_vbs=0.0)
    readings = handcalc.cm_biases(op, short, table, 1, 2.4)
    assert readings["tail"] == [Bias(2.0, 20.0, 3.0, 1.34, 0.54, 0.0)]

    # only the drain moves, so only gds changes
    _, shares, _ = gm_cm_hand(CM_HALF, table, readings, 1.27e-6)
    tail = 1e-7 * math.exp(DRAIN * CM_FALL)
    assert shares["tail"] == pytest.approx(100 * (cm_gm(tail=tail) / cm_gm() - 1), rel=1e-6)


def test_pair_is_held_at_the_tail_current(tmp_path, sizes):
    table = gmid.Table(synthetic_table(tmp_path / "nfet_g5v0d10v5_tt.npz"))
    readings = handcalc.cm_biases(synthetic_op(), sizes, table, 1, 2.4)
    _, shares, _ = gm_cm_hand(CM_HALF, table, readings, 1.27e-6)

    # gm/ID and gmbs/ID of the synthetic table do not move, so gm and gmbs follow the tail's current,
    # which falls by 0.1 uS x 7.579 mV; gds/ID also falls by exp(-6 x 7.579 mV) as VDS rises
    current = 1 - 1e-7 * CM_FALL / 1.27e-6
    expected = cm_gm(input_scale=current, input_gds=1e-8 * math.exp(-DRAIN * CM_FALL))
    assert shares["input"] == pytest.approx(100 * (expected / cm_gm() - 1), rel=1e-6)
    assert shares["input"] < 0


def test_degeneration_term_on_a_synthetic_table(tmp_path):
    table = gmid.Table(synthetic_table(tmp_path / "nfet_g5v0d10v5_tt.npz"))
    half = {"input": plain(16e-6, 5e-6, 1e-8), "tail": plain(3e-6, 1e-6, 2e-7), "degen": 2.4595e-6}
    degen = Device("degen", {"kind": "nfet", "w": 0.42, "l": 20, "nf": 1})
    tail = Device("tail", {"kind": "nfet", "w": 6, "l": 20, "nf": 1})
    readings = {"input": [Bias(2.0, 10.0, 10.0, 1.11, 1.11, 0.54)], "tail": [Bias(2.0, 20.0, 3.0, 1.34, 0.54, 0.0)],
                "degen": handcalc.bias(table, degen, 20.0, 2.4 - 0.54, 0.0, 0.54)}
    assert table.width_of(tail) == (2.0, 3.0)
    _, shares, follow = gm_cm_hand(half, table, readings, 1.27e-6)

    # the sources follow 16 / (16 + 5 + 0.01 + 0.2) of the 10 mV fall
    assert follow == pytest.approx(16 / 21.21, rel=1e-12)

    # the units' VGS rises and their VSB falls by the sources' fall
    after = 2.4595e-6 * math.exp((SLOPE + BODY) * follow * 0.010)
    into_source = 21.01e-6

    def gm(degeneration):
        to_ground = degeneration + 2e-7
        return 0.5 * 16e-6 * to_ground / (into_source + to_ground)

    assert shares["degen"] == pytest.approx(100 * (gm(after) / gm(2.4595e-6) - 1), rel=1e-6)

    # 2.4595 uS of degeneration rises 2.135 %, so to_ground goes from 2.6595 to 2.7120 uS and Gm rises 1.748 %
    assert shares["degen"] == pytest.approx(1.748, abs=0.002)


def test_common_mode_figure_grows_with_the_step(tmp_path, sizes):
    table = gmid.Table(synthetic_table(tmp_path / "nfet_g5v0d10v5_tt.npz"))
    readings = handcalc.cm_biases(synthetic_op(), sizes, table, 1, 2.4)
    small, _, _ = gm_cm_hand(CM_HALF, table, readings, 1.27e-6, step=0.005)
    large, _, _ = gm_cm_hand(CM_HALF, table, readings, 1.27e-6, step=0.010)
    assert 0 < small < large


def test_tail_that_leaves_the_table_after_the_move_fails(tmp_path, sizes):
    table = gmid.Table(synthetic_table(tmp_path / "nfet_g5v0d10v5_tt.npz"))

    # the top piece's VDS falls by nearly the sources' 7.58 mV, from just above the table's 0.1 V
    inside = handcalc.cm_biases(synthetic_op(top_vds=0.1 + 1.1 * CM_FALL), sizes, table, 1, 2.4)
    gm_cm_hand(CM_HALF, table, inside, 1.27e-6)
    outside = handcalc.cm_biases(synthetic_op(top_vds=0.1 + 0.9 * CM_FALL), sizes, table, 1, 2.4)
    with pytest.raises(DesignError, match=r"^tail in the common-mode figure: nfet_g5v0d10v5_tt.npz: vds = 0.09\d* "
                                          r"is outside the table, 0.1 to 3.3$"):
        gm_cm_hand(CM_HALF, table, outside, 1.27e-6)


@pytest.mark.parametrize("finger, read, scale", [(0.42, 1.0, 0.42), (1.5, 1.5, 1.0), (20.0, 2.0, 10.0)])
def test_table_width_clamps_to_the_tabled_widths(tmp_path, finger, read, scale):
    table = gmid.Table(synthetic_table(tmp_path / "nfet_g5v0d10v5_tt.npz"))
    device = Device("degen", {"kind": "nfet", "w": finger, "l": 20, "nf": 1})
    assert table.width_of(device) == pytest.approx((read, scale))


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


def test_table_of_another_corner_fails(tmp_path, sizes):
    wrong = synthetic_table(tmp_path / "nfet_g5v0d10v5_ss.npz", corner="tt")
    with pytest.raises(DesignError, match=f"{wrong}: a table of nfet_g5v0d10v5 at tt, not of nfet_g5v0d10v5 at ss"):
        handcalc.read_table(tmp_path, "ss_hot", sizes)


# the case reads 20 um for the degeneration, 14 um for the pair, and its 60 um tail as a
# 20 um top piece over 40 um
@pytest.mark.parametrize("lengths, left_out", [
    ((4.0, 10.0), "the degeneration's 20 um"),
    ((14.5, 40.0), "the input pair's 14 um"),
    ((14.0, 20.0), "the 40 um of the tail below its top piece"),
    ((14.0, 39.9), "the 40 um of the tail below its top piece"),
])
def test_table_without_a_length_that_is_read_fails(tmp_path, sizes, lengths, left_out):
    path = synthetic_table(tmp_path / "nfet_g5v0d10v5_tt.npz", lengths=lengths)
    with pytest.raises(DesignError, match=f"^{path}: lengths {lengths[0]:g} to {lengths[1]:g} um leave out "
                                          f"{left_out}$"):
        handcalc.read_table(tmp_path, "tt", sizes)


def test_table_with_every_length_that_is_read_passes(tmp_path, sizes):
    synthetic_table(tmp_path / "nfet_g5v0d10v5_tt.npz", lengths=(14.0, 40.0))
    assert handcalc.read_table(tmp_path, "tt", sizes).corner == "tt"


def test_table_without_the_top_piece_of_a_short_tail_fails(tmp_path, root):
    # a 26 um tail is two pieces of 13 um
    short = gm_unit.read_sizes(edited_copy(root / TAIL_60, tmp_path / "sizes.toml", "w = 6\nl = 60\n",
                                           "w = 6\nl = 26\n"))
    path = synthetic_table(tmp_path / "nfet_g5v0d10v5_tt.npz", lengths=(13.5, 20.0))
    with pytest.raises(DesignError, match=f"^{path}: lengths 13.5 to 20 um leave out the 13 um of the tail's top piece$"):
        handcalc.read_table(tmp_path, "tt", short)
    synthetic_table(tmp_path / "nfet_g5v0d10v5_tt.npz", lengths=(13.0, 20.0))
    assert handcalc.read_table(tmp_path, "tt", short).corner == "tt"


def test_garbled_table_fails(tmp_path, sizes):
    (tmp_path / "nfet_g5v0d10v5_tt.npz").write_text("not a table\n")
    with pytest.raises(DesignError, match="not a gm/id table"):
        handcalc.read_table(tmp_path, "tt", sizes)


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
        handcalc.simulate("tt", root / TAIL_60, root / "cells/gm_unit.spice", tmp_path)
    deck = (tmp_path / "op.sp").read_text()
    assert "vseg0 vseg0 0 2.4\n" in deck and "vseg1 vseg1 0 0.0\n" in deck
    assert "vhead head vcm {head}" in deck and "head=0.65" in deck
    assert re.search(r"^XMBNA VBN VBN BN_1 0 \S+ w=6.0 l=20.0 nf=1 ", deck, re.M)
    assert re.search(r"^XMBNB BN_1 VBN BN_2 0 \S+ w=6.0 l=20.0 nf=1 ", deck, re.M)
    assert re.search(r"^XMBNC BN_2 VBN 0 0 \S+ w=6.0 l=20.0 nf=1 ", deck, re.M)
    assert "echo \"mtpc_vgs = $&value\"" in deck
    assert re.search(r"^XMBC VCP VCP HEAD VDD \S+pfet\S+ w=16.0 l=4.0 nf=2 ", deck, re.M)
    assert "alter vic dc = 1.64\n" in deck


def test_hand_calculation_agrees_with_ngspice_at_tt(tmp_path, root, small_tables):
    netlist = tmp_path / "hand_start.spice"
    netlist.write_text(render.netlist("gm_unit", root / TAIL_60))
    lines, misses = handcalc.check("tt", root / TAIL_60, netlist, tmp_path / "run", tables=small_tables)
    assert misses == []
    printed = read_figures("\n".join(lines), ["gm_cm_pct_hand", "gm_cm_pct_sim", "gm_cm_pct_hand_tail"])
    assert printed["gm_cm_pct_sim"] > 0 and printed["gm_cm_pct_hand"] > 0 and printed["gm_cm_pct_hand_tail"] > 0


def test_printed_lines_of_the_check(tmp_path, root, cases, sizes, small_tables, monkeypatch):
    op = operating_point(cases, sizes)
    # per device in the order of the netlist: MIP MIN, four units of MDP MDN (two on), MTPA MTPB MTPC
    # MTNA MTNB MTNC, MPP MPN MCP MCN
    thermal = [3.7e-14] * 2 + [7.8e-14] * 4 + [1e-20] * 4 + [7.0e-14] * 6 + [1.0e-13] * 2 + [2.4e-16] * 2
    monkeypatch.setattr(handcalc, "simulate", lambda corner, *args, **kwargs: (op, thermal, 27.0))
    lines, misses = handcalc.check("tt", root / TAIL_60, "unused.spice", tmp_path, tables=small_tables)
    assert all(re.fullmatch(r"\w+ = -?[0-9]+\.[0-9]+", line) for line in lines)
    names = [line.split(" = ")[0] for line in lines]
    assert len(names) == len(set(names))
    printed = read_figures("\n".join(lines), names)

    assert printed["gm_sim_us"] == 1.1876
    assert printed["gm_hand_us"] == pytest.approx(printed["gm_sim_us"], rel=0.02)

    # the ngspice side by hand: each group's devices add in power, then divide by gm_sim
    gm_sim = 1.18757e-6
    assert printed["vn_thermal_sim_nv"] == pytest.approx(
        1e9 * math.sqrt(sum(value**2 for value in thermal)) / gm_sim, abs=0.005)
    for group, value, count in (("input", 3.7e-14, 2), ("degen", 7.8e-14, 4), ("tail", 7.0e-14, 6),
                                ("source", 1.0e-13, 2)):
        assert printed[f"vn_thermal_sim_{group}_nv"] == pytest.approx(1e9 * math.sqrt(count) * value / gm_sim,
                                                                       abs=0.005)

    hand = [printed[f"vn_thermal_hand_{group}_nv"] for group in ("input", "degen", "tail", "source", "cascode")]
    assert printed["vn_thermal_hand_nv"] == pytest.approx(math.sqrt(sum(value**2 for value in hand)), abs=0.02)

    # two units on in band 1, 1.80609 uS each
    assert printed["degen_gds_us"] == 3.6122
    assert printed["degen_vbs"] == -0.5402
    tail = stacked([handcalc.device(op, name) for name in ("mtpa", "mtpb", "mtpc")])["gds"]
    assert printed["tail_gds_us"] == pytest.approx(1e6 * tail, abs=1e-5)
    assert printed["gm_cm_pct_sim"] == pytest.approx(100 * (1.20034 / 1.18757 - 1), abs=1e-4)
    assert printed["source_follower_gain"] == pytest.approx(
        op["mip_gm"] / (op["mip_gm"] + op["mip_gmbs"] + op["mip_gds"] + tail), abs=1e-4)
    shares = sum(printed[f"gm_cm_pct_hand_{group}"] for group in ("input", "tail", "degen"))
    assert printed["gm_cm_pct_hand"] == pytest.approx(shares, abs=0.002)
    assert misses == []


def test_degeneration_noise_ratio_is_one_for_exactly_4kt_gds(cases, sizes):
    op = operating_point(cases, sizes)
    half = half_circuit(op, sizes, 1)
    transfers = handcalc.noise_transfers(half["input"], half["degen"] + half["tail"]["gds"], half["source"]["gds"],
                                         half["cascode"])
    single = math.sqrt(4 * handcalc.BOLTZMANN * 300.15 * op["mdp0_gds"] * transfers["degen"] / 2)
    thermal = [0.0] * 20
    thermal[2] = single
    assert handcalc.degen_noise_ratio(op, thermal, 27.0, sizes, half) == pytest.approx(1.0)
    thermal[2] = single * math.sqrt(0.8)
    assert handcalc.degen_noise_ratio(op, thermal, 27.0, sizes, half) == pytest.approx(0.8)


def test_simulated_groups_add_the_devices_of_a_group_in_power():
    groups = handcalc.simulated_groups([3e-14, 4e-14, 0, 0], 1e-6, ["input", "input", "tail", "tail"])
    assert groups["input"] == pytest.approx(5e-8)
    assert groups["tail"] == 0.0
