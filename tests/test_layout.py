import os
import re
from pathlib import Path

import klayout.db
import pytest

from docladder.errors import DesignError
from docladder.layout import gm_unit
from docladder.render import GM_UNIT_DEVICES, read_sizes

SIZES = Path(__file__).resolve().parents[1] / "design" / "gm_unit" / "sizes.toml"
PORTS = ["INP", "INN", "OUTP", "OUTN", "VTUNE", "VBN", "VCP", "CMFB", "VDD", "VSS"]
MAGICRC = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/magic/sky130A.magicrc"


@pytest.fixture
def script():
    sizes = read_sizes(SIZES)[0]
    return gm_unit.GmUnit(sizes).build().tcl("gm_unit"), sizes


def placed(tcl):
    """Instance name and generator parameters of every placed device."""
    cells = {name: text for name, text in re.findall(r"set (cell\d+) \[magic::gencell_makecell (.*)\]", tcl)}
    devices = {}
    for cell, instance in re.findall(r"getcell \$(cell\d+) .*\nidentify (\S+)", tcl):
        generator, *words = cells[cell].split()
        devices[instance] = (generator, dict(zip(words[::2], words[1::2])))
    return devices


def test_only_kit_generators_without_rings(script):
    tcl, _ = script
    devices = placed(tcl)
    assert {generator for generator, _ in devices.values()} == {
        "sky130::sky130_fd_pr__nfet_g5v0d10v5", "sky130::sky130_fd_pr__pfet_g5v0d10v5"}
    assert all(parameters["guard"] == "0" for _, parameters in devices.values())


def test_every_netlist_device_is_drawn(script):
    tcl, sizes = script
    devices = placed(tcl)
    for name, _, _, _, _, group in GM_UNIT_DEVICES:
        size = sizes[group]
        parts = [parameters for instance, (_, parameters) in devices.items() if re.fullmatch(rf"{name}(_\d+)?", instance)]
        assert parts, name
        assert sum(int(p["nf"]) for p in parts) == size.nf
        width = sum(float(p["w"]) * int(p["nf"]) for p in parts)
        assert width == pytest.approx(size.w, rel=0.01)
        assert all(float(p["l"]) == pytest.approx(size.l) for p in parts)
    dummies = [instance for instance in devices if instance.startswith("DUMMY")]
    assert len(dummies) == 4


def test_every_port_is_labelled_in_order(script):
    tcl, _ = script
    assert re.findall(r"label (\S+) c metal\d", tcl) == PORTS
    assert re.findall(r"port make (\d+)", tcl) == [str(index) for index in range(1, 11)]


def test_layout_follows_the_sizes(tmp_path):
    text = SIZES.read_text()
    wide = re.sub(r"(\[device\.input\][^\[]*?nf = )\d+", r"\g<1>8", text)
    wide = re.sub(r"(\[device\.input\][^\[]*?w = )[\d.]+", r"\g<1>48", wide)
    (tmp_path / "sizes.toml").write_text(wide)
    before = gm_unit.GmUnit(read_sizes(SIZES)[0]).build().bounds()
    after = gm_unit.GmUnit(read_sizes(tmp_path / "sizes.toml")[0]).build().bounds()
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
    return cell, layout, gm_unit.GmUnit(read_sizes(SIZES)[0]).build()


def test_magic_writes_mag_and_gds(drawn):
    cell, layout, _ = drawn
    assert "<< labels >>" in cell["mag"].read_text()
    assert [top.name for top in layout.top_cells()] == ["gm_unit"]


def test_every_port_is_a_label_on_drawn_metal(drawn):
    _, layout, _ = drawn
    top = layout.top_cell()
    texts = {}
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                texts.setdefault(shape.text_string, []).append((layout.get_info(index).layer, shape.text.trans.disp))
    assert sorted(texts) == sorted(PORTS)
    for port in PORTS:
        assert len(texts[port]) == 1, port
        number, position = texts[port][0]
        # met1 68, met2 69
        assert number in (68, 69), port
        metal = klayout.db.Region(top.begin_shapes_rec(layout.layer(number, 20)))
        assert metal.interacting(klayout.db.Region(klayout.db.Box(position, position).enlarged(1))), port


def test_gates_are_the_schematic_fingers_and_the_dummies(drawn):
    _, layout, canvas = drawn
    top = layout.top_cell()
    poly = klayout.db.Region(top.begin_shapes_rec(layout.layer(66, 20)))
    diffusion = klayout.db.Region(top.begin_shapes_rec(layout.layer(65, 20)))
    sizes = read_sizes(SIZES)[0]
    schematic = sum(sizes[group].nf for *_, group in GM_UNIT_DEVICES)
    dummies = sum(fingers for instance, _, _, _, fingers, _, _ in canvas.devices if instance.startswith("DUMMY"))
    assert dummies == 4
    assert (poly & diffusion).merged().count() == schematic + dummies


@pytest.mark.xfail(strict=True, reason="listed miss: Magic writes hvi (75/20) and psdm (94/20) 0.24 um beyond the "
                                       "generator's bounds at the sides and 0.26 um below them")
def test_bounding_box_is_the_generators(drawn):
    _, layout, canvas = drawn
    box = layout.top_cell().bbox()
    drawn_nm = [round(value * layout.dbu * 1000) for value in (box.left, box.bottom, box.right, box.top)]
    assert drawn_nm == pytest.approx(list(canvas.bounds()), abs=5)
