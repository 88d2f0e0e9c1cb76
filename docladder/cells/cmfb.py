import math
from dataclasses import dataclass
from pathlib import Path

from docladder import kit
from docladder.devices import Device, chain, read_devices, section, unknown, whole
from docladder.errors import DesignError, number_in, read_toml

NAME = "cmfb"
TITLE = "cmfb: common-mode feedback with a linear gate-sensing front end, proportional and integrating paths"
PORTS = ("INP", "INN", "VCM", "CMFB", "VBN", "VBPC", "VDD", "VSS")
# the static error alone, for the mismatch samples
VARIANTS = ("offset",)
KINDS = {
    "diode": "pfet", "sink": "nfet", "trim": "nfet",
    "tail": "pfet", "tail_cascode": "pfet", "shift": "pfet", "shift_sink": "nfet", "degen": "pfet", "pair": "pfet",
    "prop_mirror_n": "nfet", "prop_mirror_p": "pfet",
    "int_mirror_n": "nfet", "int_mirror_p": "pfet", "int_cascode_n": "nfet", "int_cascode_p": "pfet",
}
GROUPS = tuple(KINDS)
SECTIONS = {
    "sensor": ("units", "proportional"),
    "proportional": ("mirror_ratio",),
    "integrator": ("mirror_ratio", "cap_units"),
}
UNITS_MAX = 32
CAP_UNITS_MAX = 8
RATIO_RANGE = (1.0, 40.0)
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
    proportional_units: int
    proportional_ratio: float
    integrator_ratio: float
    cap_units: int


def read_sizes(path):
    path = Path(path)
    table = read_toml(path, "sizes file")
    unknown(table, (*SECTIONS, "device"), path)

    devices = read_devices(table, KINDS, path, "cmfb")
    for group in GROUPS:
        if devices[group].nf != 1:
            raise DesignError(f"{path}: device {group}: cmfb draws one finger a device, not nf = {devices[group].nf}")

    values = {}
    for name, keys in SECTIONS.items():
        part = section(table, name, path)
        unknown(part, keys, f"{path}: [{name}]")
        for key in keys:
            if key not in part:
                raise DesignError(f"{path}: [{name}] needs {key}")
            values[name, key] = part[key]

    units = whole(values["sensor", "units"], 2, UNITS_MAX, f"{path}: [sensor] units")
    proportional = whole(values["sensor", "proportional"], 1, units - 1, f"{path}: [sensor] proportional")
    cap_units = whole(values["integrator", "cap_units"], 1, CAP_UNITS_MAX, f"{path}: [integrator] cap_units")
    ratios = [float(number_in(values[name, key], *RATIO_RANGE, f"{path}: [{name}] {key}"))
              for name, key in (("proportional", "mirror_ratio"), ("integrator", "mirror_ratio"))]
    unit = devices["pair"].w / units
    if unit < 0.42 - 1e-9:
        raise DesignError(f"{path}: a pair of {devices['pair'].w:g} um in {units} units gives {unit:.3f} um units, "
                          f"narrower than 0.42 um")
    return Sizes(path, devices, units, proportional, *ratios, cap_units)


def scaled(device, factor):
    """A device of the same kind and length, factor times as wide."""
    return Device(device.group, {"kind": device.kind, "w": round(device.w * factor, 4), "l": device.l, "nf": 1})


def topology(sizes):
    """Drain, gate, source, body, group and device of each transistor before chaining."""
    devices = sizes.devices
    pair = devices["pair"]
    units, proportional = sizes.units, sizes.proportional_units
    rest = units - 1 - proportional
    rows = [("MD", "CMFB", "CMFB", "VDD", "VDD", "diode", devices["diode"]),
            ("MS", "CMFB", "VBN", "VSS", "VSS", "sink", devices["sink"]),
            ("MV", "CMFB", "INT", "VSS", "VSS", "trim", devices["trim"])]

    # sensor: one degenerated pair for each side of the node against VCM, in its own well at the
    # tail; the degeneration gates sit two diode drops below the tail, so that their conductance
    # does not follow the node's common mode
    for side, sense in (("A", "INP"), ("B", "INN")):
        tail, gate, step = f"T{side}", f"G{side}", f"Q{side}"
        rows += [(f"MK{side}", f"K{side}", "VBPC", "VDD", "VDD", "tail", devices["tail"]),
                 (f"MC{side}", tail, "VBPC", f"K{side}", "VDD", "tail_cascode", devices["tail_cascode"]),
                 (f"MQ{side}", step, step, tail, tail, "shift", devices["shift"]),
                 (f"MU{side}", gate, gate, step, step, "shift", devices["shift"]),
                 (f"MZ{side}", gate, "VBN", "VSS", "VSS", "shift_sink", devices["shift_sink"]),
                 (f"MRS{side}", f"SS{side}", gate, tail, tail, "degen", devices["degen"]),
                 (f"MRR{side}", f"SR{side}", gate, tail, tail, "degen", devices["degen"]),
                 (f"MSI{side}", "MIA", sense, f"SS{side}", tail, "pair", scaled(pair, 1 / units)),
                 (f"MSP{side}", "MPA", sense, f"SS{side}", tail, "pair", scaled(pair, proportional / units)),
                 (f"MRI{side}", "MIR", "VCM", f"SR{side}", tail, "pair", scaled(pair, 1 / units)),
                 (f"MRP{side}", "MQA", "VCM", f"SR{side}", tail, "pair", scaled(pair, proportional / units))]
        if rest:
            rows += [(f"MSD{side}", "XS", sense, f"SS{side}", tail, "pair", scaled(pair, rest / units)),
                     (f"MRD{side}", "XR", "VCM", f"SR{side}", tail, "pair", scaled(pair, rest / units))]

    # proportional path: the reference side sources into the diode node and the sense side sinks
    # from it, each through a mirror
    prop_n, prop_p, ratio = devices["prop_mirror_n"], devices["prop_mirror_p"], sizes.proportional_ratio
    rows += [("MQD", "MQA", "MQA", "VSS", "VSS", "prop_mirror_n", scaled(prop_n, ratio)),
             ("MQO", "MQP", "MQA", "VSS", "VSS", "prop_mirror_n", prop_n),
             ("MQP", "MQP", "MQP", "VDD", "VDD", "prop_mirror_p", prop_p),
             ("MQQ", "CMFB", "MQP", "VDD", "VDD", "prop_mirror_p", prop_p),
             ("MPD", "MPA", "MPA", "VSS", "VSS", "prop_mirror_n", scaled(prop_n, ratio)),
             ("MPO", "CMFB", "MPA", "VSS", "VSS", "prop_mirror_n", prop_n)]
    if rest:
        dump = scaled(prop_n, ratio * rest / proportional)
        rows += [("MXS", "XS", "XS", "VSS", "VSS", "prop_mirror_n", dump),
                 ("MXR", "XR", "XR", "VSS", "VSS", "prop_mirror_n", dump)]

    # integrating path: sense unit less reference unit into INT, through self-cascoded mirrors
    int_n, int_p = devices["int_mirror_n"], devices["int_mirror_p"]
    top_n, top_p, ratio = devices["int_cascode_n"], devices["int_cascode_p"], sizes.integrator_ratio
    for name, drain, gate, rail, low, top, factor in (
            ("MMD", "MIR", "MIR", "VSS", int_n, top_n, ratio), ("MMO", "INT", "MIR", "VSS", int_n, top_n, 1),
            ("MNA", "MIA", "MIA", "VSS", int_n, top_n, ratio), ("MNB", "MPC", "MIA", "VSS", int_n, top_n, 1),
            ("MPC", "MPC", "MPC", "VDD", int_p, top_p, 1), ("MPE", "INT", "MPC", "VDD", int_p, top_p, 1)):
        kind = "int_mirror_n" if rail == "VSS" else "int_mirror_p"
        rows += [(f"{name}B", f"{name}K", gate, rail, rail, kind, scaled(low, factor)),
                 (f"{name}T", drain, gate, f"{name}K", rail, kind.replace("mirror", "cascode"), scaled(top, factor))]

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
