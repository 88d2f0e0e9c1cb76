import math
from dataclasses import dataclass
from pathlib import Path

from docladder import kit
from docladder.devices import Device, chain, read_devices, section, unknown, whole
from docladder.errors import DesignError, read_toml

NAME = "cmfb"
TITLE = "cmfb: gate-sensing common-mode feedback with a proportional path and an integrating path"
PORTS = ("INP", "INN", "VCM", "CMFB", "VBN", "VBPC", "VDD", "VSS")
# the static error alone, for the mismatch samples
VARIANTS = ("offset",)
GROUPS = ("diode", "sink", "ptail", "ppair", "itail", "ipair", "mirror", "trim")
KINDS = {"diode": "pfet", "sink": "nfet", "ptail": "pfet", "ppair": "pfet",
         "itail": "pfet", "ipair": "pfet", "mirror": "nfet", "trim": "nfet"}
UNITS_MAX = 32
CAP_UNITS_MAX = 8
# integrating capacitor units, kit MIM squares of this side
CAP_UNIT_UM = 20.0
# the pair tails' bias from tune_bias, and the bench's step at the loop break
VBPC_UA = 0.10
STEP_MV = 1.0


@dataclass(frozen=True)
class Sizes:
    path: Path
    devices: dict
    units: int
    cap_units: int


def read_sizes(path):
    path = Path(path)
    table = read_toml(path, "sizes file")
    unknown(table, ("proportional", "integrator", "device"), path)

    devices = read_devices(table, KINDS, path, "cmfb")
    for group in GROUPS:
        if devices[group].nf != 1:
            raise DesignError(f"{path}: device {group}: cmfb draws one finger a device, not nf = {devices[group].nf}")

    proportional = section(table, "proportional", path)
    unknown(proportional, ("units",), f"{path}: [proportional]")
    if "units" not in proportional:
        raise DesignError(f"{path}: [proportional] needs units")
    units = whole(proportional["units"], 2, UNITS_MAX, f"{path}: [proportional] units")

    integrator = section(table, "integrator", path)
    unknown(integrator, ("cap_units",), f"{path}: [integrator]")
    if "cap_units" not in integrator:
        raise DesignError(f"{path}: [integrator] needs cap_units")
    cap_units = whole(integrator["cap_units"], 1, CAP_UNITS_MAX, f"{path}: [integrator] cap_units")
    return Sizes(path, devices, units, cap_units)


def scaled(device, units):
    """A device of the same kind and length, units times as wide."""
    return Device(device.group, {"kind": device.kind, "w": round(device.w * units, 4), "l": device.l, "nf": 1})


def topology(sizes):
    """Drain, gate, source, body, group and device of each transistor before chaining."""
    devices = sizes.devices
    pair = devices["ppair"]
    rows = [("MD", "CMFB", "CMFB", "VDD", "VDD", "diode", devices["diode"]),
            ("MS", "CMFB", "VBN", "VSS", "VSS", "sink", devices["sink"])]

    # proportional path: one unit of each reference device feeds the diode
    for side, sense in (("A", "INP"), ("B", "INN")):
        tail = f"TP{side}"
        rows += [(f"MTP{side}", tail, "VBPC", "VDD", "VDD", "ptail", devices["ptail"]),
                 (f"MPS{side}", "VSS", sense, tail, "VDD", "ppair", scaled(pair, sizes.units)),
                 (f"MPF{side}", "CMFB", "VCM", tail, "VDD", "ppair", pair),
                 (f"MPR{side}", "VSS", "VCM", tail, "VDD", "ppair", scaled(pair, sizes.units - 1))]

    # integrating path: its output INT drives the trim device
    for side, sense in (("A", "INP"), ("B", "INN")):
        tail = f"TI{side}"
        rows += [(f"MTI{side}", tail, "VBPC", "VDD", "VDD", "itail", devices["itail"]),
                 (f"MIS{side}", "INT", sense, tail, "VDD", "ipair", devices["ipair"]),
                 (f"MIR{side}", "MIR", "VCM", tail, "VDD", "ipair", devices["ipair"])]
    rows += [("MMD", "MIR", "MIR", "VSS", "VSS", "mirror", devices["mirror"]),
             ("MMO", "INT", "MIR", "VSS", "VSS", "mirror", devices["mirror"]),
             ("MV", "CMFB", "INT", "VSS", "VSS", "trim", devices["trim"])]
    return rows


def instances(sizes):
    """Every transistor of the cell, in netlist order."""
    return [row for spec in topology(sizes) for row in chain(*spec, numbered=True)]


def capacitors(sizes):
    """The integrating capacitor's kit MIM units, top plate on INT."""
    return [(f"CI{index}", "INT", "VSS") for index in range(sizes.cap_units)]


def netlist_context(sizes):
    return dict(capacitors=capacitors(sizes), cap_unit_um=CAP_UNIT_UM)


def node_one(prototype, gm_target):
    """Node 1's capacitor as two anti-parallel kit MIM halves: the side of a square half (um)
    and the bottom plate that each side of the node carries (fF)."""
    g1, cutoff = prototype.g[0], prototype.fc
    half_ff = g1 * gm_target / (2 * math.pi * cutoff) / 2 * 1e15
    low, high = 1.0, 500.0
    for _ in range(60):
        side = 0.5 * (low + high)
        low, high = (side, high) if kit.mim_unit_ff(side, side) < half_ff else (low, side)
    side = round(0.5 * (low + high), 3)
    metal3 = kit.metal3_coefficients()
    bottom_ff = (metal3["area_af_um2"] * side * side + metal3["perimeter_af_um"] * 4 * side) * 1e-3
    return side, round(bottom_ff, 3)


def bench_context(sizes, prototype):
    from docladder.cells import gm_unit, sizes_file
    loads = gm_unit.read_sizes(sizes_file("gm_unit"))
    side, bottom_ff = node_one(prototype, loads.bias["gm_target"])
    return dict(half_side_um=side, bottom_ff=bottom_ff, loads=loads, replicas=gm_unit.replicas(loads), vtune=loads.vtune, bias=loads.bias,
                nominal_band=loads.segments["nominal_band"], vbpc_ua=VBPC_UA, step_mv=STEP_MV)
