import importlib.util
import os
import subprocess
import sys

import klayout.db as db
import pytest

from docladder.cells import gm_unit as cell_model
from docladder.layout import gm_unit


@pytest.fixture(scope="module")
def rings(root):
    spec = importlib.util.spec_from_file_location("guard_rings", root / "checks/guard_rings.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def drawn(tmp_path_factory, root):
    folder = tmp_path_factory.mktemp("gm_unit")
    return gm_unit.build(root / "design/gm_unit/hand_start.toml", folder)["gds"]


def edited(source, target, change):
    layout = db.Layout()
    layout.read(str(source))
    change(layout, layout.top_cell())
    layout.write(str(target))
    return target


def remove_tap(kind):
    implant = (94, 20) if kind == "nmos" else (93, 44)

    def change(layout, cell):
        tap = layout.find_layer(65, 44)
        doped = db.Region(cell.begin_shapes_rec(layout.find_layer(*implant)))
        for instance_cell in [cell] + [layout.cell(index) for index in cell.called_cells()]:
            for shape in list(instance_cell.shapes(tap).each()):
                if not db.Region(shape.polygon).interacting(doped).is_empty():
                    instance_cell.shapes(tap).erase(shape)
    return change


def cut_ring(height=0.5):
    """A gap in the left side of the p+ ring, at a height given as a share of the ring's."""
    def change(layout, cell):
        tap = layout.find_layer(65, 44)
        doped = db.Region(cell.begin_shapes_rec(layout.find_layer(94, 20)))
        ring = db.Region(cell.shapes(tap)).interacting(doped).merged()
        box = ring.bbox()
        y = round(box.bottom + height * box.height())
        gap = db.Region(db.Box(box.left - 1000, y - 500, box.left + 1000, y + 500))
        cut = db.Region(cell.shapes(tap)) - gap
        cell.shapes(tap).clear()
        cell.shapes(tap).insert(cut)
    return change


def drop_label(name):
    def change(layout, cell):
        label = layout.find_layer(68, 5)
        for shape in list(cell.shapes(label).each()):
            if shape.is_text() and shape.text.string == name:
                cell.shapes(label).erase(shape)
    return change


def test_the_drawn_cell_passes(rings, drawn, root):
    # every finger of the schematic, four input dummies and two degeneration dummies
    sizes = cell_model.read_sizes(root / "design/gm_unit/hand_start.toml")
    misses, count = rings.check(drawn)
    assert misses == [] and count == sum(row.device.nf for row in cell_model.instances(sizes)) + 6


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_a_removed_ring_fails_its_own_devices_only(rings, drawn, tmp_path, kind):
    misses, _ = rings.check(edited(drawn, tmp_path / "no_ring.gds", remove_tap(kind)))
    assert misses and all(line.startswith(kind) for line in misses)


def test_a_ring_with_a_gap_fails(rings, drawn, tmp_path):
    misses, _ = rings.check(edited(drawn, tmp_path / "gap.gds", cut_ring()))
    assert misses and all(line.startswith("nmos") for line in misses)


def test_the_tap_bar_splits_the_p_ring(rings, drawn, tmp_path):
    # the bar above the bottom row closes two holes, so a gap opens one of them only
    heights = {}
    for name, height in (("low", 0.2), ("high", 0.85)):
        misses, _ = rings.check(edited(drawn, tmp_path / f"{name}.gds", cut_ring(height)))
        heights[name] = [float(line.split(", ")[1].split(")")[0]) for line in misses]
    # the bottom row: 8 degeneration devices, 2 dummies, 4 tail pieces; the input rows: 8 fingers, 4 dummies
    assert len(heights["low"]) == 14 and len(set(heights["low"])) == 1
    assert len(heights["high"]) == 12 and len(set(heights["high"])) == 2
    assert max(heights["low"]) < min(heights["high"])


@pytest.mark.parametrize("supply, kind", [("VSS", "nmos"), ("VDD", "pmos")])
def test_a_ring_not_tied_to_its_supply_fails(rings, drawn, tmp_path, supply, kind):
    misses, _ = rings.check(edited(drawn, tmp_path / "untied.gds", drop_label(supply)))
    assert misses and all(line.startswith(kind) and supply in line for line in misses)


def command(root, *words):
    python = os.environ.get("PYTHON_EXE", sys.executable)
    return subprocess.run([python, str(root / "checks/guard_rings.py"), *map(str, words)], capture_output=True, text=True)


def test_the_command_exits_by_its_verdict(root, drawn, tmp_path):
    assert command(root, drawn).returncode == 0
    result = command(root, edited(drawn, tmp_path / "no_ring.gds", remove_tap("nmos")))
    assert result.returncode == 1 and "miss: nmos gate" in result.stdout


def test_a_missing_or_garbled_layout_fails(root, tmp_path):
    missing = command(root, tmp_path / "absent.gds")
    assert missing.returncode == 2 and "no such layout" in missing.stderr
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout")
    result = command(root, garbled)
    assert result.returncode == 2 and result.stderr.count("\n") == 1


def test_a_layout_without_transistors_fails(root, tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("empty")
    cell.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "empty.gds"))
    result = command(root, tmp_path / "empty.gds")
    assert result.returncode == 2 and "no transistor gate" in result.stderr
