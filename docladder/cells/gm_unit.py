from dataclasses import dataclass
from pathlib import Path

from docladder import kit
from docladder.devices import VDD, chain, read_devices, section, unknown, whole
from docladder.errors import DesignError, number_in, read_toml

NAME = "gm_unit"
TITLE = "gm_unit: degenerated NMOS transconductor with band-switched degeneration and cascoded PMOS sources"
PORTS = ("INP", "INN", "OUTP", "OUTN", "VTUNE", "VSEG0", "VSEG1", "VBN", "VCP", "CMFB", "VDD", "VSS")
GROUPS = ("input", "degen", "tail", "source", "cascode")
KINDS = {"input": "nfet", "degen": "nfet", "tail": "nfet", "source": "pfet", "cascode": "pfet"}

# degeneration segments and the gate that each one takes
SEGMENTS = {"base": "VTUNE", "band0": "VSEG0", "band1": "VSEG1"}
BANDS = (0, 1, 2, 3)
UNITS_MAX = 16

VTUNE_KEYS = ("bottom", "nominal", "top")
SEGMENT_KEYS = (*SEGMENTS, "nominal_band")
BIAS_RANGES = {"ibias": (1e-9, 1e-3, "A"), "gm_target": (1e-9, 1e-3, "S"), "cascode_head": (0.2, 1.5, "V")}
LEAD_KEYS = ("side_um",)

# lead capacitors: one square kit MIM unit from each source node to VSS, top plate on the source
LEADS = (("CKP", "SP"), ("CKN", "SN"))

# drain, gate, source and body of each device outside the degeneration
TOPOLOGY = (
    ("MIP", "OUTN", "INP", "SP", "VSS", "input"),
    ("MIN", "OUTP", "INN", "SN", "VSS", "input"),
    ("MTP", "SP", "VBN", "VSS", "VSS", "tail"),
    ("MTN", "SN", "VBN", "VSS", "VSS", "tail"),
    ("MPP", "XP", "CMFB", "VDD", "VDD", "source"),
    ("MPN", "XN", "CMFB", "VDD", "VDD", "source"),
    ("MCP", "OUTN", "VCP", "XP", "VDD", "cascode"),
    ("MCN", "OUTP", "VCP", "XN", "VDD", "cascode"),
)


@dataclass(frozen=True)
class Sizes:
    path: Path
    devices: dict
    vtune: dict
    segments: dict
    bias: dict
    lead_um: float

    def units(self, band):
        """Degeneration units whose gates take V_TUNE in a band."""
        return self.segments["base"] + self.segments["band0"] * (band & 1) + self.segments["band1"] * (band >> 1)


def read_sizes(path):
    path = Path(path)
    table = read_toml(path, "sizes file")
    unknown(table, ("vtune", "segments", "device", "bias", "lead"), path)

    devices = read_devices(table, KINDS, path, "gm_unit")

    vtune = section(table, "vtune", path)
    unknown(vtune, VTUNE_KEYS, f"{path}: [vtune]")
    for key in VTUNE_KEYS:
        if key not in vtune:
            raise DesignError(f"{path}: [vtune] needs {key} in volts")
        number_in(vtune[key], 0.0, VDD, f"{path}: [vtune] {key}", "V")
    if not vtune["bottom"] < vtune["nominal"] < vtune["top"]:
        raise DesignError(f"{path}: [vtune] needs bottom < nominal < top")

    segments = section(table, "segments", path)
    unknown(segments, SEGMENT_KEYS, f"{path}: [segments]")
    for key in SEGMENT_KEYS:
        if key not in segments:
            raise DesignError(f"{path}: [segments] needs {key}")
    counts = {key: whole(segments[key], 1, UNITS_MAX, f"{path}: [segments] {key}") for key in SEGMENTS}
    if sum(counts.values()) > UNITS_MAX:
        raise DesignError(f"{path}: [segments] holds {sum(counts.values())} units, more than {UNITS_MAX}")
    counts["nominal_band"] = whole(segments["nominal_band"], BANDS[0], BANDS[-1], f"{path}: [segments] nominal_band")

    bias = section(table, "bias", path)
    unknown(bias, BIAS_RANGES, f"{path}: [bias]")
    for key, (low, high, unit) in BIAS_RANGES.items():
        if key not in bias:
            raise DesignError(f"{path}: [bias] needs a positive {key}")
        number_in(bias[key], low, high, f"{path}: [bias] {key}", unit)

    lead = section(table, "lead", path)
    unknown(lead, LEAD_KEYS, f"{path}: [lead]")
    if "side_um" not in lead:
        raise DesignError(f"{path}: [lead] needs side_um, the side of a square MIM unit in um")
    side = float(number_in(lead["side_um"], *kit.MIM_SIDE_UM, f"{path}: [lead] side_um", "um"))
    return Sizes(path, devices, dict(vtune), counts, dict(bias), side)


def unit_gates(segments):
    return [gate for key, gate in SEGMENTS.items() for _ in range(segments[key])]


def gates_on(band):
    """The degeneration gates that tune_bias drives to V_TUNE in a band; the others sit at VSS."""
    return {"VTUNE"} | ({"VSEG0"} if band & 1 else set()) | ({"VSEG1"} if band >> 1 else set())


def instances(sizes):
    """Every transistor of the cell, in netlist order."""
    rows = []
    devices = sizes.devices
    for name, drain, gate, source, body, group in TOPOLOGY[:2]:
        rows += chain(name, drain, gate, source, body, group, devices[group])
    for unit, gate in enumerate(unit_gates(sizes.segments)):
        rows += chain(f"MDP{unit}", "SP", gate, "DM", "VSS", "degen", devices["degen"])
        rows += chain(f"MDN{unit}", "DM", gate, "SN", "VSS", "degen", devices["degen"])
    for name, drain, gate, source, body, group in TOPOLOGY[2:]:
        rows += chain(name, drain, gate, source, body, group, devices[group])
    return rows


def capacitors(sizes):
    """The lead capacitors, as name, top plate and bottom plate."""
    return [(name, source, "VSS") for name, source in LEADS]


def netlist_context(sizes):
    return dict(capacitors=capacitors(sizes), cap_side_um=sizes.lead_um)


def replicas(sizes):
    """Diode-connected bias replicas of the tail, source and cascode for the benches, each drawn as the
    cell draws its device; the cascode replica's source is the net HEAD, cascode_head above VCM."""
    devices = sizes.devices
    return (chain("MBN", "VBN", "VBN", "0", "0", "tail", devices["tail"])
            + chain("MBP", "VBP", "VBP", "VDD", "VDD", "source", devices["source"])
            + chain("MBC", "VCP", "VCP", "HEAD", "VDD", "cascode", devices["cascode"]))


def bench_context(sizes, prototype):
    """What the cell bench's template needs beyond the filter's common values."""
    return dict(replicas=replicas(sizes), vtune=sizes.vtune, bias=sizes.bias, bands=BANDS,
                nominal_band=sizes.segments["nominal_band"])
