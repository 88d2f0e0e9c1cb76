import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db
import pytest

from conftest import edited_copy
from docladder.cells import gm_unit as model
from docladder.errors import DesignError
from docladder.layout import gm_unit

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "gm_unit" / "hand_start.toml"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/magic/sky130A.magicrc"
DEGEN = re.compile(r"MD[PN]\d+[A-Z]?|DUMMY_D[LR]")


def hand_start():
    return model.read_sizes(SIZES)


@pytest.fixture
def script():
    sizes = hand_start()
    return gm_unit.GmUnit(sizes).build().tcl("gm_unit"), sizes


def placed(tcl):
    """Instance name, generator parameters and orientation of every placed device."""
    cells = {name: text for name, text in re.findall(r"set (cell\d+) \[magic::gencell_makecell (.*)\]", tcl)}
    devices = {}
    for cell, turned, instance in re.findall(r"getcell \$(cell\d+)( 90)? .*\nidentify (\S+)", tcl):
        generator, *words = cells[cell].split()
        devices[instance] = (generator, dict(zip(words[::2], words[1::2])), bool(turned))
    return devices


def variant(tmp_path, old, new):
    return model.read_sizes(edited_copy(SIZES, tmp_path / "sizes.toml", old, new))


def test_only_kit_generators_without_rings(script):
    tcl, _ = script
    devices = placed(tcl)
    transistors = {name: device for name, device in devices.items() if name not in ("CKP", "CKN")}
    assert {generator for generator, _, _ in transistors.values()} == {
        "sky130::sky130_fd_pr__nfet_g5v0d10v5", "sky130::sky130_fd_pr__pfet_g5v0d10v5"}
    assert all(parameters["guard"] == "0" for _, parameters, _ in transistors.values())


def test_lead_capacitors_are_kit_mim_units_of_the_sizes_side(script):
    tcl, sizes = script
    devices = placed(tcl)
    for name in ("CKP", "CKN"):
        generator, parameters, _ = devices[name]
        assert generator == "sky130::sky130_fd_pr__cap_mim_m3_1"
        assert float(parameters["w"]) == float(parameters["l"]) == sizes.lead_um


def test_a_lead_capacitor_too_tall_for_the_row_is_refused(tmp_path):
    sizes = variant(tmp_path, "side_um = 5.0", "side_um = 30")
    with pytest.raises(DesignError, match=r"^lead: a MIM of 30 um reaches below the p\+ ring under the tail chains; "
                                          r"at most [\d.]+ um fits$"):
        gm_unit.GmUnit(sizes).build()


def test_every_netlist_device_is_drawn(script):
    tcl, sizes = script
    devices = placed(tcl)
    for row in model.instances(sizes):
        size = row.device
        parts = [parameters for instance, (_, parameters, _) in devices.items()
                 if re.fullmatch(rf"{row.name}(_\d+)?", instance)]
        assert parts, row.name
        assert sum(int(p["nf"]) for p in parts) == size.nf
        width = sum(float(p["w"]) * int(p["nf"]) for p in parts)
        assert width == pytest.approx(size.w, rel=0.01)
        assert all(float(p["l"]) == pytest.approx(size.piece_l) for p in parts)
    dummies = sorted(instance for instance in devices if instance.startswith("DUMMY"))
    assert dummies == ["DUMMY_0L", "DUMMY_0R", "DUMMY_1L", "DUMMY_1R", "DUMMY_DL", "DUMMY_DR"]


def test_every_port_is_labelled_in_order(script):
    tcl, _ = script
    assert re.findall(r"label (\S+) c metal\d", tcl) == list(model.PORTS)
    assert re.findall(r"port make (\d+)", tcl) == [str(index) for index in range(1, len(model.PORTS) + 1)]


def test_degeneration_and_dummies_are_one_size_and_turned(script):
    tcl, sizes = script
    degen = sizes.devices["degen"]
    row = {instance: entry for instance, entry in placed(tcl).items() if DEGEN.fullmatch(instance)}
    assert len(row) == 2 * sizes.units(3) * degen.pieces + 2
    assert {(parameters["w"], parameters["l"], parameters["nf"], turned) for _, parameters, turned in row.values()} \
        == {(f"{degen.w:.3f}", f"{degen.piece_l:.3f}", "1", True)}


def degen_row(canvas):
    """Name, x and y of the degeneration row's devices, left to right."""
    return sorted(((name, x, y) for name, *_, x, y, _ in canvas.devices if DEGEN.fullmatch(name)),
                  key=lambda device: device[1])


def test_degeneration_row_is_symmetric_about_its_centre():
    sizes = hand_start()
    canvas = gm_unit.GmUnit(sizes).build()
    row = degen_row(canvas)
    gates = {instance.name: instance.gate for instance in model.instances(sizes)}
    names = [name for name, _, _ in row]
    assert names[0] == "DUMMY_DL" and names[-1] == "DUMMY_DR"
    assert len({y for _, _, y in row}) == 1
    xs = [x for _, x, _ in row]
    centre = (xs[0] + xs[-1]) / 2
    assert [x - centre for x in xs] == [centre - x for x in reversed(xs)]
    assert len({right - left for left, right in zip(xs, xs[1:])}) == 1
    inner = names[1:-1]
    assert [gates[name] for name in inner] == [gates[name] for name in reversed(inner)]
    # the hand start: one VTUNE and one VSEG0 unit split across the centre, VSEG1 in pairs of halves outside
    assert inner == ["MDN2", "MDP2", "MDN1", "MDP0", "MDN0", "MDP1", "MDP3", "MDN3"]


def halves(slots):
    """Offset of every half from the row's centre, in slots."""
    middle = (len(slots) - 1) / 2
    return {half: index - middle for index, half in enumerate(slots)}


@pytest.mark.parametrize("counts", [(1, 2, 3), (3, 2, 1), (2, 2, 4), (4, 2, 2), (1, 2, 2), (2, 2, 1), (5, 3, 1)])
def test_degeneration_slots_are_common_centroid_as_far_as_the_counts_allow(counts):
    segments = dict(zip(model.SEGMENTS, counts))
    slots = gm_unit.degen_slots(segments)
    units = model.unit_gates(segments)
    assert sorted(slots) == sorted((half, unit) for unit in range(len(units)) for half in "PN")
    gate = {unit: units[unit] for unit in range(len(units))}
    assert [gate[unit] for _, unit in slots] == [gate[unit] for _, unit in reversed(slots)]
    offsets = halves(slots)
    for key in model.SEGMENTS:
        mine = [offset for (half, unit), offset in offsets.items() if gate[unit] == model.SEGMENTS[key]]
        assert sum(mine) == 0, key
    p = sum(offset for (half, _), offset in offsets.items() if half == "P")
    n = sum(offset for (half, _), offset in offsets.items() if half == "N")
    # split units at offsets 0.5, 1.5 and 2.5: the best sums of P offsets are 0, 0.5, 1 and 0.5
    odd = sum(count % 2 for count in counts)
    assert abs(p) == {0: 0, 1: 0.5, 2: 1, 3: 0.5}[odd]
    assert p == -n


def test_odd_units_sit_next_to_the_centre():
    slots = gm_unit.degen_slots({"base": 2, "band0": 1, "band1": 2})
    middle = len(slots) // 2
    assert {slots[middle - 1], slots[middle]} == {("P", 2), ("N", 2)}


def test_degeneration_row_follows_the_unit_count(tmp_path):
    sizes = variant(tmp_path, "base = 1\nband0 = 1\nband1 = 2", "base = 3\nband0 = 2\nband1 = 5")
    row = degen_row(gm_unit.GmUnit(sizes).build())
    assert len(row) == 2 * 10 + 2


def test_chains_are_drawn_piece_by_piece_with_short_inner_nets(tmp_path):
    layout = gm_unit.GmUnit(variant(tmp_path, "w = 24\nl = 40", "w = 6\nl = 60"))
    row = layout.bottom_row()
    columns = {column.instance: column for column in row["columns"]}
    assert [name for name in columns if name.startswith("MT")] == ["MTPA", "MTPB", "MTPC", "MTNA", "MTNB", "MTNC"]
    step = abs(columns["MTPB"].x - columns["MTPA"].x)
    joints = {(left.instance, right.instance): (left.net(end), end) for left, right, end in row["links"]}
    assert joints[("MTPA", "MTPB")] == ("TP_1", -1)
    assert joints[("MTPB", "MTPC")] == ("TP_2", 1)
    assert joints[("MTNA", "MTNB")] == ("TN_1", -1)
    for name in ("MTPB", "MTPC"):
        assert abs(columns[name].x - columns[f"MTP{chr(ord(name[-1]) - 1)}"].x) == step
    # every inner net is joined across one gap and never goes to a channel
    assert not [column for column, end in row["stubs"] if re.fullmatch(r"T[PN]_\d", column.net(end))]
    assert all(columns[name].x < 0 for name in ("MTPA", "MTPB", "MTPC"))
    assert all(columns[name].x > 0 for name in ("MTNA", "MTNB", "MTNC"))


def test_a_chained_degeneration_unit_draws(tmp_path):
    sizes = variant(tmp_path, "w = 0.42\nl = 20", "w = 0.42\nl = 30")
    canvas = gm_unit.GmUnit(sizes).build()
    row = degen_row(canvas)
    assert len(row) == 2 * 4 * 2 + 2
    assert {name for name, _, _ in row} >= {"MDP0A", "MDP0B", "MDN3A", "MDN3B"}


def test_layout_follows_the_sizes(tmp_path):
    text = SIZES.read_text()
    wide = re.sub(r"(\[device\.input\][^\[]*?nf = )\d+", r"\g<1>8", text)
    wide = re.sub(r"(\[device\.input\][^\[]*?w = )[\d.]+", r"\g<1>48", wide)
    (tmp_path / "sizes.toml").write_text(wide)
    before = gm_unit.GmUnit(hand_start()).build().bounds()
    after = gm_unit.GmUnit(model.read_sizes(tmp_path / "sizes.toml")).build().bounds()
    assert after[2] - after[0] > before[2] - before[0]


def test_bad_sizes_file(tmp_path):
    (tmp_path / "sizes.toml").write_text("[device.input]\nkind = 'nfet'\n")
    with pytest.raises(DesignError, match=r"no \[device\.degen\] table"):
        gm_unit.build(tmp_path / "sizes.toml", tmp_path / "out")


def test_finger_too_narrow_for_the_tracks(tmp_path):
    text = re.sub(r"(\[device\.input\][^\[]*?w = )[\d.]+", r"\g<1>4", SIZES.read_text())
    (tmp_path / "sizes.toml").write_text(text)
    with pytest.raises(DesignError, match="metal2 tracks"):
        gm_unit.build(tmp_path / "sizes.toml", tmp_path / "out")


@pytest.mark.parametrize("old, new, fails", [
    ("w = 8\nl = 20\nnf = 1", "w = 8\nl = 20\nnf = 1", False),
    ("w = 8\nl = 20\nnf = 1", "w = 8\nl = 20.5\nnf = 1", True),
])
def test_a_chained_pmos_source_is_refused(tmp_path, old, new, fails):
    sizes = variant(tmp_path, old, new)
    if fails:
        with pytest.raises(DesignError, match="device source: the gm_unit layout draws no chain of it; l = 20.5 um"):
            gm_unit.GmUnit(sizes)
    else:
        gm_unit.GmUnit(sizes).build()


@pytest.mark.parametrize("group, old, new", [
    ("degen", "w = 0.42\nl = 20\nnf = 1", "w = 0.84\nl = 20\nnf = 2"),
    ("tail", "w = 24\nl = 40\nnf = 1", "w = 24\nl = 40\nnf = 2"),
])
def test_the_bottom_row_takes_single_fingers_only(tmp_path, group, old, new):
    path = edited_copy(SIZES, tmp_path / "sizes.toml", old, new)
    result = subprocess.run([sys.executable, "-m", "docladder.cli", "layout", "gm_unit", "--sizes", str(path),
                             "--out", str(tmp_path / "out")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stderr == f"docladder: device {group}: the bottom row of gm_unit turns single-finger devices, " \
                            f"not nf = 2\n"
    assert not (tmp_path / "out").exists()


def test_magic_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(DesignError, match="magic"):
        gm_unit.build(SIZES, tmp_path / "out")


def test_magic_failure_is_one_line(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "magic"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'Error parsing gm_unit.tcl: something broke'\nexit 1\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", str(fake.parent))
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", str(tmp_path)))
    assert MAGICRC.is_file(), f"no Magic start-up file of the kit at {MAGICRC}"
    with pytest.raises(DesignError, match="magic failed on .*gm_unit.tcl: Error parsing gm_unit.tcl: something broke") \
            as failure:
        gm_unit.build(SIZES, tmp_path / "out")
    assert "\n" not in str(failure.value)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """The cell as Magic writes it, read back with KLayout, and the generator's canvas of the same sizes."""
    cell = gm_unit.build(SIZES, tmp_path_factory.mktemp("gm_unit"))
    layout = klayout.db.Layout()
    layout.read(str(cell["gds"]))
    return cell, layout, gm_unit.GmUnit(hand_start()).build()


def region(layout, layer):
    return klayout.db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*layer)))


def labels(layout):
    top = layout.top_cell()
    texts = {}
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                texts.setdefault(shape.text_string, []).append((layout.get_info(index).layer, shape.text.trans.disp))
    return texts


def test_magic_writes_mag_and_gds(drawn):
    cell, layout, _ = drawn
    assert "<< labels >>" in cell["mag"].read_text()
    assert [top.name for top in layout.top_cells()] == ["gm_unit"]


def test_every_port_is_a_label_on_drawn_metal(drawn):
    _, layout, _ = drawn
    texts = labels(layout)
    assert sorted(texts) == sorted(model.PORTS)
    for port in model.PORTS:
        assert len(texts[port]) == 1, port
        number, position = texts[port][0]
        # met1 68, met2 69
        assert number in (68, 69), port
        metal = region(layout, (number, 20))
        assert metal.interacting(klayout.db.Region(klayout.db.Box(position, position).enlarged(1))), port


def test_band_gates_are_labelled_on_tracks_across_the_cell(drawn):
    _, layout, _ = drawn
    texts = labels(layout)
    width = layout.top_cell().bbox().width()
    metal = region(layout, (69, 20)).merged()
    for port in ("VTUNE", "VSEG0", "VSEG1"):
        number, position = texts[port][0]
        assert number == 69, port
        track = metal.interacting(klayout.db.Region(klayout.db.Box(position, position).enlarged(1)))
        assert track.count() == 1 and track.bbox().width() > 0.99 * width, port


def test_gates_are_the_schematic_fingers_and_the_dummies(drawn):
    _, layout, canvas = drawn
    gates = (region(layout, (66, 20)) & region(layout, (65, 20))).merged()
    schematic = sum(row.device.nf for row in model.instances(hand_start()))
    dummies = sum(fingers for instance, _, _, _, fingers, *_ in canvas.devices if instance.startswith("DUMMY"))
    assert dummies == 6
    assert gates.count() == schematic + dummies


def gate_at(layout, gates, x, y):
    """The gate polygon under a device centre given in nm."""
    point = klayout.db.Box(round(x / 1000 / layout.dbu), round(y / 1000 / layout.dbu),
                           round(x / 1000 / layout.dbu), round(y / 1000 / layout.dbu)).enlarged(1)
    found = gates.interacting(klayout.db.Region(point))
    assert found.count() == 1
    return found.bbox()


def test_drawn_degeneration_devices_are_equal_and_vertical(drawn):
    _, layout, canvas = drawn
    degen = hand_start().devices["degen"]
    gates = (region(layout, (66, 20)) & region(layout, (65, 20))).merged()
    row = degen_row(canvas)
    assert len(row) == 10
    boxes = [gate_at(layout, gates, x, y) for _, x, y in row]
    # a turned device: its channel width runs along x and its length along y
    assert {(round(box.width() * layout.dbu, 3), round(box.height() * layout.dbu, 3)) for box in boxes} \
        == {(degen.w, degen.piece_l)}
    centres = [box.center().x for box in boxes]
    assert [right - left for left, right in zip(centres, centres[1:])] == [centres[1] - centres[0]] * 9


def test_inner_nets_of_the_tails_are_short(drawn):
    _, layout, canvas = drawn
    positions = {name: (x, y) for name, *_, x, y, _ in canvas.devices}
    tail = hand_start().devices["tail"]
    metal = region(layout, (68, 20)).merged()
    diffusion = region(layout, (65, 20))
    vias = region(layout, (68, 44))
    for first, second in (("MTPA", "MTPB"), ("MTNA", "MTNB")):
        (x0, y), (x1, _) = positions[first], positions[second]
        low = round((y - tail.piece_l * 500 - 145) / 1000 / layout.dbu)
        strips = [klayout.db.Region(klayout.db.Box(round(x / 1000 / layout.dbu) - 10, low - 10,
                                                   round(x / 1000 / layout.dbu) + 10, low + 10)) for x in (x0, x1)]
        inner = metal.interacting(strips[0]).interacting(strips[1])
        assert inner.count() == 1, first
        box = inner.bbox()
        # the strips, the gap between them and the joint below, with no via to a track
        assert box.width() * layout.dbu <= abs(x1 - x0) / 1000 + tail.w + 0.01
        assert box.height() * layout.dbu < 1.0
        assert inner.interacting(vias).is_empty()
        assert diffusion.interacting(inner).count() == 2


def test_lead_capacitors_are_drawn_over_the_tail_chains(drawn):
    _, layout, canvas = drawn
    side = hand_start().lead_um
    mims = region(layout, (89, 44)).merged()
    assert sorted((round(box.width() * layout.dbu, 3), round(box.height() * layout.dbu, 3))
                  for box in (polygon.bbox() for polygon in mims.each())) == [(side, side)] * 2
    positions = {name: x for name, *_, x, _, _ in canvas.devices}
    centre = (positions["MTPA"] + positions["MTNA"]) / 2
    xs = sorted(polygon.bbox().center().x * layout.dbu * 1000 for polygon in mims.each())
    assert xs[0] < positions["MTPA"] < centre < positions["MTNA"] < xs[1]


@pytest.mark.xfail(strict=True, reason="listed miss: Magic writes hvi (75/20) 0.26 um beyond the generator's "
                                       "bounds at both sides and below them")
def test_bounding_box_is_the_generators(drawn):
    _, layout, canvas = drawn
    box = layout.top_cell().bbox()
    drawn_nm = [round(value * layout.dbu * 1000) for value in (box.left, box.bottom, box.right, box.top)]
    assert drawn_nm == pytest.approx(list(canvas.bounds()), abs=5)
