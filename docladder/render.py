import math
from pathlib import Path

from jinja2 import Environment, PackageLoader, StrictUndefined

from docladder.errors import DesignError, choice, number_in, read_text, read_toml
from docladder.layout.geometry import diffusion, island_fingers

# instance, drain, gate, source, body, device group
GM_UNIT_DEVICES = [
    ("MIP", "OUTN", "INP", "SP", "VSS", "input"),
    ("MIN", "OUTP", "INN", "SN", "VSS", "input"),
    ("MDP", "SP", "VTUNE", "DM", "VSS", "degen"),
    ("MDN", "DM", "VTUNE", "SN", "VSS", "degen"),
    ("MTP", "SP", "VBN", "VSS", "VSS", "tail"),
    ("MTN", "SN", "VBN", "VSS", "VSS", "tail"),
    ("MPP", "XP", "CMFB", "VDD", "VDD", "source"),
    ("MPN", "XN", "CMFB", "VDD", "VDD", "source"),
    ("MCP", "OUTN", "VCP", "XP", "VDD", "cascode"),
    ("MCN", "OUTP", "VCP", "XN", "VDD", "cascode"),
]

GROUPS = ("input", "degen", "tail", "source", "cascode")
GM_UNIT_PORTS = ("INP", "INN", "OUTP", "OUTN", "VTUNE", "VBN", "VCP", "CMFB", "VDD", "VSS")


# kit ranges of a g5v0d10v5 device, per finger, in um
FINGER_W = (0.42, 100.0)
LENGTH = (0.5, 100.0)
FINGERS = (1, 100)
VDD = 3.3
DEVICE_KEYS = ("kind", "w", "l", "nf")
VTUNE_KEYS = ("bottom", "nominal", "top")
BIAS_RANGES = {"ibias": (1e-9, 1e-3, "A"), "gm_target": (1e-9, 1e-3, "S"),
               "cascode_diode_w": (FINGER_W[0], FINGER_W[1], "um"), "cascode_diode_l": (LENGTH[0], LENGTH[1], "um")}


class Device:
    def __init__(self, group, table, where="device"):
        if not isinstance(table, dict):
            raise DesignError(f"{where} {group}: needs a table of kind, w, l and nf, not {table!r}")
        missing = [key for key in DEVICE_KEYS if key not in table]
        if missing:
            raise DesignError(f"{where} {group}: has no {missing[0]}")
        unknown(table, DEVICE_KEYS, f"{where} {group}")
        self.kind = table["kind"]
        if self.kind not in ("nfet", "pfet"):
            raise DesignError(f"{where} {group}: kind is nfet or pfet, not {self.kind!r}")
        nf = table["nf"]
        if isinstance(nf, bool) or not isinstance(nf, (int, float)) or not math.isfinite(nf) or int(nf) != nf:
            raise DesignError(f"{where} {group}: nf = {nf!r} is not a whole number")
        self.nf = int(number_in(int(nf), *FINGERS, f"{where} {group}: nf"))
        self.w = float(number_in(table["w"], 0.0, math.inf, f"{where} {group}: w", "um"))
        self.l = float(number_in(table["l"], 0.0, math.inf, f"{where} {group}: l", "um"))
        finger = self.w / self.nf
        if not (FINGER_W[0] <= finger <= FINGER_W[1] and LENGTH[0] <= self.l <= LENGTH[1]):
            raise DesignError(f"{where} {group}: w={self.w:g} l={self.l:g} nf={self.nf} is not a legal g5v0d10v5 size "
                              f"({FINGER_W[0]:g} to {FINGER_W[1]:g} um a finger, l {LENGTH[0]:g} to {LENGTH[1]:g} um)")
        junctions = diffusion(self.w, self.l, self.nf, island_fingers(group, self.nf))
        self.ad, self.as_, self.pd, self.ps = junctions.ad, junctions.as_, junctions.pd, junctions.ps
        self.group = group


def unknown(table, known, where):
    for key in sorted(set(table) - set(known)):
        choice(key, known, "key", where)


def section(table, name, path):
    given = table.get(name)
    if not isinstance(given, dict):
        raise DesignError(f"{path}: no [{name}] table" if given is None else f"{path}: {name} must be a table, not {given!r}")
    return given


def read_sizes(path):
    path = Path(path)
    table = read_toml(path, "sizes file")
    unknown(table, ("vtune", "device", "bias"), path)
    devices = section(table, "device", path)
    missing = [group for group in GROUPS if group not in devices]
    if missing:
        raise DesignError(f"{path}: no [device.{missing[0]}] table")
    unknown(devices, GROUPS, f"{path}: [device]")
    vtune = section(table, "vtune", path)
    unknown(vtune, VTUNE_KEYS, f"{path}: [vtune]")
    for key in VTUNE_KEYS:
        if key not in vtune:
            raise DesignError(f"{path}: [vtune] needs {key} in volts")
        number_in(vtune[key], 0.0, VDD, f"{path}: [vtune] {key}", "V")
    if not vtune["bottom"] < vtune["nominal"] < vtune["top"]:
        raise DesignError(f"{path}: [vtune] needs bottom < nominal < top")
    bias = section(table, "bias", path)
    unknown(bias, BIAS_RANGES, f"{path}: [bias]")
    for key, (low, high, unit) in BIAS_RANGES.items():
        if key not in bias:
            raise DesignError(f"{path}: [bias] needs a positive {key}")
        number_in(bias[key], low, high, f"{path}: [bias] {key}", unit)
    return {group: Device(group, devices[group], f"{path}: device") for group in GROUPS}, vtune, bias


def check_netlist(path, cell="gm_unit", ports=GM_UNIT_PORTS):
    """A netlist file that defines the cell with its ports in order, checked before any simulation."""
    lines = [line.split() for line in read_text(path, "netlist").splitlines()]
    heads = [words for words in lines if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell]
    if not heads:
        raise DesignError(f"{path}: no .subckt {cell} in the netlist")
    given = tuple(word for word in heads[0][2:] if "=" not in word)
    if given != tuple(ports):
        raise DesignError(f"{path}: .subckt {cell} has ports {' '.join(given)}, not {' '.join(ports)}")
    if not any(words and words[0].lower() == ".ends" for words in lines):
        raise DesignError(f"{path}: .subckt {cell} has no .ends")
    return Path(path)


def environment():
    return Environment(loader=PackageLoader("docladder"), undefined=StrictUndefined,
                       keep_trailing_newline=True, trim_blocks=False)


def gm_unit_netlist(sizes_file):
    devices, _, _ = read_sizes(sizes_file)
    rows = [(name, d, g, s, b, devices[group]) for name, d, g, s, b, group in GM_UNIT_DEVICES]
    template = environment().get_template("gm_unit.spice.j2")
    return template.render(devices=rows, ports=" ".join(GM_UNIT_PORTS), sizes_file=Path(sizes_file).as_posix())


def gm_unit_bench(sizes_file, spectrum=None):
    devices, vtune, bias = read_sizes(sizes_file)
    template = environment().get_template("gm_unit_bench.sp.j2")
    return template.render(vtune=vtune, bias=bias, gm_target=bias["gm_target"], tail=devices["tail"], source=devices["source"],
                           sizes_file=Path(sizes_file).as_posix(), spectrum=spectrum)
