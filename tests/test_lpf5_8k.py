import re

import pytest

from docladder import render
from docladder.cells import lpf5_8k
from docladder.errors import DesignError

SIZES = "design/lpf5_8k/lpf5_8k_adopted.toml"


def sizes_text(root, old, new):
    text = (root / SIZES).read_text()
    assert old in text
    return text.replace(old, new, 1)


def test_adopted_sizes_read(root):
    sizes = lpf5_8k.read_sizes(root / SIZES)
    assert sizes.order == 5 and sizes.ground == (2, 0, 0, 0, 0)


@pytest.mark.parametrize("old, new, message", [
    ("units = [2, 0, 0, 0, 0]", "units = [2, 0, 0, 0]", "needs a list of 5 whole numbers"),
    ("units = [2, 0, 0, 0, 0]", "units = [9, 0, 0, 0, 0]", "units of node 1 = 9 lies outside 0 to 8"),
    ("units = [2, 0, 0, 0, 0]", "units = [2, 0, -1, 0, 0]", "units of node 3 = -1 lies outside"),
    ("units = [2, 0, 0, 0, 0]", "units = [2, 0, 0, 0, 1.5]", "units of node 5 = 1.5 is not a whole number"),
    ("units = [2, 0, 0, 0, 0]", 'units = "2"', "needs a list"),
    ("[ground]", "[grounded]", "unknown key grounded"),
    ("order = 5", "order = 10", "order = 10 lies outside 2 to 9"),
])
def test_bad_sizes_fail_with_one_line(root, tmp_path, old, new, message):
    path = tmp_path / "lpf5_8k.toml"
    path.write_text(sizes_text(root, old, new))
    with pytest.raises(DesignError, match=message):
        lpf5_8k.read_sizes(path)


def test_missing_ground_table_fails(root, tmp_path):
    path = tmp_path / "lpf5_8k.toml"
    text = (root / SIZES).read_text()
    path.write_text(text[:text.index("# kit MIM units")])
    with pytest.raises(DesignError, match="no \\[ground\\] table"):
        lpf5_8k.read_sizes(path)


def test_netlist_holds_every_cell_once_and_the_grounded_units(root):
    text = render.netlist("lpf5_8k", root / SIZES)
    lines = [line.split() for line in text.splitlines() if line.startswith("X")]
    cells = [words[-1] for words in lines]
    assert cells.count("gm_unit") == 12 and cells.count("cmfb") == 5 and cells.count("tune_bias") == 1
    assert [name for name in cells if name.startswith("cap_c")] == [f"cap_c{k}" for k in range(1, 6)]
    grounded = [words for words in lines if words[0].startswith("XG")]
    assert sorted(words[1] for words in grounded) == ["N1N", "N1N", "N1P", "N1P"]
    assert all(words[2] == "VSS" for words in grounded)
    assert not re.search(r"\sm\s*=", text)
    assert (root / "cells/lpf5_8k.spice").read_text().splitlines()[2:] == text.splitlines()[2:]


def test_each_node_has_its_writers_on_its_own_cmfb_line(root):
    text = render.netlist("lpf5_8k", root / SIZES)
    lines = {words[0]: words for words in (line.split() for line in text.splitlines() if line.startswith("X"))}
    # gm_unit's CMFB pin is its tenth port
    lines_of = {name: words[10] for name, words in lines.items() if words[-1] == "gm_unit"}
    assert {lines_of[name] for name in ("XIN1", "XIN2", "XTERM1", "XBACK1")} == {"CM1"}
    assert {lines_of[name] for name in ("XFWD5", "XTERM5")} == {"CM5"}
    assert lines["XCM5"][1:5] == ["OUTP", "OUTN", "VCM", "CM5"]
    # a negative cell takes its outputs crossed
    assert lines["XTERM1"][1:5] == ["N1P", "N1N", "N1N", "N1P"]
