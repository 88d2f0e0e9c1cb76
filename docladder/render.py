from pathlib import Path

from jinja2 import Environment, PackageLoader, StrictUndefined

from docladder.errors import DesignError, read_toml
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


class Device:
    def __init__(self, group, table):
        try:
            self.kind = table["kind"]
            self.w = float(table["w"])
            self.l = float(table["l"])
            self.nf = int(table["nf"])
        except (KeyError, TypeError, ValueError) as error:
            raise DesignError(f"device {group}: needs kind, w, l and nf as numbers ({error})") from None
        if self.kind not in ("nfet", "pfet"):
            raise DesignError(f"device {group}: kind is nfet or pfet, not {self.kind!r}")
        if self.w <= 0 or self.l < 0.5 or self.nf < 1 or self.w / self.nf < 0.42:
            raise DesignError(f"device {group}: w={self.w} l={self.l} nf={self.nf} is not a legal g5v0d10v5 size")
        junctions = diffusion(self.w, self.l, self.nf, island_fingers(group, self.nf))
        self.ad, self.as_, self.pd, self.ps = junctions.ad, junctions.as_, junctions.pd, junctions.ps
        self.group = group


def read_sizes(path):
    path = Path(path)
    table = read_toml(path, "sizes file")
    devices = table.get("device", {})
    missing = [group for group in GROUPS if group not in devices]
    if missing:
        raise DesignError(f"{path}: no [device.{missing[0]}] table")
    vtune = table.get("vtune", {})
    for key in ("bottom", "nominal", "top"):
        if not isinstance(vtune.get(key), (int, float)):
            raise DesignError(f"{path}: [vtune] needs {key} in volts")
    if not vtune["bottom"] < vtune["nominal"] < vtune["top"]:
        raise DesignError(f"{path}: [vtune] needs bottom < nominal < top")
    bias = table.get("bias", {})
    for key in ("ibias", "gm_target", "cascode_diode_w", "cascode_diode_l"):
        if not isinstance(bias.get(key), (int, float)) or bias[key] <= 0:
            raise DesignError(f"{path}: [bias] needs a positive {key}")
    return {group: Device(group, devices[group]) for group in GROUPS}, vtune, bias


def environment():
    return Environment(loader=PackageLoader("docladder"), undefined=StrictUndefined,
                       keep_trailing_newline=True, trim_blocks=False)


def gm_unit_netlist(sizes_file):
    devices, _, _ = read_sizes(sizes_file)
    rows = [(name, d, g, s, b, devices[group]) for name, d, g, s, b, group in GM_UNIT_DEVICES]
    template = environment().get_template("gm_unit.spice.j2")
    return template.render(devices=rows, sizes_file=Path(sizes_file).as_posix())


def gm_unit_bench(sizes_file, spectrum=None):
    devices, vtune, bias = read_sizes(sizes_file)
    template = environment().get_template("gm_unit_bench.sp.j2")
    return template.render(vtune=vtune, bias=bias, gm_target=bias["gm_target"], tail=devices["tail"], source=devices["source"],
                           sizes_file=Path(sizes_file).as_posix(), spectrum=spectrum)
