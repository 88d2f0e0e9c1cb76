#!/usr/bin/env python3
"""Every transistor of a SKY130 layout must sit inside a closed tap ring of its well's type, tied to its supply.

Run with the Python that carries KLayout's module: $PYTHON_EXE checks/guard_rings.py CELL.gds [--cell NAME].
Exit status 0 when every gate is enclosed, 1 when one is not, 2 when the layout cannot be read.
"""
import argparse
import sys
from pathlib import Path

import klayout.db as db

DIFF = (65, 20)
TAP = (65, 44)
NWELL = (64, 20)
POLY = (66, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
SUPPLIES = {"nmos": "VSS", "pmos": "VDD"}


class LayoutError(Exception):
    pass


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: not a readable layout ({str(error).splitlines()[0]})") from None
    if cell_name:
        if not layout.has_cell(cell_name):
            raise LayoutError(f"{path}: no cell {cell_name}")
        return layout, layout.cell(cell_name)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells; name one with --cell")
    return layout, tops[0]


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def labels(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return [(text.string, text.position()) for text in db.Texts(cell.begin_shapes_rec(index)).each()]


def tied_rings(layout, cell, tap, supply):
    """The merged tap polygons whose contacts reach a metal1 shape labelled with the supply."""
    contacts = shapes(layout, cell, LICON)
    local = shapes(layout, cell, LI1).merged()
    vias = shapes(layout, cell, MCON)
    metal = shapes(layout, cell, MET1).merged()
    named = [position for text, position in labels(layout, cell, MET1_LABEL) if text == supply]
    rings = []
    for ring in tap.merged().each():
        ring_region = db.Region(ring)
        reached = metal.interacting(vias.interacting(local.interacting(contacts.interacting(ring_region))))
        if any(polygon.inside(position) for polygon in reached.each() for position in named):
            rings.append(ring)
    return rings


def holes(rings):
    region = db.Region()
    for ring in rings:
        for index in range(ring.holes()):
            region.insert(db.Polygon(list(ring.each_point_hole(index))))
    return region


def check(path, cell_name=None):
    """One line for each gate that is not enclosed, and the count of gates checked."""
    layout, cell = load(path, cell_name)
    gates = shapes(layout, cell, POLY) & shapes(layout, cell, DIFF)
    if gates.is_empty():
        raise LayoutError(f"{path}: no transistor gate (poly over diffusion) in {cell.name}")
    well = shapes(layout, cell, NWELL)
    tap = shapes(layout, cell, TAP)
    kinds = {
        "nmos": (gates - well, (tap & shapes(layout, cell, PSDM)) - well),
        "pmos": (gates & well, tap & shapes(layout, cell, NSDM) & well),
    }
    misses, count = [], 0
    scale = layout.dbu
    for kind, (kind_gates, kind_tap) in kinds.items():
        enclosed = holes(tied_rings(layout, cell, kind_tap, SUPPLIES[kind]))
        for gate in kind_gates.each():
            count += 1
            if db.Region(gate).inside(enclosed).is_empty():
                box = gate.bbox()
                misses.append(f"{kind} gate at ({box.center().x * scale:.3f}, {box.center().y * scale:.3f}) um is not "
                              f"inside a closed {'p+' if kind == 'nmos' else 'n+'} tap ring tied to {SUPPLIES[kind]}")
    return misses, count


def main(argv=None):
    parser = argparse.ArgumentParser(prog="guard_rings")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    try:
        misses, count = check(args.gds, args.cell)
    except LayoutError as error:
        print(f"guard_rings: {error}", file=sys.stderr)
        return 2
    for miss in misses:
        print(f"miss: {miss}")
    print(f"guard rings: {count - len(misses)} of {count} gates enclosed")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
