import math

import numpy as np
import pytest

from docladder import cli, droop_handcalc
from docladder.cells import gm_unit
from docladder.errors import DesignError
from docladder.gmid import Table

ADOPTED = "design/lpf5_8k/gm_unit_adopted.toml"
IBIAS = 1.28e-6


@pytest.fixture(scope="module")
def tail(root):
    return droop_handcalc.tail_of(gm_unit.read_sizes(root / ADOPTED))


@pytest.fixture(scope="module")
def small_table(cases):
    return Table(cases / "gmid_nfet_g5v0d10v5_tt.npz")


def table_copy(cases, folder, **changes):
    data = dict(np.load(cases / "gmid_nfet_g5v0d10v5_tt.npz"))
    data.update({name: np.asarray(value) for name, value in changes.items()})
    folder.mkdir(parents=True, exist_ok=True)
    np.savez(folder / "nfet_g5v0d10v5_tt.npz", **data)
    return folder


def run_cli(root, monkeypatch, capsys, *words):
    monkeypatch.chdir(root)
    try:
        status = cli.main(["handcalc-droop", *words])
    except SystemExit as stop:
        status = stop.code
    return status, capsys.readouterr().err


# comparison

@pytest.mark.parametrize("ratio, misses", [(1.249, 0), (1.251, 1), (0.751, 0), (0.749, 1)])
def test_compare_just_either_side_of_its_tolerance(ratio, misses):
    assert len(droop_handcalc.compare(0.72 * ratio, 0.72)) == misses


@pytest.mark.parametrize("hand, simulated", [(1.44, 0.72), (0.36, 0.72), (-0.72, 0.72), (0.72, -0.72)])
def test_a_factor_of_two_or_a_swapped_sense_misses(hand, simulated):
    assert droop_handcalc.compare(hand, simulated)


@pytest.mark.parametrize("hand, simulated", [(0.72, 0.0), (0.72, math.nan), (math.inf, 0.72)])
def test_a_zero_or_non_finite_figure_misses(hand, simulated):
    assert "both must be finite" in droop_handcalc.compare(hand, simulated)[0]


# drain voltages

@pytest.mark.parametrize("vop, vlow", [(0.54, 0.5399), (0.54, 1e-6), (3.2999, 0.33)])
def test_points_just_inside_their_limits_pass(vop, vlow):
    assert droop_handcalc.check_points(vop, vlow) == (vop, vlow)


@pytest.mark.parametrize("vop, vlow", [(0.54, 0.54), (0.33, 0.54), (0.54, 0.0), (3.3, 0.33), (0.54, math.nan)])
def test_points_at_or_past_their_limits_fail(vop, vlow):
    with pytest.raises(DesignError, match="must satisfy 0 < vlow < vop < 3.3 V"):
        droop_handcalc.check_points(vop, vlow)


@pytest.mark.parametrize("words", [["--vlow", "0.54"], ["--vop", "0.33", "--vlow", "0.54"], ["--vlow", "-0.1"],
                                   ["--vop", "3.3"], ["--vop", "abc"]])
def test_cli_refuses_bad_points_with_one_line(root, tmp_path, monkeypatch, capsys, words):
    status, error = run_cli(root, monkeypatch, capsys, *words, "--out", str(tmp_path / "run"))
    assert status == 2 and error.startswith("docladder: ") and error.count("\n") == 1
    assert not (tmp_path / "run").exists()


# hand calculation on the small table

def test_chain_carries_ibias_at_vop_with_both_pieces_equal(small_table, tail):
    hand = droop_handcalc.hand_droop(small_table, tail, IBIAS, 0.54, 0.33)
    gate, middle = hand["gate_v"], hand["middle_op_v"]
    bottom = droop_handcalc.piece_current(small_table, tail, gate, middle, 0.0)
    top = droop_handcalc.piece_current(small_table, tail, gate - middle, 0.54 - middle, middle)
    assert hand["current_a"] == pytest.approx(IBIAS, rel=1e-9)
    assert bottom == pytest.approx(IBIAS, rel=1e-9) and top == pytest.approx(IBIAS, rel=1e-9)
    assert 0 < hand["middle_low_v"] < middle < 0.1


def test_droop_grows_as_the_low_point_falls(small_table, tail):
    droops = [droop_handcalc.hand_droop(small_table, tail, IBIAS, 0.54, vlow)["droop_pct"] for vlow in (0.45, 0.33, 0.25)]
    assert 0 < droops[0] < droops[1] < droops[2]


def test_piece_reads_the_table_on_its_points_and_nothing_at_zero(small_table, tail):
    width, scale = small_table.width_of(tail)
    tabled = scale * small_table.lookup("id", width, tail.piece_l, 1.0, 0.5, 0.0)
    assert droop_handcalc.piece_current(small_table, tail, 1.0, 0.5, 0.0) == pytest.approx(tabled, rel=1e-12)
    assert droop_handcalc.piece_current(small_table, tail, 1.0, 0.0, 0.0) == 0.0


def test_piece_past_the_table_fails(small_table, tail):
    with pytest.raises(DesignError, match="VDS = 3.31 V lies outside 0 to 3.3 V"):
        droop_handcalc.piece_current(small_table, tail, 1.0, 3.31, 0.0)


# reading between the VDS points

def test_through_follows_a_saturating_curve_from_its_ends():
    start, linear, amplitude, decay, h = 1e-6, 1e-8, 2e-7, 20.0, 0.2

    def curve(x):
        return start + linear * x + amplitude * (1 - math.exp(-decay * x))

    def slope(x):
        return linear + amplitude * decay * math.exp(-decay * x)

    for x in np.linspace(0, h, 9):
        value = droop_handcalc.through(x, h, curve(0), slope(0), curve(h), slope(h))
        assert value == pytest.approx(curve(x), rel=1e-9)


@pytest.mark.parametrize("coefficients", [(0.0, 2e-5, -4e-5, 0.0), (1e-6, 1e-7, 2e-7, 5e-7)])
def test_through_is_exact_for_a_parabola_and_a_rising_slope(coefficients):
    polynomial = np.polynomial.Polynomial(coefficients)
    slope, h = polynomial.deriv(), 0.1
    for x in np.linspace(0, h, 9):
        value = droop_handcalc.through(x, h, polynomial(0), slope(0), polynomial(h), slope(h))
        assert value == pytest.approx(polynomial(x), rel=1e-9, abs=1e-18)


# inputs

def test_missing_table_fails_with_the_sweep_to_run(tmp_path, tail):
    with pytest.raises(DesignError, match="no gm/id table at tt; run make gmid-reduced"):
        droop_handcalc.read_table(tmp_path, tail)


def test_table_without_the_piece_length_fails(tmp_path, cases, tail):
    folder = table_copy(cases, tmp_path / "tables", length_um=[1.0, 14.0])
    with pytest.raises(DesignError, match="lengths 1, 14 um hold no 20 um, the tail's piece length"):
        droop_handcalc.read_table(folder, tail)


def test_table_with_the_piece_length_reads(cases, tmp_path, tail):
    assert droop_handcalc.read_table(table_copy(cases, tmp_path / "tables"), tail).device == "nfet_g5v0d10v5"


def test_table_of_another_device_fails(tmp_path, cases, tail):
    folder = table_copy(cases, tmp_path / "tables", device="pfet_g5v0d10v5")
    with pytest.raises(DesignError, match="a table of pfet_g5v0d10v5 at tt, not of nfet_g5v0d10v5 at tt"):
        droop_handcalc.read_table(folder, tail)


def test_tail_of_three_pieces_fails(cases):
    with pytest.raises(DesignError, match=r"the tail \(6 / 60 um\) is drawn as 3 pieces"):
        droop_handcalc.tail_of(gm_unit.read_sizes(cases / "sizes_tail_60.toml"))


def garbled(tmp_path, cases):
    folder = tmp_path / "tables"
    folder.mkdir()
    (folder / "nfet_g5v0d10v5_tt.npz").write_text("not a table\n")
    return ["--tables", str(folder)]


@pytest.mark.parametrize("inputs, message", [
    (lambda tmp_path, cases: ["--tables", str(tmp_path / "none")], "no gm/id table at tt"),
    (garbled, "not a gm/id table"),
    (lambda tmp_path, cases: ["--tables", str(table_copy(cases, tmp_path / "tables", length_um=[1.0, 14.0]))],
     "hold no 20 um"),
    (lambda tmp_path, cases: ["--sizes", str(cases / "binary.toml")], "not a text file"),
    (lambda tmp_path, cases: ["--sizes", str(cases / "sizes_tail_60.toml")], "drawn as 3 pieces"),
])
def test_cli_refuses_a_missing_or_garbled_input_with_one_line(root, cases, tmp_path, monkeypatch, capsys, inputs,
                                                              message):
    status, error = run_cli(root, monkeypatch, capsys, *inputs(tmp_path, cases), "--out", str(tmp_path / "run"))
    assert status == 2 and error.startswith("docladder: ") and error.count("\n") == 1
    assert message in error
    assert not (tmp_path / "run").exists()
