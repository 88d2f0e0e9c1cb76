import json
import math
from collections import Counter

import pytest
from conftest import edited_copy

from docladder import capacitors as caps
from docladder import cli, kit
from docladder.errors import DesignError

REPORT = "design/lpf5_8k/capacitors.json"
SPEC = "spec/lpf5_8k.toml"
SIZES = "design/lpf5_8k/gm_unit_adopted.toml"
UNIT = caps.unit_ff()
METAL3 = {"area_af_um2": 12.37, "perimeter_af_um": 40.99}
# the cells' share of each node's parasitics as the provisional cmfb gave it, in pF
CELLS_PF = [0.459591, 0.449099, 0.449099, 0.449099, 0.443947]


def committed(root):
    return json.loads((root / REPORT).read_text())


def inputs(root):
    return dict(report_path=root / REPORT, spec_file=root / SPEC, sizes_file=root / SIZES)


# unit counts

def test_unit_is_the_kit_model_of_20_um():
    assert UNIT == pytest.approx(kit.mim_unit_ff(20, 20), rel=1e-12)
    assert UNIT == pytest.approx(812.045, rel=1e-6)


@pytest.mark.parametrize("rest_um, expected", [
    (12.0, caps.Half(10, (12.0,))),
    (5.0, caps.Half(10, (5.0,))),
    (19.99, caps.Half(10, (19.99,))),
    (19.996, caps.Half(11, ())),
])
def test_split_into_whole_units_and_one_fraction(rest_um, expected):
    assert caps.split(10 * UNIT + caps.unit_ff(rest_um)) == expected


def test_remainder_under_a_5_um_unit_is_shared_by_two_fractions():
    half_ff = 10 * UNIT + caps.unit_ff(4.99)
    half = caps.split(half_ff)
    assert half.whole == 9
    assert len(half.fractions) == 2 and half.fractions[0] == half.fractions[1] >= 5
    assert caps.drawn_ff(half) / 2 == pytest.approx(half_ff, abs=0.5)


def test_whole_number_of_units_takes_no_fraction():
    assert caps.split(10 * UNIT) == caps.Half(10, ())
    assert caps.split(10 * UNIT + 0.1) == caps.Half(10, ())


def test_half_below_a_5_um_unit_fails():
    with pytest.raises(DesignError, match="^a half of 100.0 fF is smaller than a 5 um unit$"):
        caps.split(100.0)


def test_counts_for_known_parasitics(root):
    rows = caps.sizing(CELLS_PF, root / SPEC, root / SIZES)
    scale_pf = 1.25e-6 / (2 * math.pi * 8000) * 1e12
    g = (1.146813, 1.371213, 1.975003, 1.371213, 1.146813)
    assert [row["ideal_pf"] for row in rows] == pytest.approx([value * scale_pf for value in g], rel=1e-6)
    assert rows[0]["ideal_pf"] == pytest.approx(28.5189, abs=1e-4)
    assert [(row["whole"], row["fractions_um"]) for row in rows] == [
        (16, [12.27, 12.27]), (20, [13.29]), (29, [17.76]), (20, [13.29]), (16, [18.71])]
    for row in rows:
        assert row["cpar_pf"] == pytest.approx(row["cells_pf"] + row["load_pf"] + row["bottom_pf"], rel=1e-12)
        assert row["drawn_pf"] + row["cpar_pf"] == pytest.approx(row["ideal_pf"], rel=caps.TOLERANCE)
    assert [row["load_pf"] for row in rows] == [0, 0, 0, 0, 0.5]


def test_bottom_plates_of_one_half_load_each_side(root):
    rows = caps.sizing([0.0] * 5, root / SPEC, root / SIZES)
    first = rows[0]
    lengths = [20.0] * first["whole"] + first["fractions_um"]
    side_ff = sum((20 * length * 12.37 + 2 * (20 + length) * 40.99) / 1000 for length in lengths)
    assert first["bottom_pf"] == pytest.approx(side_ff / 2 / 1000, rel=1e-9)
    assert first["cpar_pf"] == pytest.approx(first["bottom_pf"], rel=1e-12)


@pytest.mark.parametrize("ratio", [1.00201, 0.99799])
def test_drawn_value_just_past_the_bound_fails(ratio):
    with pytest.raises(DesignError, match=r"^C3: drawn .* pF misses its target 10.0000 pF by [-+]0.201 %, more than 0.2 %$"):
        caps.check_error(10000.0, 10000.0 * ratio, 3)


@pytest.mark.parametrize("ratio", [1.00199, 0.99801])
def test_drawn_value_just_inside_the_bound_passes(ratio):
    assert abs(caps.check_error(10000.0, 10000.0 * ratio, 3)) < caps.TOLERANCE


def test_whole_units_alone_miss_the_bound(root):
    for row in caps.sizing(CELLS_PF, root / SPEC, root / SIZES):
        target_ff = row["target_pf"] * 1000
        drawn = 2 * round(target_ff / 2 / UNIT) * UNIT
        with pytest.raises(DesignError, match=f"^C{row['node']}: drawn"):
            caps.check_error(target_ff, drawn, row["node"])


def test_parasitics_above_the_ideal_capacitance_fail(root):
    with pytest.raises(DesignError, match="^C1: the node's parasitics of 40.000 pF exceed"):
        caps.sizing([40.0, 0.5, 0.5, 0.5, 0.5], root / SPEC, root / SIZES)


def test_wrong_count_of_parasitics_fails(root):
    with pytest.raises(DesignError, match="^4 node parasitics for a ladder of 5 nodes$"):
        caps.sizing([0.5] * 4, root / SPEC, root / SIZES)


# kit's metal3 coefficients

def test_metal3_coefficients_of_the_kit():
    assert kit.metal3_coefficients() == METAL3


def tech(tmp_path, monkeypatch, text):
    path = tmp_path / kit.TECH
    path.parent.mkdir(parents=True)
    path.write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def test_metal3_coefficients_come_from_the_default_variant_of_the_first_style(tmp_path, monkeypatch):
    tech(tmp_path, monkeypatch, "\n".join([
        "tech", " format 35", "end", "extract", " style ngspice variants (),(si),(hrhc)", " variants (hrhc)",
        " defaultareacap allm3 metal3 16.3", " defaultperimeter allm3 metal3 47.38", " variants (),(si)",
        " defaultareacap allm3 metal3 12.37", " defaultperimeter allm3 metal3 40.99", " variants *",
        " style other", " defaultareacap allm3 metal3 99", "end", ""]))
    assert kit.metal3_coefficients() == METAL3


def test_tech_file_without_metal3_fails_with_one_line(tmp_path, monkeypatch):
    tech(tmp_path, monkeypatch, "extract\n style ngspice variants ()\n defaultareacap allm3 metal3 12.37\nend\n")
    with pytest.raises(DesignError, match="sky130A.tech: no defaultperimeter of metal3 in the first extraction style$"):
        kit.metal3_coefficients()


def test_missing_tech_file_fails_with_one_line(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(DesignError, match="sky130A.tech: no such Magic tech file$"):
        kit.metal3_coefficients()


# array plan

HALVES = [caps.Half(16, (12.27, 12.27)), caps.Half(20, (13.29,)), caps.Half(29, (17.76,)), caps.Half(4, (10.0,)),
          caps.Half(3, ())]


@pytest.mark.parametrize("half", HALVES)
def test_every_unit_is_placed_once_in_a_ring_of_dummies(half):
    array = caps.plan(half)
    places = [(unit.row, unit.column) for unit in array.units]
    assert len(places) == len(set(places)) == (array.rows + 2) * (array.columns + 2)
    assert abs(array.rows - array.columns) <= 1
    for unit in array.units:
        if unit.row in (0, array.rows + 1) or unit.column in (0, array.columns + 1):
            assert unit.half == "D", unit.name
    assert len({unit.name for unit in array.units}) == len(array.units)


@pytest.mark.parametrize("half", HALVES)
def test_halves_are_balanced_and_interleaved(half):
    array = caps.plan(half)
    for name in ("A", "B"):
        assert Counter(unit.length for unit in array.of(name)) == Counter(half.lengths())
    kinds = {(unit.row, unit.column): unit.half for unit in array.units}
    for (row, column), kind in kinds.items():
        if kind in "AB":
            assert kinds[row, column + 1] != kind and kinds[row + 1, column] != kind


@pytest.mark.parametrize("half", HALVES)
def test_dummies_sit_on_vss_and_halves_are_anti_parallel(half):
    array = caps.plan(half)
    assert {unit.plates for unit in array.of("D")} == {("VSS", "VSS")}
    assert {unit.plates for unit in array.of("A")} == {("P", "N")}
    assert {unit.plates for unit in array.of("B")} == {("N", "P")}
    assert {unit.length for unit in array.of("D")} == {20.0}


def test_netlist_repeats_the_unit(root):
    row = committed(root)["nodes"][0]
    text = caps.netlist(1, row, REPORT)
    lines = text.splitlines()
    assert lines[1].startswith("* generated by docladder capacitors netlist from design/lpf5_8k/capacitors.json")
    assert ".subckt cap_c1 P N VSS" in lines
    units = [line.split() for line in lines if line.startswith("X")]
    assert len(units) == (row["rows"] + 2) * (row["columns"] + 2)
    assert all(words[3] == caps.MIM and words[4] == "w=20" and words[5].startswith("l=") for words in units)
    per_half = row["whole"] + len(row["fractions_um"])
    assert Counter(tuple(words[1:3]) for words in units) == {
        ("P", "N"): per_half, ("N", "P"): per_half, ("VSS", "VSS"): row["dummies"]}
    assert " m=" not in text and "mult" not in text


# report

def test_report_matches_the_counts_of_its_parasitics(root):
    rows = caps.planned(**inputs(root))
    report = committed(root)
    assert report["generated_by"].startswith("python3 -m docladder.cli capacitors estimate")
    for row, recorded in zip(rows, report["nodes"]):
        assert row["drawn_pf"] == pytest.approx(recorded["drawn_pf"], rel=1e-12)


@pytest.mark.parametrize("case, message", [
    ("capacitors_cut.json", r"capacitors_cut.json: not JSON \("),
    ("binary.toml", "binary.toml: not a text file, so not a capacitor report$"),
    ("missing.json", "missing.json: no such capacitor report$"),
])
def test_garbled_or_missing_report_fails_with_one_line(cases, case, message):
    with pytest.raises(DesignError, match=message) as error:
        caps.read_report(cases / case)
    assert "\n" not in str(error.value)


def test_report_without_counts_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"nodes": [{"node": 1, "cells_pf": 0.5}]}\n')
    with pytest.raises(DesignError, match="report.json: needs nodes, each with cells_pf, whole and fractions_um$"):
        caps.read_report(path)


def test_stale_report_fails(tmp_path, root):
    path = edited_copy(root / REPORT, tmp_path / "report.json", '"whole": 16', '"whole": 17')
    with pytest.raises(DesignError, match=r"C1 records 17 units and .* run docladder capacitors estimate$"):
        caps.planned(path, root / SPEC, root / SIZES)


def test_netlist_command_with_a_garbled_report_exits_2(cases, tmp_path, capsys):
    status = cli.main(["capacitors", "netlist", "--report", str(cases / "capacitors_cut.json"),
                       "--out", str(tmp_path / "cells")])
    error = capsys.readouterr().err
    assert status == 2
    assert error.startswith("docladder: ") and error.count("\n") == 1
    assert not (tmp_path / "cells").exists()


# parasitic estimate

def test_ladder_connects_twelve_cells():
    cells = caps.connections(5)
    assert len(cells) == 12
    for k, (outputs, gates) in {1: (4, 2), 2: (2, 2), 3: (2, 2), 4: (2, 2), 5: (2, 2)}.items():
        pair = {f"n{k}p", f"n{k}n"}
        assert sum(set(out) == pair for _, _, out in cells) == outputs, k
        assert sum(set(into) == pair for _, into, _ in cells) == gates, k
    assert sum(into == ("inp", "inn") for _, into, _ in cells) == 2


def test_estimate_counts_each_node_by_hand(cases, root, tmp_path):
    cells = caps.estimate(tmp_path, root / SPEC, root / SIZES, cases / "gm_unit_capacitors.spice",
                          cases / "cmfb_capacitors.spice", cases / "lpf5_8k_no_ground.toml")
    # outputs 100 fF and gates 30 fF a side, halved across the pair; the cmfb adds 1 pF plus 200 fF halved
    assert cells == pytest.approx([1.33, 1.23, 1.23, 1.23, 1.23], rel=1e-4)


def test_estimate_counts_the_grounded_units(cases, root, tmp_path):
    cells = caps.estimate(tmp_path, root / SPEC, root / SIZES, cases / "gm_unit_capacitors.spice",
                          cases / "cmfb_capacitors.spice", root / "design/lpf5_8k/lpf5_8k_adopted.toml")
    # two kit units on each side of node 1 add one unit across the node
    assert cells == pytest.approx([1.33 + caps.unit_ff() / 1000, 1.23, 1.23, 1.23, 1.23], rel=1e-4)


def test_missing_cmfb_fails_before_ngspice(root, tmp_path):
    with pytest.raises(DesignError, match="cmfb.spice: no such netlist$"):
        caps.estimate(tmp_path / "run", root / SPEC, root / SIZES, root / "cells/gm_unit.spice",
                      tmp_path / "cells/cmfb.spice")
    assert not (tmp_path / "run").exists()


def test_cmfb_netlist_of_another_cell_fails(cases, root, tmp_path):
    with pytest.raises(DesignError, match="gm_unit_capacitors.spice: no .subckt cmfb in the netlist$"):
        caps.estimate(tmp_path, root / SPEC, root / SIZES, root / "cells/gm_unit.spice",
                      cases / "gm_unit_capacitors.spice")


def test_estimate_command_without_cmfb_exits_2(tmp_path, capsys):
    status = cli.main(["capacitors", "estimate", "--cmfb", str(tmp_path / "cmfb.spice"),
                       "--out", str(tmp_path / "report.json"), "--run", str(tmp_path / "run")])
    error = capsys.readouterr().err
    assert status == 2
    assert error == f"docladder: {tmp_path / 'cmfb.spice'}: no such netlist\n"
    assert not (tmp_path / "report.json").exists()


# second opinion

def test_committed_netlists_agree_with_the_kit(root, tmp_path):
    lines, misses = caps.check(root / "cells", run=tmp_path, **inputs(root))
    assert misses == []
    lengths = {length for row in committed(root)["nodes"] for length in row["fractions_um"]}
    assert sum("kit model" in line for line in lines) == 5 + 1 + len(lengths)
    assert sum("area and perimeter" in line for line in lines) == 5 + 1 + len(lengths)
    assert sum(" to VSS: " in line for line in lines) == 10


@pytest.mark.parametrize("tolerance", [caps.MODEL_TOLERANCE, *caps.LIN_TOLERANCE.values()])
@pytest.mark.parametrize("sign", [1, -1])
def test_comparison_just_past_its_tolerance_misses(tolerance, sign):
    _, miss = caps.compare("cap_c3", 1000 * (1 + sign * (tolerance + 1e-5)), 1000.0, tolerance, "kit model")
    assert miss.startswith("cap_c3 differs from kit model by ")
    _, miss = caps.compare("cap_c3", 1000 * (1 + sign * (tolerance - 1e-5)), 1000.0, tolerance, "kit model")
    assert miss is None


@pytest.mark.parametrize("value, missed", [(1.001, True), (-1.001, True), (0.999, False), (-0.999, False)])
def test_stray_capacitance_to_vss_just_past_1_ff_misses(value, missed):
    _, miss = caps.stray("cap_c2", "N", value)
    assert (miss == f"cap_c2 carries {value:.3f} fF from N to VSS, more than 1 fF") if missed else miss is None


def test_a_unit_counted_twice_a_half_left_out_and_a_dummy_on_a_plate_fail(root, tmp_path):
    folder = tmp_path / "cells"
    folder.mkdir()
    for k in range(1, 6):
        (folder / f"cap_c{k}.spice").write_text((root / f"cells/cap_c{k}.spice").read_text())
    first = (folder / "cap_c1.spice").read_text()
    twice = next(line for line in first.splitlines() if line.startswith("XA_1_1 "))
    (folder / "cap_c1.spice").write_text(first.replace(twice, f"{twice}\n{twice.replace('XA_1_1', 'XA_1_1x')}"))
    third = (folder / "cap_c3.spice").read_text()
    (folder / "cap_c3.spice").write_text("\n".join(line for line in third.splitlines() if not line.startswith("XB_")))
    edited_copy(root / "cells/cap_c5.spice", folder / "cap_c5.spice", "XD_0_0 VSS VSS", "XD_0_0 P VSS")
    lines, misses = caps.check(folder, run=tmp_path / "run", **inputs(root))
    named = " ".join(misses)
    assert "cap_c1 differs from kit model by +2.9" in named
    assert "cap_c1 differs from area and perimeter" in named
    assert "cap_c3 differs from kit model by -50.0" in named
    assert "cap_c5 carries 812.0" in named and "from P to VSS" in named
    assert "cap_c2" not in named and "cap_c4" not in named
    assert len(misses) == 5


def test_check_of_a_missing_netlist_fails_before_ngspice(root, tmp_path):
    with pytest.raises(DesignError, match="cap_c1.spice: no such netlist$"):
        caps.check(tmp_path, run=tmp_path / "run", **inputs(root))
    assert not (tmp_path / "run").exists()
