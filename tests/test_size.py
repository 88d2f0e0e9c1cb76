import math
import pickle
from types import SimpleNamespace

import klayout.db
import numpy as np
import pytest
from conftest import edited_copy

from docladder import gmid, ngspice, render, size, sizing
from docladder.cells import gm_unit
from docladder.errors import DesignError
from docladder.optimize import check_point
from docladder.proto import synthesise
from docladder.spec import read_spec

HAND_START = "design/gm_unit/hand_start.toml"
HAND = {"gm_target_us": 1.25, "input_w": 20, "input_l": 14, "degen_l": 20, "tail_w": 24, "tail_l": 40,
        "source_w": 8, "source_l": 20, "cascode_w": 16, "cascode_l": 4}


def test_space_keeps_to_the_specification_on_its_grid(root):
    spec = read_spec(root / "spec/lpf5_8k.toml")
    for parameter in size.space(spec):
        low, high = spec.search[parameter.name]
        assert low <= parameter.low < parameter.high <= high
        steps = (parameter.high - parameter.low) / parameter.step
        assert abs(steps - round(steps)) < 1e-9


def test_the_search_reaches_past_one_piece_for_the_degeneration_and_the_tails(root):
    spec = read_spec(root / "spec/lpf5_8k.toml")
    highs = {parameter.name: parameter.high for parameter in size.space(spec)}
    assert highs["degen_l"] > 20 and highs["tail_l"] > 20


def test_the_hand_start_is_a_start_point_of_the_search(root):
    spec = read_spec(root / "spec/lpf5_8k.toml")
    params = size.params_of(root / HAND_START, root / HAND_START)
    assert params == HAND
    check_point(size.space(spec), params)


def test_written_sizes_read_back_as_the_hand_start(tmp_path, root):
    hand = gm_unit.read_sizes(root / HAND_START)
    path = tmp_path / "sizes.toml"
    path.write_text(size.sizes_text(HAND, size.held(hand), HAND_START))
    assert path.read_text().startswith("# gm_unit sizes, written by docladder size")
    written = gm_unit.read_sizes(path)
    for group in gm_unit.GROUPS:
        mine, theirs = written.devices[group], hand.devices[group]
        assert (mine.kind, mine.w, mine.l, mine.nf, mine.pieces) == (theirs.kind, theirs.w, theirs.l, theirs.nf, theirs.pieces)
    assert (written.vtune, written.segments, written.bias) == (hand.vtune, hand.segments, hand.bias)
    assert written.lead_um == hand.lead_um == 5.0


def test_written_sizes_carry_the_trial_and_keep_the_start(tmp_path, root):
    hand = gm_unit.read_sizes(root / HAND_START)
    params = dict(HAND, degen_l=20.5, tail_l=60.5, gm_target_us=1.1)
    path = tmp_path / "sizes.toml"
    path.write_text(size.sizes_text(params, size.held(hand), HAND_START))
    written = gm_unit.read_sizes(path)
    assert (written.devices["degen"].l, written.devices["degen"].pieces) == (20.5, 2)
    assert (written.devices["tail"].l, written.devices["tail"].pieces) == (60.5, 4)
    assert written.devices["degen"].w == 0.42 and written.bias["gm_target"] == pytest.approx(1.1e-6)
    assert size.params_of(path, root / HAND_START) == params


@pytest.mark.parametrize("old, new, name", [
    ("w = 16\nl = 4\nnf = 2", "w = 16\nl = 4\nnf = 4", "fingers"),
    ("w = 0.42\nl = 20", "w = 0.84\nl = 20", "degen_w"),
    ("band1 = 2", "band1 = 3", "segments"),
    ("nominal_band = 1", "nominal_band = 2", "segments"),
    ("top = 2.95", "top = 2.9", "vtune"),
    ("cascode_head = 0.65", "cascode_head = 0.7", "cascode_head"),
    ("ibias = 1.28e-6", "ibias = 1.25e-6", "ibias"),
    ("side_um = 5.0", "side_um = 6", "lead_um"),
])
def test_a_start_that_changes_what_the_search_holds_is_refused(tmp_path, root, old, new, name):
    path = edited_copy(root / HAND_START, tmp_path / "sizes.toml", old, new)
    with pytest.raises(DesignError, match=f"{name} is .* where the search holds"):
        size.params_of(path, root / HAND_START)


def test_filter_area_by_hand(root):
    spec = read_spec(root / "spec/lpf5_8k.toml")
    capacitance = 7.011056 * 1.25e-6 / (2 * math.pi * 8000)
    expected = 12 * 3000 + 1.5 * capacitance / 2e-15 + 40000
    assert size.filter_area_um2(spec, 1.25e-6, 3000) == pytest.approx(expected, rel=1e-5)


@pytest.mark.xfail(strict=True, reason="listed miss: the area is the generator's bounds, 122.93 x 57.80 um on the hand "
                                       "start, but the GDS that Magic writes spans 123.45 x 58.055 um with its hvi")
def test_cell_area_is_the_drawn_cells(tmp_path, root):
    from docladder.layout import gm_unit as layout

    sizes = root / HAND_START
    drawn = klayout.db.Layout()
    drawn.read(str(layout.build(sizes, tmp_path)["gds"]))
    box = drawn.top_cell().dbbox()
    # a 5 nm grid step on each edge
    assert size.cell_area_um2(gm_unit.read_sizes(sizes)) == pytest.approx(box.width() * box.height(),
                                                                          abs=0.005 * (box.width() + box.height()))


def test_every_cell_adds_a_quarter_of_its_noise_power_at_low_frequency():
    weight = sizing.ladder_noise_weight(synthesise("cheby", 5, 0.1, 8000.0), [10.0])
    assert weight[0] == pytest.approx(12 * 0.25, rel=1e-3)


# corners of the kit's resistors and capacitors

@pytest.mark.parametrize("corner, parts", [("tt", ["nom", "nom"]), ("ss_hot", ["high", "high"]),
                                           ("ff_cold", ["low", "low"])])
def test_each_corner_loads_its_own_capacitors(root, corner, parts):
    assert size.kit_corner(root / "signoff/lpf5_8k.limits.toml", corner) == parts


def test_a_corner_the_limits_do_not_name_or_a_bad_part_is_refused(tmp_path, root):
    with pytest.raises(DesignError, match="no \\[\\[corner\\]\\] named nokit"):
        size.kit_corner(root / "signoff/lpf5_8k.limits.toml", "nokit")
    limits = edited_copy(root / "signoff/lpf5_8k.limits.toml", tmp_path / "limits.toml", 'cap = "high"', 'cap = "nokit"')
    with pytest.raises(DesignError, match="has cap = 'nokit'; one of typical, high, low"):
        size.kit_corner(limits, "ss_hot")
    with pytest.raises(DesignError, match="no such limits file"):
        size.kit_corner(tmp_path / "absent.toml", "tt")


# tables against the search

def tables_of(first, last):
    table = SimpleNamespace(data={"length_um": np.array([first, 20.0, last])}, path="build/gmid/table.npz")
    return SimpleNamespace(get=lambda kind, corner: table)


@pytest.mark.parametrize("first, last", [(1.0, 80.0), (0.5, 100.0)])
def test_tables_that_reach_every_searched_length_are_taken(root, first, last):
    size.check_tables(read_spec(root / "spec/lpf5_8k.toml"), tables_of(first, last))


@pytest.mark.parametrize("first, last, group", [(1.0, 79.9, "tail_l"), (1.1, 80.0, "cascode_l"), (1.0, 40.0, "degen_l")])
def test_tables_short_of_a_searched_length_are_refused(root, first, last, group):
    with pytest.raises(DesignError, match=f"do not cover {group}"):
        size.check_tables(read_spec(root / "spec/lpf5_8k.toml"), tables_of(first, last))


# the bench run of a trial, with ngspice's answer written in by the test

FIGURES = {"idd_ua": 2.48, "gm_us": 1.21, "gm_tune_ratio": 2.4, "band_v": 1, "vtune_v": 2.43, "tune_ok": 1,
           "vn_in_uvrms": 23.7, "vn_in_nv": 275.0, "a_dc": 2374.0, "phase_deg_7k": -0.001, "lead_ns": -13.8,
           "thd_pct": 0.12, "tuned_ok": 1, "a_dc_tuned": 2290.0, "range_low_ok": 1, "range_high_ok": 0, "gm_cm_pct": 0.4}


@pytest.fixture
def bench_run(monkeypatch, root):
    """size.simulate with the bench text and ngspice replaced; returns what the run was given."""
    monkeypatch.chdir(root)
    given = {"figures": dict(FIGURES), "spectrum": "100 1e-7\n1000 5e-8\n10000 4e-8\n"}

    def bench(name, sizes_file, spec_file, limits_file, spectrum=None):
        given["bench"] = (name, spectrum)
        return "* title\n* bench body\n"

    def run(folder, deck, timeout=None, **options):
        given["deck"] = (folder / deck).read_text()
        if given["spectrum"] is not None:
            (folder / "spectrum.txt").write_text(given["spectrum"])
        return "".join(f"{name} = {value}\n" for name, value in given["figures"].items())

    monkeypatch.setattr(render, "bench", bench)
    monkeypatch.setattr(ngspice, "run", run)
    return given


def test_a_trial_reads_the_figures_it_needs_and_its_spectrum(tmp_path, root, bench_run):
    spec = read_spec(root / "spec/lpf5_8k.toml")
    figures = size.simulate(spec, root / HAND_START, tmp_path, "ss_hot")
    assert bench_run["bench"] == ("gm_unit", "spectrum.txt")
    assert {name: figures[name] for name in size.BENCH_FIGURES} == {name: FIGURES[name] for name in size.BENCH_FIGURES}
    assert "gm_cm_pct" not in figures and figures["filter_noise_uvrms"] > 0
    deck = bench_run["deck"].splitlines()
    assert deck[1].endswith(" ss") and deck[2].endswith("parameters_res_high.spice")
    assert deck[3].endswith("parameters_cap_high.spice") and deck[4] == ".temp 85"
    assert "* title" not in deck and "* bench body" in deck
    assert (tmp_path / "ss_hot" / "cells.spice").read_text().count("\nXMTP") == 2


@pytest.mark.parametrize("name", ["tuned_ok", "range_low_ok", "a_dc"])
def test_a_trial_whose_bench_leaves_out_a_figure_fails(tmp_path, root, bench_run, name):
    del bench_run["figures"][name]
    with pytest.raises(DesignError, match=f"no figure {name}"):
        size.simulate(read_spec(root / "spec/lpf5_8k.toml"), root / HAND_START, tmp_path, "tt")


@pytest.mark.parametrize("text, message", [(None, "no readable input noise spectrum"),
                                           ("100 1e-7 x\n", "no readable input noise spectrum"),
                                           ("100\n1000\n", "not a frequency and a density"),
                                           ("100 nan\n1000 1e-7\n", "negative or not finite")])
def test_a_missing_or_garbled_spectrum_fails(tmp_path, root, bench_run, text, message):
    bench_run["spectrum"] = text
    with pytest.raises(DesignError, match=message):
        size.simulate(read_spec(root / "spec/lpf5_8k.toml"), root / HAND_START, tmp_path, "tt")


def test_the_trial_scorer_crosses_to_a_worker_process():
    evaluator = size.Evaluator("spec/lpf5_8k.toml", "build/gmid", HAND_START)
    copy = pickle.loads(pickle.dumps(evaluator))
    assert (copy.spec_file, copy.tables_folder, copy.base) == ("spec/lpf5_8k.toml", "build/gmid", HAND_START)


# the model of the band-switched degeneration

class Triode:
    """A stand-in triode table: conductance and noise that rise with VG - VS, no body effect."""

    data = {"width_um": np.array([0.42, 10.0]), "frequency": np.array([10.0, 100.0]), "vds": np.array([0.1, 3.3])}
    width_of = gmid.Table.width_of

    def triode(self, width, length, vgs, vsb):
        return 1e-7 * width * (20.0 / length) * max(vgs - 0.8, 0.0)

    def noise(self, kind, width, length, vgs, vsb, frequency, vds=None):
        return 1e-26 * width * (20.0 / length) * max(vgs - 0.8, 0.0) * (100.0 / frequency)


def cell(root, held=0.0):
    sizes = gm_unit.read_sizes(root / HAND_START)
    pair = {"gm": 16e-6, "gmbs": 5e-6, "gds": 1e-8}
    devices = {**sizes.devices, "input_op": pair, "tail_op": {"gds": held}}
    return sizing.CellPoint("tt", sizes, devices, 0.5, Triode())


def test_each_band_switches_in_its_units(root):
    point = cell(root)
    one = Triode().triode(0.42, 20.0, 2.4 - 0.5, 0.5)
    for band, units in enumerate((1, 2, 3, 4)):
        conductance, noise = point.degeneration(2.4, band)
        assert conductance == pytest.approx(units * one)
        assert noise[0] == pytest.approx(units * Triode().noise("sid0", 0.42, 20.0, 1.9, 0.5, 10.0))


def test_a_unit_in_series_carries_half_a_devices_current(root):
    point = cell(root)
    across = sizing.degeneration_current(point, 2.4, 3, 0.52, 0.48)
    # four units of two devices each; the stand-in has no body effect, so the integral is exact
    expected = 4 * 0.5 * 1e-7 * 0.42 * 0.04 * (2.4 - 0.5 - 0.8)
    assert across == pytest.approx(expected, rel=1e-9)


class Charges(Triode):
    """A stand-in table that gives each charge derivative its own value per finger of 1 um."""

    values = {"capbs": 7e-15, "cdd": 70e-15, "capbd": 2e-15, "css": 10e-15}

    def lookup(self, quantity, width, length, vgs, vds, vsb):
        return self.values[quantity] * width


def test_the_source_node_carries_junctions_tail_drain_the_bands_channels_and_the_lead(root):
    point = cell(root)
    point.table_n = Charges()
    point.devices["input_op"] = sizing.Operated(point.devices["input"], 1.1, 1.1, 0.5)
    point.devices["tail_op"] = sizing.Operated(point.devices["tail"], 0.9, 0.5, 0.0)
    # the pair is four fingers of 5 um, the tail one of 24 um, read at the table's 10 um and scaled, and each
    # degeneration device one of 0.42 um; the lead is a 5.5 um MIM, 2 fF/um2 on 5.65 um a side in the kit
    lead = 2e-15 * 5.65**2
    fixed = 4 * 5 * 7e-15 + 24 * (70e-15 + 2e-15) + 4 * 0.42 * 2e-15 + lead
    for band, units in enumerate((1, 2, 3, 4)):
        assert sizing.source_capacitance(point, 2.4, band) == pytest.approx(fixed + units * 0.42 * 10e-15)


def linear(root):
    """A cell whose Gm is a plain function of V_TUNE and band, for the tuning search."""
    point = cell(root)
    point.gm = lambda vtune, band: 1e-7 * (band + 1) * (vtune - 1.0)
    return point


@pytest.mark.parametrize("target, band, vtune, bracketed", [
    # band 0 reaches 0.195 uS at the top of 2.0 to 2.95 V
    (0.15e-6, 0, 2.5, True),
    (0.25e-6, 1, 2.25, True),
    (0.35e-6, 1, 2.75, True),
    (0.7e-6, 3, 2.75, True),
    # below band 0 at 2.0 V and past band 3 at 2.95 V
    (0.05e-6, 0, 2.0, False),
    (0.8e-6, 3, 2.95, False),
])
def test_the_lowest_band_that_reaches_the_target_is_tuned(root, target, band, vtune, bracketed):
    found = sizing.tune(linear(root), target, 2.0, 2.95)
    assert found[0] == band and found[1] == pytest.approx(vtune, abs=1e-6) and found[2] == bracketed


def test_a_gap_between_bands_is_not_bracketed(root):
    point = cell(root)
    point.gm = lambda vtune, band: 1e-7 * (4 * band + 1) * (vtune - 1.0)
    # band 0 tops out at 0.195 uS and band 1 starts at 0.5 uS
    assert sizing.tune(point, 0.3e-6, 2.0, 2.95) == (1, 2.0, False)
