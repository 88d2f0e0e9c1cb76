import math
import os

import pytest

from docladder import cli, handcalc
from docladder.errors import DesignError, choice, new_file, new_folder, number_in

SIZES = "design/gm_unit/hand_start.toml"
NETLIST = "cells/gm_unit.spice"
SPEC = "spec/lpf5_8k.toml"


def tree(folder):
    return sorted((path.relative_to(folder), path.stat().st_mtime_ns) for path in folder.rglob("*"))


@pytest.fixture
def place(tmp_path, root, monkeypatch):
    """A working folder with a file and a folder in the way, and a map from case and project names to paths."""
    work = tmp_path / "work"
    work.mkdir()
    (work / "taken.txt").write_text("a file in the way\n")
    (work / "folder").mkdir()
    monkeypatch.chdir(work)

    def path(name):
        if name.startswith("case:"):
            return str(root / "tests" / "cases" / name[5:])
        if name.startswith("work:"):
            return str(work / name[5:])
        if name in (SIZES, NETLIST, SPEC):
            return str(root / name)
        return name
    return work, path


def refused(words, capsys):
    try:
        status = cli.main(words)
    except SystemExit as stop:
        status = stop.code
    captured = capsys.readouterr()
    return status, captured.out, captured.err


BAD = [
    # unreadable inputs
    (["size", "case:binary.toml", "--tables", "work:tables"], "not a text file"),
    (["size", "case:", "--tables", "work:tables"], "a folder, not a specification"),
    (["check-predictions", "--sizes", "case:binary.toml", "--spec", SPEC], "not a text file"),
    (["check-predictions", "--sizes", "case:", "--spec", SPEC], "a folder, not a sizes file"),
    (["layout", "gm_unit", "--sizes", "case:binary.toml", "--out", "work:layout"], "not a text file"),
    (["layout", "gm_unit", "--sizes", "case:", "--out", "work:layout"], "a folder, not a sizes file"),
    (["netlist", "gm_unit", "--sizes", "case:binary.toml", "--out", "work:x.spice"], "not a text file"),
    (["netlist", "gm_unit", "--sizes", "case:", "--out", "work:x.spice"], "a folder, not a sizes file"),

    # sizes tables of the wrong type or value
    (["netlist", "gm_unit", "--sizes", "case:sizes_device_number.toml", "--out", "work:x.spice"], "device must be a table"),
    (["netlist", "gm_unit", "--sizes", "case:sizes_vtune_number.toml", "--out", "work:x.spice"], "vtune must be a table"),
    (["netlist", "gm_unit", "--sizes", "case:sizes_w_nan.toml", "--out", "work:x.spice"], "w = nan is not finite"),
    (["layout", "gm_unit", "--sizes", "case:sizes_w_nan.toml", "--out", "work:layout"], "w = nan is not finite"),
    (["netlist", "gm_unit", "--sizes", "case:sizes_segments_17_units.toml", "--out", "work:x.spice"],
     "[segments] holds 17 units, more than 16"),
    (["bench", "gm_unit", "--sizes", "case:sizes_segments_17_units.toml", "--out", "work:x.sp"],
     "[segments] holds 17 units, more than 16"),
    (["layout", "gm_unit", "--sizes", "case:sizes_segments_17_units.toml", "--out", "work:layout"],
     "[segments] holds 17 units, more than 16"),
    (["handcalc", "--sizes", "case:sizes_segments_17_units.toml", "--netlist", NETLIST],
     "[segments] holds 17 units, more than 16"),

    # cells that do not exist
    (["netlist", "nocell", "--sizes", SIZES, "--out", "work:x.spice"], "unknown cell nocell; one of gm_unit, tune_bias, cmfb"),
    (["bench", "nocell", "--sizes", SIZES, "--out", "work:x.sp"], "unknown cell nocell; one of gm_unit, tune_bias, cmfb"),
    (["layout", "nocell", "--sizes", SIZES, "--out", "work:layout"], "unknown cell nocell; one of gm_unit, tune_bias, cmfb"),
    (["netlist", "nocell"], "unknown cell nocell; one of gm_unit, tune_bias, cmfb"),

    # outputs in the way
    (["netlist", "gm_unit", "--sizes", SIZES, "--out", "work:folder"], "a folder, so the netlist cannot be written"),
    (["bench", "gm_unit", "--sizes", SIZES, "--out", "work:folder"], "a folder, so the bench cannot be written"),
    (["netlist", "gm_unit", "--sizes", SIZES, "--out", "work:taken.txt/x.spice"], "a file, so"),
    (["layout", "gm_unit", "--sizes", SIZES, "--out", "work:taken.txt"], "a file, so the layout cannot be written"),
    (["size", SPEC, "--out", "work:taken.txt", "--tables", "work:tables"], "a file, so the study cannot be written"),

    # values out of range
    (["handcalc", "--sizes", SIZES, "--netlist", NETLIST, "--vtune", "10"], "V_TUNE = 10 V lies outside 2 to 2.95 V"),
    (["handcalc", "--sizes", SIZES, "--netlist", NETLIST, "--vtune", "nan"], "V_TUNE = nan is not finite"),
    (["gmid", "sweep", "--device", "nfet_g5v0d10v5", "--widths", "nan"], "not finite"),
    (["gmid", "sweep", "--device", "nfet_g5v0d10v5", "--lengths", "nan"], "not finite"),
    (["gmid", "sweep", "--device", "nfet_g5v0d10v5", "--vsb", "nan"], "not finite"),
    (["gmid", "sweep", "--device", "nfet_g5v0d10v5", "--vsb", "0,1.66"], "must lie between 0 and 1.65 V"),
    (["gmid", "sweep", "--device", "nfet_g5v0d10v5", "--vsb", "-0.01,0.6"], "must lie between 0 and 1.65 V"),
    (["gmid", "sweep", "--device", "nfet_g5v0d10v5", "--widths", "0.41"], "between 0.42 and 100 um"),
    (["gmid", "sweep", "--device", "nfet_g5v0d10v5", "--corners", "tt,nokit"], "unknown corner nokit"),
    (["proto", "--fc", "1e400"], "is not a finite frequency"),
    (["proto", "--fc", "1e-300"], "lies outside 10 Hz to 1e+08 Hz"),
    (["proto", "--fc", "9.99"], "lies outside 10 Hz"),
    (["proto", "--fc", "100.1meg"], "lies outside 10 Hz"),
    (["proto", "--order", "-3"], "order -3 is outside 2 to 9"),
    (["proto", "--family", "butter", "--ripple", "0.5"], "a Butterworth filter has no passband ripple"),
    (["proto", "--family", "butter", "--ripple", "abc"], "is not a number of dB"),

    # refused before anything runs or is written
    (["size", SPEC, "--tables", "work:tables"], "no such gm/id table"),
    (["size", SPEC, "--tables", "work:tables", "--opt", "nokit"], "unknown optimiser nokit"),
    (["handcalc", "--corner", "tt", "nokit", "--sizes", SIZES, "--netlist", NETLIST], "unknown corner nokit"),
    (["handcalc", "--corner", "tt", "--sizes", SIZES, "--netlist", NETLIST, "--tables", "work:tables"],
     "nfet_g5v0d10v5_tt.npz: no gm/id table for tt; run docladder gmid sweep --device nfet_g5v0d10v5 --corners tt"),
    (["handcalc", "--sizes", SIZES, "--netlist", "case:netlist_swapped_ports.spice"], "has ports INN INP"),
    (["check-predictions", "--spec", SPEC, "--sizes", SIZES, "--netlist", "work:absent.spice"], "no such netlist"),
    (["check-predictions", "--spec", SPEC, "--sizes", SIZES, "--netlist", "case:netlist_cut.spice"], "has no .ends"),
    (["check-predictions", "--spec", SPEC, "--sizes", SIZES, "--netlist", "case:netlist_swapped_ports.spice"],
     "has ports INN INP"),
    (["check-predictions", "--spec", SPEC, "--sizes", SIZES, "--netlist", "case:binary.toml"], "not a text file"),
    (["proto", "--study", "--family", "butter"], "built for odd-order Chebyshev ladders only"),
]


def params(rows):
    return [pytest.param(words, message, id=" ".join(words)[:60]) for words, message in rows]


@pytest.mark.parametrize("words, message", params(BAD))
def test_a_bad_input_gives_one_line_exit_2_and_writes_nothing(place, root, capsys, words, message):
    work, path = place
    words = [path(word) for word in words]
    before, project = tree(work), tree(root / "tests" / "cases")
    status, out, err = refused(words, capsys)
    assert status == 2
    assert err.startswith("docladder: ") and err.count("\n") == 1
    assert message in err
    assert out == ""
    assert tree(work) == before
    assert tree(root / "tests" / "cases") == project


@pytest.mark.parametrize("ripple", [[], ["--ripple", "0"]])
def test_butterworth_takes_no_ripple(capsys, ripple):
    assert cli.main(["proto", "--family", "butter", "--order", "3", "--fc", "1k", *ripple]) == 0
    output = capsys.readouterr().out
    assert "g2 = 2.000000" in output and "ripple" not in output


@pytest.mark.parametrize("fc, text", [("10", "fc_hz = 10"), ("100meg", "fc_hz = 1e+08")])
def test_frequency_at_each_end_of_its_range(capsys, fc, text):
    assert cli.main(["proto", "--fc", fc]) == 0
    assert text in capsys.readouterr().out


@pytest.mark.parametrize("vtune, accepted", [(2.0, True), (1.999, False), (2.95, True), (2.951, False)])
def test_vtune_at_each_end_of_the_sizes_range(root, vtune, accepted):
    if accepted:
        handcalc.check_inputs(["tt"], root / SIZES, root / NETLIST, vtune)
    else:
        with pytest.raises(DesignError, match="lies outside 2 to 2.95 V"):
            handcalc.check_inputs(["tt"], root / SIZES, root / NETLIST, vtune)


@pytest.mark.parametrize("value, accepted", [(0.0, True), (-1e-9, False), (1.0, True), (1.0 + 1e-9, False)])
def test_number_at_each_end_of_its_range(value, accepted):
    if accepted:
        assert number_in(value, 0.0, 1.0, "x") == value
    else:
        with pytest.raises(DesignError, match="x = .* lies outside 0 to 1"):
            number_in(value, 0.0, 1.0, "x")


@pytest.mark.parametrize("value, message", [(math.nan, "not finite"), (math.inf, "not finite"),
                                            ("1", "takes a number"), (True, "takes a number"), (None, "takes a number")])
def test_a_number_that_is_not_one_fails(value, message):
    with pytest.raises(DesignError, match=message):
        number_in(value, 0.0, 1.0, "x")


def test_unknown_names_share_one_message():
    assert choice("tt", ("tt", "ss"), "corner") == "tt"
    with pytest.raises(DesignError, match="^unknown corner nokit; one of tt, ss$"):
        choice("nokit", ("tt", "ss"), "corner")


def test_outputs_in_the_way(tmp_path):
    (tmp_path / "file").write_text("")
    assert new_file(tmp_path / "new" / "x.spice", "netlist") == tmp_path / "new" / "x.spice"
    assert new_folder(tmp_path / "new", "layout") == tmp_path / "new"
    assert new_folder(tmp_path, "layout") == tmp_path
    with pytest.raises(DesignError, match="a folder"):
        new_file(tmp_path, "netlist")
    with pytest.raises(DesignError, match="a file"):
        new_folder(tmp_path / "file", "layout")
    with pytest.raises(DesignError, match="a file"):
        new_file(tmp_path / "file" / "x.spice", "netlist")
    assert os.listdir(tmp_path) == ["file"]
