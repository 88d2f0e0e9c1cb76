import json
import math
from dataclasses import dataclass
from pathlib import Path

from docladder import kit, ngspice
from docladder.cells import gm_unit, lpf5_8k
from docladder.errors import DesignError, read_text
from docladder.figures import read_figures
from docladder.ladder import wiring
from docladder.render import check_netlist, environment
from docladder.spec import read_spec

SPEC = "spec/lpf5_8k.toml"
SIZES = "design/lpf5_8k/gm_unit_adopted.toml"
GM_UNIT = "cells/gm_unit.spice"
CMFB = "cells/cmfb.spice"
FILTER = "design/lpf5_8k/lpf5_8k_adopted.toml"
REPORT = "design/lpf5_8k/capacitors.json"
RUN = "build/capacitors"
CMFB_PORTS = ("INP", "INN", "VCM", "CMFB", "VBN", "VBPC", "VDD", "VSS")
PORTS = ("P", "N", "VSS")
MIM = "sky130_fd_pr__cap_mim_m3_1"

UNIT_UM = 20.0
FRACTION_MIN_UM = 5.0
GRID_UM = 0.01
TOLERANCE = 0.002
OUTPUT_LOAD_F = 1e-12
ESTIMATE_HZ = 8000.0
ESTIMATE_CORNER = ("tt", 27.0)

# the cmfb tails take their bias from 100 nA into one 0.42/20 um pfet diode, as in the cmfb bench
CMFB_TAIL_A = 100e-9
CMFB_DIODE = (0.42, 20.0)

# the rescap coefficients' perimeter term gives about 1 % more than the kit model on a 5 um unit
MODEL_TOLERANCE = 0.001
LIN_TOLERANCE = {"capacitor": 0.01, "unit": 0.01, "fraction": 0.015}
STRAY_F = 1e-15


@dataclass(frozen=True)
class Half:
    whole: int
    fractions: tuple

    @property
    def units(self):
        return self.whole + len(self.fractions)

    def lengths(self):
        return (UNIT_UM,) * self.whole + self.fractions


@dataclass(frozen=True)
class Unit:
    half: str
    row: int
    column: int
    length: float

    @property
    def name(self):
        return f"X{self.half}_{self.row}_{self.column}"

    @property
    def plates(self):
        return {"A": ("P", "N"), "B": ("N", "P"), "D": ("VSS", "VSS")}[self.half]


@dataclass(frozen=True)
class Array:
    rows: int
    columns: int
    units: tuple

    def of(self, half):
        return [unit for unit in self.units if unit.half == half]


# node sizing

def unit_ff(length_um=UNIT_UM):
    return kit.mim_unit_ff(UNIT_UM, length_um)


def length_for(capacitance_ff):
    """The length of a unit of the standard width that the kit model gives this capacitance."""
    intercept = unit_ff(0.0)
    slope = unit_ff(1.0) - intercept
    return round((capacitance_ff - intercept) / slope / GRID_UM) * GRID_UM


def split(half_ff):
    """Whole units and the fractional units that hold one half's capacitance to the grid.

    A remainder smaller than a 5 um unit is shared with one whole unit by two fractional units,
    because no unit may be shorter than 5 um.
    """
    whole_ff = unit_ff()
    whole = math.floor(half_ff / whole_ff)
    rest = half_ff - whole * whole_ff
    length = length_for(rest)
    if rest < (unit_ff(1.0) - unit_ff(0.0)) * GRID_UM / 2:
        return Half(whole, ())
    if length >= UNIT_UM - GRID_UM / 2:
        return Half(whole + 1, ())
    if length >= FRACTION_MIN_UM:
        return Half(whole, (round(length, 2),))
    if whole < 1:
        raise DesignError(f"a half of {half_ff:.1f} fF is smaller than a {FRACTION_MIN_UM:g} um unit")
    shared = round(length_for((rest + whole_ff) / 2), 2)
    return Half(whole - 1, (shared, shared))


def drawn_ff(half):
    return 2 * sum(unit_ff(length) for length in half.lengths())


def lin_ff(half, corner="typical"):
    return 2 * sum(kit.mim_unit_lin_ff(UNIT_UM, length, corner) for length in half.lengths())


def bottom_plate_ff(half, metal3):
    """Metal3 bottom plates of one half to substrate, which one side of the node carries."""
    area = sum(UNIT_UM * length for length in half.lengths())
    perimeter = sum(2 * (UNIT_UM + length) for length in half.lengths())
    return (metal3["area_af_um2"] * area + metal3["perimeter_af_um"] * perimeter) / 1000


def check_error(target_ff, drawn, node):
    error = (drawn - target_ff) / target_ff
    if abs(error) > TOLERANCE:
        raise DesignError(f"C{node}: drawn {drawn / 1000:.4f} pF misses its target {target_ff / 1000:.4f} pF "
                          f"by {100 * error:+.3f} %, more than {100 * TOLERANCE:g} %")
    return error


def size_node(node, ideal_ff, cells_ff, load_ff, metal3):
    """Units of a node's capacitor, found again after the bottom plates they add to the node's parasitics."""
    bottom = 0.0
    for _ in range(20):
        parasitic = cells_ff + load_ff + bottom / 2
        target = ideal_ff - parasitic
        if target <= 0:
            raise DesignError(f"C{node}: the node's parasitics of {parasitic / 1000:.3f} pF exceed "
                              f"g Gm / (2 pi fc) = {ideal_ff / 1000:.3f} pF")
        half = split(target / 2)
        new_bottom = bottom_plate_ff(half, metal3)
        if math.isclose(new_bottom, bottom, rel_tol=0, abs_tol=1e-9):
            break
        bottom = new_bottom
    else:
        raise DesignError(f"C{node}: the unit count does not settle with its own bottom plates")
    drawn = drawn_ff(half)
    return dict(node=node, ideal_pf=ideal_ff / 1000, cells_pf=cells_ff / 1000, load_pf=load_ff / 1000,
                bottom_pf=bottom / 2000, cpar_pf=parasitic / 1000, target_pf=target / 1000,
                whole=half.whole, fractions_um=list(half.fractions), drawn_pf=drawn / 1000,
                error_pct=100 * check_error(target, drawn, node))


def ladder(spec_file=SPEC, sizes_file=SIZES):
    """Element values, Gm and cutoff, from the specification and the adopted gm_unit sizes."""
    spec = read_spec(spec_file)
    prototype = spec.prototype
    if not math.isclose(prototype.load, 1.0, rel_tol=1e-9):
        raise DesignError(f"{spec_file}: the ladder's load of {prototype.load:.6f} is not a unit cell; "
                          f"the capacitors are planned for odd-order ladders")
    sizes = gm_unit.read_sizes(sizes_file)
    return prototype, sizes, spec.supply


def sizing(cells_pf, spec_file=SPEC, sizes_file=SIZES):
    prototype, sizes, _ = ladder(spec_file, sizes_file)
    if len(cells_pf) != prototype.order:
        raise DesignError(f"{len(cells_pf)} node parasitics for a ladder of {prototype.order} nodes")
    metal3 = kit.metal3_coefficients()
    scale_ff = sizes.bias["gm_target"] / (2 * math.pi * prototype.fc) * 1e15
    rows = []
    for index, (value, cells) in enumerate(zip(prototype.g, cells_pf)):
        node = index + 1
        load = OUTPUT_LOAD_F * 1e15 / 2 if node == prototype.order else 0.0
        row = size_node(node, value * scale_ff, cells * 1000, load, metal3)
        rows.append(dict(g=value, **row))
    return rows


# array plan

def plan(half):
    """Both halves on a checkerboard near square, fractional units last, in a ring of dummies."""
    count = 2 * half.units
    columns = math.ceil(math.sqrt(count))
    rows = math.ceil(count / columns)
    lengths = half.lengths()
    slots = {0: [], 1: []}
    for row in range(1, rows + 1):
        for column in range(1, columns + 1):
            slots[(row + column) % 2].append((row, column))
    units = {}
    for parity, name in ((0, "A"), (1, "B")):
        for (row, column), length in zip(slots[parity], lengths):
            units[row, column] = Unit(name, row, column, length)
    for row in range(rows + 2):
        for column in range(columns + 2):
            units.setdefault((row, column), Unit("D", row, column, UNIT_UM))
    return Array(rows, columns, tuple(units[key] for key in sorted(units)))


def netlist(node, row, report_path=REPORT):
    half = Half(row["whole"], tuple(row["fractions_um"]))
    array = plan(half)
    name = f"cap_c{node}"
    template = environment().get_template("cap.spice.j2")
    return template.render(cell=name, node=node, ports=" ".join(PORTS), mim=MIM, array=array, width=UNIT_UM,
                           report=Path(report_path).as_posix(), drawn_pf=row["drawn_pf"],
                           dummies=len(array.of("D")), size=lambda value: f"{value:g}")


# report

def read_report(path=REPORT):
    text = read_text(path, "capacitor report")
    try:
        report = json.loads(text)
        nodes = report["nodes"]
        cells = [float(row["cells_pf"]) for row in nodes]
        recorded = [(int(row["whole"]), [float(value) for value in row["fractions_um"]]) for row in nodes]
    except json.JSONDecodeError as error:
        raise DesignError(f"{path}: not JSON ({error.msg} at line {error.lineno})") from None
    except (KeyError, TypeError, ValueError):
        raise DesignError(f"{path}: needs nodes, each with cells_pf, whole and fractions_um") from None
    if not all(math.isfinite(value) and value >= 0 for value in cells):
        raise DesignError(f"{path}: a cells_pf is not a finite capacitance")
    return report, cells, recorded


def planned(report_path=REPORT, spec_file=SPEC, sizes_file=SIZES):
    """The sizing again from the report's measured parasitics; it must give the report's own counts."""
    _, cells, recorded = read_report(report_path)
    rows = sizing(cells, spec_file, sizes_file)
    for row, (whole, fractions) in zip(rows, recorded):
        if (row["whole"], row["fractions_um"]) != (whole, fractions):
            raise DesignError(f"{report_path}: C{row['node']} records {whole} units and {fractions} um, the kit "
                              f"and sizes now give {row['whole']} and {row['fractions_um']}; "
                              f"run docladder capacitors estimate")
    return rows


def write_netlists(folder, report_path=REPORT, spec_file=SPEC, sizes_file=SIZES):
    folder = Path(folder)
    paths = []
    for row in planned(report_path, spec_file, sizes_file):
        path = folder / f"cap_c{row['node']}.spice"
        folder.mkdir(parents=True, exist_ok=True)
        path.write_text(netlist(row["node"], row, report_path))
        paths.append(path)
    return paths


# parasitic estimate

def connections(order):
    """Input and output nets of every gm_unit as the ladder connects them; a crossed output is a minus sign."""
    return wiring(order, lambda k: (f"n{k}p", f"n{k}n"), ("inp", "inn"))


def estimate(run=RUN, spec_file=SPEC, sizes_file=SIZES, gm_file=GM_UNIT, cmfb_file=CMFB, filter_file=FILTER):
    """Differential capacitance of each node, in pF, with every cell connected as the filter connects it,
    and the grounded units that the filter's sizes give each node."""
    prototype, sizes, supply = ladder(spec_file, sizes_file)
    ground = lpf5_8k.read_sizes(filter_file).ground
    if len(ground) != prototype.order:
        raise DesignError(f"{filter_file}: grounded units for {len(ground)} nodes, the ladder has {prototype.order}")
    check_netlist(gm_file, "gm_unit", gm_unit.PORTS)
    check_netlist(cmfb_file, "cmfb", CMFB_PORTS)
    kit.metal3_coefficients()
    models = ngspice.check()

    gates = gm_unit.gates_on(sizes.segments["nominal_band"])
    vtune = sizes.vtune["nominal"]
    deck = environment().get_template("cap_estimate.sp.j2").render(
        models=models, process=ESTIMATE_CORNER[0], temp=ESTIMATE_CORNER[1],
        gm_unit=Path(gm_file).resolve(), cmfb=Path(cmfb_file).resolve(), sizes_file=Path(sizes_file).as_posix(),
        vdd=supply["vdd_v"], vcm=supply["vcm_v"], bias=sizes.bias, vtune=vtune, band=sizes.segments["nominal_band"],
        vseg0=vtune if "VSEG0" in gates else 0.0, vseg1=vtune if "VSEG1" in gates else 0.0,
        replicas=gm_unit.replicas(sizes), cmfb_tail=CMFB_TAIL_A, cmfb_diode=CMFB_DIODE,
        cells=connections(prototype.order), nodes=range(1, prototype.order + 1), frequency=ESTIMATE_HZ,
        ground=ground, mim=MIM, ground_unit_um=f"{lpf5_8k.GROUND_UNIT_UM:g}")
    folder = Path(run)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "estimate.sp").write_text(deck)
    output = ngspice.run(folder, "estimate.sp", strict=True)
    names = [f"cpar{k}_ff" for k in range(1, prototype.order + 1)]
    figures = read_figures(output, names, source=str(folder / "estimate.out"))
    return [round(figures[name] / 1000, 6) for name in names]


def report(rows, command, inputs):
    metal3 = kit.metal3_coefficients()
    prototype, sizes, _ = ladder(inputs["spec"], inputs["sizes"])
    arrays = [plan(Half(row["whole"], tuple(row["fractions_um"]))) for row in rows]
    nodes = [dict(row, rows=array.rows, columns=array.columns, dummies=len(array.of("D")))
             for row, array in zip(rows, arrays)]
    return {
        "generated_by": command,
        "corner": ESTIMATE_CORNER[0],
        "frequency_hz": ESTIMATE_HZ,
        "inputs": inputs,
        "gm_s": sizes.bias["gm_target"],
        "fc_hz": prototype.fc,
        "unit_ff": unit_ff(),
        "metal3": metal3,
        "cmfb_tail_a": CMFB_TAIL_A,
        "nodes": nodes,
    }


def write_report(path, content):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(content, indent=1) + "\n")
    return path


# second opinion

def compare(what, value, expected, tolerance, source):
    """A line of the comparison in fF, and a miss when the two differ by more than the tolerance."""
    error = (value - expected) / expected
    line = f"{what}: ngspice {value:.3f} fF, {source} {expected:.3f} fF ({100 * error:+.3f} %)"
    if abs(error) > tolerance:
        return line, f"{what} differs from {source} by {100 * error:+.3f} %, more than {100 * tolerance:g} %"
    return line, None


def stray(what, side, value):
    line = f"{what} {side} to VSS: {value:.4f} fF"
    if abs(value) > STRAY_F * 1e15:
        return line, f"{what} carries {value:.3f} fF from {side} to VSS, more than {STRAY_F * 1e15:g} fF"
    return line, None


def check(folder="cells", report_path=REPORT, run=f"{RUN}/check", spec_file=SPEC, sizes_file=SIZES):
    """Each capacitor netlist, a whole unit and each fractional unit in ngspice against the planned kit figures."""
    rows = planned(report_path, spec_file, sizes_file)
    paths = []
    for row in rows:
        path = Path(folder) / f"cap_c{row['node']}.spice"
        check_netlist(path, f"cap_c{row['node']}", PORTS)
        paths.append(path.resolve())
    models = ngspice.check()
    fractions = sorted({length for row in rows for length in row["fractions_um"]})
    pieces = [("unit", UNIT_UM)] + [(f"fraction{index}", length) for index, length in enumerate(fractions)]
    deck = environment().get_template("cap_check.sp.j2").render(
        models=models, process=ESTIMATE_CORNER[0], temp=ESTIMATE_CORNER[1], paths=paths,
        nodes=[row["node"] for row in rows], pieces=pieces, width=UNIT_UM, mim=MIM, size=lambda value: f"{value:g}")
    run = Path(run)
    run.mkdir(parents=True, exist_ok=True)
    (run / "check.sp").write_text(deck)
    output = ngspice.run(run, "check.sp", strict=True)
    names = ([f"c{row['node']}_{part}_ff" for row in rows for part in ("pn", "pvss", "nvss")]
             + [f"{name}_ff" for name, _ in pieces])
    measured = read_figures(output, names, source=str(run / "check.out"))

    results = []
    for row in rows:
        node = row["node"]
        half = Half(row["whole"], tuple(row["fractions_um"]))
        value = measured[f"c{node}_pn_ff"]
        results.append(compare(f"cap_c{node}", value, drawn_ff(half), MODEL_TOLERANCE, "kit model"))
        results.append(compare(f"cap_c{node}", value, lin_ff(half), LIN_TOLERANCE["capacitor"], "area and perimeter"))
        for side in ("P", "N"):
            results.append(stray(f"cap_c{node}", side, measured[f"c{node}_{side.lower()}vss_ff"]))
    for name, length in pieces:
        what = f"unit {UNIT_UM:g} x {length:g} um"
        kind = "unit" if name == "unit" else "fraction"
        value = measured[f"{name}_ff"]
        results.append(compare(what, value, unit_ff(length), MODEL_TOLERANCE, "kit model"))
        results.append(compare(what, value, kit.mim_unit_lin_ff(UNIT_UM, length, "typical"), LIN_TOLERANCE[kind],
                               "area and perimeter"))
    lines = [line for line, _ in results]
    misses = [miss for _, miss in results if miss]
    return lines, misses
