import re
import shutil
import tomllib

import numpy as np
import pytest
from conftest import edited_copy

from docladder import cli, kit, ngspice, render, tune_handcalc
from docladder.cells import cell, tune_bias
from docladder.errors import DesignError
from docladder.figures import read_figures
from docladder.gmid import Table

ADOPTED = "design/lpf5_8k/tune_bias_adopted.toml"
ICTRL = "[ictrl]\nmin = 3.0e-7\nmax = 1.3e-6\n"
SPEC = "spec/lpf5_8k.toml"
LIMITS = "signoff/lpf5_8k.limits.toml"


def with_ictrl(tmp_path, root, text):
    return edited_copy(root / ADOPTED, tmp_path / "tune_bias_adopted.toml", ICTRL, text)


def beside_gm_unit(tmp_path, root, path):
    shutil.copy(root / "design/lpf5_8k/gm_unit_adopted.toml", tmp_path / "gm_unit_adopted.toml")
    return path


# data model

def test_adopted_sizes_read(root):
    sizes = tune_bias.read_sizes(root / ADOPTED)
    assert sizes.ictrl == {"min": 3.0e-7, "max": 1.3e-6}
    assert set(sizes.devices) == set(tune_bias.GROUPS)
    master = sizes.devices["master"]
    assert (master.kind, master.w, master.l, master.pieces, master.piece_l) == ("nfet", 23.6, 40.0, 2, 20.0)
    assert sizes.devices["replica_degen"].pieces == 1


def test_registry_knows_tune_bias(root):
    assert cell("tune_bias") is tune_bias


def test_points_run_from_min_to_max_evenly_in_log(root):
    points = tune_bias.read_sizes(root / ADOPTED).points()
    assert len(points) == tune_bias.POINTS
    assert points[0] == 3.0e-7 and points[-1] == 1.3e-6
    ratios = [high / low for low, high in zip(points, points[1:])]
    assert all(ratio == pytest.approx(ratios[0], rel=1e-3) for ratio in ratios)


def test_instances_in_netlist_order(root):
    rows = tune_bias.instances(tune_bias.read_sizes(root / ADOPTED))
    assert [row.name for row in rows] == [
        "MNBA", "MNBB", "MNV", "MRTA", "MRTB", "MCSA", "MCSB", "MQSA", "MQSB",
        "MQP", "MRI", "MRD", "MHS", "MHD", "MRC", "MTV",
        "MI0P", "MI0N", "MS0P", "MS0N", "MI1P", "MI1N", "MS1P", "MS1N"]
    nets = {row.name: (row.drain, row.gate, row.source, row.body) for row in rows}
    assert nets["MNBA"] == ("IBIAS", "IBIAS", "NB_1", "VSS") and nets["MNBB"] == ("NB_1", "IBIAS", "VSS", "VSS")
    assert nets["MRD"] == ("ICTRL", "ICTRL", "VSRC", "VSS")
    assert nets["MRI"] == ("VDD", "VCM", "VSRC", "VSS")
    assert nets["MRC"] == ("VCP", "VCP", "HEAD", "VDD")
    assert nets["MQP"] == ("VBPC", "VBPC", "VDD", "VDD")


@pytest.mark.parametrize("band", [0, 1])
def test_each_band_switch_takes_its_segment_to_the_vtune_node_or_vss(root, band):
    rows = {row.name: row for row in tune_bias.instances(tune_bias.read_sizes(root / ADOPTED))}
    inverter_p, inverter_n = rows[f"MI{band}P"], rows[f"MI{band}N"]
    upper, lower = rows[f"MS{band}P"], rows[f"MS{band}N"]
    assert inverter_p.gate == inverter_n.gate == f"BAND{band}"
    assert (inverter_p.source, inverter_n.source) == ("VDD", "VSS")
    assert upper.gate == lower.gate == inverter_p.drain == f"B{band}N"
    assert upper.drain == lower.drain == f"VSEG{band}"
    assert (upper.source, lower.source) == ("ICTRL", "VSS")
    assert (upper.device.kind, lower.device.kind) == ("pfet", "nfet")


@pytest.mark.parametrize("text, message", [
    ("", r"no \[ictrl\] table"),
    ("[ictrl]\nmin = 3.0e-7\n", r"\[ictrl\] needs max in A"),
    ("[ictrl]\nmax = 1.3e-6\n", r"\[ictrl\] needs min in A"),
    ("[ictrl]\nmin = 1.3e-6\nmax = 3.0e-7\n", r"\[ictrl\] needs min < max"),
    ("[ictrl]\nmin = 1.3e-6\nmax = 1.3e-6\n", r"\[ictrl\] needs min < max"),
    ("[ictrl]\nmin = 0.99e-9\nmax = 1.3e-6\n", r"\[ictrl\] min = 9.9e-10 A lies outside 1e-09 to 0.0001 A"),
    ("[ictrl]\nmin = 3.0e-7\nmax = 1.01e-4\n", r"\[ictrl\] max = 0.000101 A lies outside 1e-09 to 0.0001 A"),
    ("[ictrl]\nmin = nan\nmax = 1.3e-6\n", r"\[ictrl\] min = nan is not finite"),
    ("[ictrl]\nmin = \"0.3u\"\nmax = 1.3e-6\n", r"\[ictrl\] min takes a number in A, not '0.3u'"),
    ("[ictrl]\nmin = 3.0e-7\nmax = 1.3e-6\nmid = 6e-7\n", r"\[ictrl\]: unknown key mid; one of min, max"),
    ("ictrl = 5\n", "ictrl must be a table, not 5"),
])
def test_a_bad_ictrl_table_fails(tmp_path, root, text, message):
    with pytest.raises(DesignError, match=message):
        tune_bias.read_sizes(with_ictrl(tmp_path, root, text))


@pytest.mark.parametrize("low, high", [(1e-9, 2e-9), (9.99e-5, 1e-4)])
def test_ictrl_at_each_end_of_its_range_reads(tmp_path, root, low, high):
    sizes = tune_bias.read_sizes(with_ictrl(tmp_path, root, f"[ictrl]\nmin = {low!r}\nmax = {high!r}\n"))
    assert sizes.ictrl == {"min": low, "max": high}


def test_a_missing_device_fails(tmp_path, root):
    path = edited_copy(root / ADOPTED, tmp_path / "sizes.toml", "[device.head]\n", "[device.headroom]\n")
    with pytest.raises(DesignError, match=r"no \[device.head\] table"):
        tune_bias.read_sizes(path)


def test_a_device_of_the_wrong_kind_fails(tmp_path, root):
    old = '[device.replica_cascode]\nkind = "pfet"\n'
    path = edited_copy(root / ADOPTED, tmp_path / "sizes.toml", old, old.replace("pfet", "nfet"))
    with pytest.raises(DesignError, match="device replica_cascode: tune_bias draws it as a pfet, not an nfet"):
        tune_bias.read_sizes(path)


def test_an_unknown_device_fails(tmp_path, root):
    path = tmp_path / "sizes.toml"
    path.write_text((root / ADOPTED).read_text() + '\n[device.spare]\nkind = "nfet"\nw = 1\nl = 1\nnf = 1\n')
    with pytest.raises(DesignError, match=r"\[device\]: unknown key spare"):
        tune_bias.read_sizes(path)


@pytest.mark.parametrize("name, message", [("binary.toml", "not a text file"), ("missing.toml", "no such sizes file")])
def test_a_garbled_or_missing_sizes_file_fails(cases, name, message):
    with pytest.raises(DesignError, match=message):
        tune_bias.read_sizes(cases / name)


def test_cli_refuses_a_garbled_sizes_file_with_one_line(cases, tmp_path, capsys):
    status = cli.main(["netlist", "tune_bias", "--sizes", str(cases / "binary.toml"), "--out", str(tmp_path / "x.spice")])
    error = capsys.readouterr().err
    assert status == 2
    assert error.startswith("docladder: ") and error.count("\n") == 1
    assert not (tmp_path / "x.spice").exists()


def test_layout_of_tune_bias_is_refused_with_one_line(tmp_path, capsys):
    assert cli.main(["layout", "tune_bias", "--out", str(tmp_path / "layout")]) == 2
    assert capsys.readouterr().err == "docladder: tune_bias has no layout generator yet; one of gm_unit\n"


# rendering

def test_netlist_has_the_ports_in_order_and_only_kit_devices(root):
    text = render.netlist("tune_bias", root / ADOPTED)
    lines = text.splitlines()
    assert lines[1].startswith("* generated by docladder netlist from")
    assert "docladder/templates/tune_bias.spice.j2" in lines[1]
    assert lines[2] == ".subckt tune_bias " + " ".join(tune_bias.PORTS)
    body = [line for line in lines[3:] if not line.startswith(".ends")]
    assert body and all(re.match(r"XM\w+ (\S+ ){4}sky130_fd_pr__[np]fet_g5v0d10v5 ", line) for line in body)
    assert " m=" not in text
    assert all(float(re.search(r" l=([0-9.]+)", line)[1]) <= 20.0 for line in body)


def test_bench_prints_every_figure_the_configuration_judges(root):
    config = tomllib.loads((root / "signoff/lpf5_8k.toml").read_text())
    bench = render.bench("tune_bias", root / ADOPTED, root / SPEC, root / LIMITS)
    figures = {row["figure"].split(".", 1)[1] for row in config["spec"] if row["figure"].startswith("tune_bias.")}
    assert figures == {"fc_low_hz", "fc_high_hz", "monotonic", "band_overlap", "idd_ua", "supply_in_ua", "tail_ua",
                       "head_v"}
    for figure in figures:
        assert f'echo "{figure} = $&{figure}"' in bench, figure


def test_bench_reads_ictrl_from_the_sizes_file(tmp_path, root):
    path = beside_gm_unit(tmp_path, root, with_ictrl(tmp_path, root, "[ictrl]\nmin = 1e-7\nmax = 1.6e-6\n"))
    bench = render.bench("tune_bias", path, root / SPEC, root / LIMITS)
    assert ".param vcm=1.65 ibias=1.25e-06 ictrl=1e-07" in bench
    steps = re.findall(r"^alter iic dc = (\S+)$", bench, flags=re.M)
    assert steps == ["1e-07", "2e-07", "4e-07", "8e-07", "1.6e-06"] * 4


def test_bench_without_gm_unit_sizes_beside_it_fails(tmp_path, root):
    path = with_ictrl(tmp_path, root, ICTRL)
    with pytest.raises(DesignError, match="gm_unit_adopted.toml: no such sizes file"):
        render.bench("tune_bias", path, root / SPEC, root / LIMITS)


def test_bench_without_ibias_in_the_specification_fails(tmp_path, root):
    spec = edited_copy(root / SPEC, tmp_path / "spec.toml", "ibias_ua = 1.25\n", "")
    with pytest.raises(DesignError, match=r"\[supply\] has no ibias_ua"):
        render.bench("tune_bias", root / ADOPTED, spec, root / LIMITS)


# the bench's monotonic and range figures, on stand-ins without the kit: V_TUNE is a function
# of V(ICTRL) = ICTRL x 1 Mohm, and Gm is unit_gm per volt of V_TUNE above 1.5 V per unit on

TUNE_STAND_IN = """
.subckt tune_bias IBIAS ICTRL BAND0 BAND1 VCM VTUNE VSEG0 VSEG1 VBN VCP VBPC VDD VSS
rctrl ICTRL VSS 1meg
rbias IBIAS VSS 1meg
bvtune VTUNE VSS v={shape}
bseg0 VSEG0 VSS v=v(BAND0) > 1.65 ? v(VTUNE) : 0
bseg1 VSEG1 VSS v=v(BAND1) > 1.65 ? v(VTUNE) : 0
rbn VBN VSS 1meg
rcp VCP VSS 1meg
rbpc VBPC VSS 1meg
.ends tune_bias
"""

CELL_STAND_IN = """
.subckt gm_unit INP INN OUTP OUTN VTUNE VSEG0 VSEG1 VBN VCP CMFB VDD VSS
bgm gm 0 v=1e-6*(1+v(VSEG0)/v(VTUNE)+2*v(VSEG1)/v(VTUNE))*(v(VTUNE)-1.5)
bp 0 OUTP i=v(gm)*(v(INP)-v(INN))
bn 0 OUTN i=-v(gm)*(v(INP)-v(INN))
vxp XP VSS 2.3
vxn XN VSS 2.3
.ends gm_unit
"""

RISING = "1.5+v(ICTRL)"


def run_stand_in(root, folder, shape=RISING):
    title, body = render.bench("tune_bias", root / ADOPTED, root / SPEC, root / LIMITS).split("\n", 1)
    body = re.sub(r"^xmim .*$", f"cmim mim 0 {kit.mim_unit_ff(20, 20)}f", body, flags=re.M)
    body = re.sub(r"^x(\w+) (\S+) \S+ (\S+) \S+ sky130_fd_pr__\w+ .*$", r"r\1 \2 \3 1meg", body, flags=re.M)
    deck = "\n".join([title, ".param vdd=3.3", TUNE_STAND_IN.replace("{shape}", shape), CELL_STAND_IN, body])
    (folder / "bench.sp").write_text(deck)
    output = ngspice.run(folder, "bench.sp")
    names = ["monotonic", "fc_low_hz", "fc_high_hz", "c_ratio"] + [f"vtune_b0_{index}_v" for index in range(5)]
    figures = read_figures(output, names)
    # band_overlap is printed once for each pair of bands, and signoff judges every value
    figures["band_overlap"] = [float(value) for value in re.findall(r"^band_overlap = (\S+)$", output, flags=re.M)]
    return figures


def test_rising_vtune_and_gm_are_monotonic(root, tmp_path):
    figures = run_stand_in(root, tmp_path)
    assert figures["monotonic"] == 1
    assert figures["vtune_b0_0_v"] == pytest.approx(1.8, abs=1e-6)
    assert figures["vtune_b0_4_v"] == pytest.approx(2.8, abs=1e-6)
    # band 0 at 0.3 V of overdrive is 0.3 uS; band 3 at 1.3 V is 4 x 1.3 uS, for 1.25 uS at 8 kHz
    assert figures["c_ratio"] == pytest.approx(1.0, abs=1e-5)
    assert figures["fc_low_hz"] == pytest.approx(8000 * 0.3 / 1.25, rel=1e-4)
    assert figures["fc_high_hz"] == pytest.approx(8000 * 5.2 / 1.25, rel=1e-4)
    # units 1 to 4 at 1.3 V of overdrive over the next band's units at 0.3 V
    assert figures["band_overlap"] == pytest.approx([1.3 / 0.6, 2.6 / 0.9, 3.9 / 1.2], rel=1e-4)


@pytest.mark.parametrize("shape", [
    "1.5+v(ICTRL)+3*max(0.35-v(ICTRL),0)",  # falls at the first step
    "1.5+v(ICTRL)-3*max(v(ICTRL)-1.0,0)",   # falls at the last step
    "2.4",                                   # flat, so neither rises
])
def test_vtune_that_fails_to_rise_at_one_step_is_not_monotonic(root, tmp_path, shape):
    assert run_stand_in(root, tmp_path, shape)["monotonic"] == 0


# hand calculation

@pytest.fixture(scope="module")
def small_table(cases):
    return Table(cases / "gmid_nfet_g5v0d10v5_tt.npz")


@pytest.mark.parametrize("offset, misses", [(0.039, 0), (0.041, 1), (-0.039, 0), (-0.041, 1)])
def test_compare_just_either_side_of_its_tolerance(offset, misses):
    assert len(tune_handcalc.compare(2.3 + offset, 2.3)) == misses


def test_tolerance_catches_a_factor_of_two_in_ictrl(root, small_table):
    sizes = tune_bias.read_sizes(root / ADOPTED)
    once = tune_handcalc.hand_vtune(small_table, sizes, 6e-7, 3.3, 1.65, 1.25e-6)["vtune_v"]
    twice = tune_handcalc.hand_vtune(small_table, sizes, 1.2e-6, 3.3, 1.65, 1.25e-6)["vtune_v"]
    assert twice - once > 2 * tune_handcalc.TOLERANCE_V
    assert tune_handcalc.compare(twice, once)


def test_hand_vtune_carries_ictrl_through_the_replica(root, small_table):
    sizes = tune_bias.read_sizes(root / ADOPTED)
    hand = tune_handcalc.hand_vtune(small_table, sizes, 6e-7, 3.3, 1.65, 1.25e-6)
    degen = tune_handcalc.current(small_table, sizes.devices["replica_degen"], hand["vgs_v"], hand["vgs_v"],
                                  hand["source_v"])
    pair = tune_handcalc.current(small_table, sizes.devices["replica_input"], 1.65 - hand["source_v"],
                                 3.3 - hand["source_v"], hand["source_v"])
    assert degen == pytest.approx(6e-7, rel=1e-6)
    assert pair == pytest.approx(1e-6 * hand["input_ua"], rel=1e-6)
    assert hand["vtune_v"] == pytest.approx(hand["source_v"] + hand["vgs_v"])


def test_mirrored_currents_follow_the_width_ratios(root):
    sizes = tune_bias.read_sizes(root / ADOPTED)
    tail, head = tune_handcalc.mirrored(sizes, 1.25e-6)
    assert tail == pytest.approx(1.25e-6 * 40 / 23.6)
    assert head == pytest.approx(1.25e-6 * (1.88 / 23.6 * 3.1 / 0.42 - 5.5 / 23.6))


def test_ictrl_past_the_replica_tail_fails(root, small_table):
    sizes = tune_bias.read_sizes(root / ADOPTED)
    with pytest.raises(DesignError, match="leaves the replica input no current"):
        tune_handcalc.hand_vtune(small_table, sizes, 3e-6, 3.3, 1.65, 1.25e-6)


@pytest.mark.parametrize("target, found", [(0.5, 0.5), (-0.1, None), (1.1, None)])
def test_solve_inside_and_just_outside_its_bracket(target, found):
    if found is None:
        with pytest.raises(DesignError, match="is not reached between 0 and 1 V"):
            tune_handcalc.solve(lambda value: value, target, 0.0, 1.0, "line")
    else:
        assert tune_handcalc.solve(lambda value: value, target, 0.0, 1.0, "line") == pytest.approx(found)


def test_missing_table_fails_with_the_sweep_to_run(tmp_path):
    with pytest.raises(DesignError, match="no gm/id table at tt; run make gmid-reduced"):
        tune_handcalc.read_table(tmp_path)


def test_table_of_another_device_fails(tmp_path, cases):
    data = dict(np.load(cases / "gmid_nfet_g5v0d10v5_tt.npz"))
    data["device"] = np.array("pfet_g5v0d10v5")
    np.savez(tmp_path / "nfet_g5v0d10v5_tt.npz", **data)
    with pytest.raises(DesignError, match="a table of pfet_g5v0d10v5 at tt, not of nfet_g5v0d10v5 at tt"):
        tune_handcalc.read_table(tmp_path)


def test_cli_handcalc_without_tables_fails_with_one_line(root, tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(root)
    status = cli.main(["handcalc-tune", "--tables", str(tmp_path / "none"), "--out", str(tmp_path / "run")])
    error = capsys.readouterr().err
    assert status == 2 and error.startswith("docladder: ") and error.count("\n") == 1
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("case, message", [("netlist_cut.spice", "has no .ends"),
                                           ("netlist_swapped_ports.spice", "has ports INN INP")])
def test_cli_handcalc_with_a_bad_gm_unit_netlist_fails_with_one_line(root, cases, tmp_path, capsys, monkeypatch,
                                                                    case, message):
    monkeypatch.chdir(root)
    status = cli.main(["handcalc-tune", "--netlists", "cells/tune_bias.spice", str(cases / case),
                       "--out", str(tmp_path / "run")])
    error = capsys.readouterr().err
    assert status == 2 and error.startswith("docladder: ") and error.count("\n") == 1
    assert message in error
    assert not (tmp_path / "run").exists()
