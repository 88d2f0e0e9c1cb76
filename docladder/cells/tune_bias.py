from dataclasses import dataclass
from pathlib import Path

from docladder.cells import gm_unit
from docladder.devices import chain, read_devices, section, unknown
from docladder.errors import DesignError, number_in, read_toml

NAME = "tune_bias"
TITLE = "tune_bias: IBIAS mirrors, cascode bias referred to VCM, ICTRL to V_TUNE and the band switches"
PORTS = ("IBIAS", "ICTRL", "BAND0", "BAND1", "VCM", "VTUNE", "VSEG0", "VSEG1", "VBN", "VCP", "VBPC", "VDD", "VSS")
KINDS = {
    "master": "nfet", "replica_tail": "nfet", "cascode_sink": "nfet", "cmfb_sink": "nfet",
    "replica_input": "nfet", "replica_degen": "nfet", "replica_cascode": "pfet",
    "head": "pfet", "head_source": "pfet", "cmfb_reference": "pfet",
    "logic_n": "nfet", "logic_p": "pfet",
}
GROUPS = tuple(KINDS)
ICTRL_KEYS = ("min", "max")
# a control current outside this range is a typing error, not a design
ICTRL_RANGE = (1e-9, 1e-4)
# ICTRL points of the bench in each band, spaced evenly in log(ICTRL) as the tuning bisects it
POINTS = 5

# drain, gate, source, body and group of each device; the nets ICTRL and IBIAS are the two diode
# nodes, and VTUNE and VBN reach them through devices held on, because a port is a net of its own
TOPOLOGY = (
    ("MNB", "IBIAS", "IBIAS", "VSS", "VSS", "master"),
    ("MNV", "VBN", "VDD", "IBIAS", "VSS", "logic_n"),
    ("MRT", "VSRC", "VBN", "VSS", "VSS", "replica_tail"),
    ("MCS", "VCP", "VBN", "VSS", "VSS", "cascode_sink"),
    ("MQS", "VBPC", "VBN", "VSS", "VSS", "cmfb_sink"),
    ("MQP", "VBPC", "VBPC", "VDD", "VDD", "cmfb_reference"),
    ("MRI", "VDD", "VCM", "VSRC", "VSS", "replica_input"),
    ("MRD", "ICTRL", "ICTRL", "VSRC", "VSS", "replica_degen"),
    ("MHS", "HEAD", "VBPC", "VDD", "VDD", "head_source"),
    ("MHD", "VSRC", "VSRC", "HEAD", "VDD", "head"),
    ("MRC", "VCP", "VCP", "HEAD", "VDD", "replica_cascode"),
    ("MTV", "VTUNE", "VSS", "ICTRL", "VDD", "logic_p"),
)


def band_switch(band):
    """An inverter from VDD, then a switch inverter whose upper rail is the V_TUNE node."""
    logic, inverted, segment = f"BAND{band}", f"B{band}N", f"VSEG{band}"
    return (
        (f"MI{band}P", inverted, logic, "VDD", "VDD", "logic_p"),
        (f"MI{band}N", inverted, logic, "VSS", "VSS", "logic_n"),
        (f"MS{band}P", segment, inverted, "ICTRL", "VDD", "logic_p"),
        (f"MS{band}N", segment, inverted, "VSS", "VSS", "logic_n"),
    )


@dataclass(frozen=True)
class Sizes:
    path: Path
    devices: dict
    ictrl: dict

    def points(self):
        """The bench's ICTRL points from ICTRL_MIN to ICTRL_MAX, in A."""
        low, high = self.ictrl["min"], self.ictrl["max"]
        return [float(f"{low * (high / low) ** (index / (POINTS - 1)):.4g}") for index in range(POINTS)]


def read_sizes(path):
    path = Path(path)
    table = read_toml(path, "sizes file")
    unknown(table, ("ictrl", "device"), path)

    devices = read_devices(table, KINDS, path, "tune_bias")

    ictrl = section(table, "ictrl", path)
    unknown(ictrl, ICTRL_KEYS, f"{path}: [ictrl]")
    for key in ICTRL_KEYS:
        if key not in ictrl:
            raise DesignError(f"{path}: [ictrl] needs {key} in A")
        number_in(ictrl[key], *ICTRL_RANGE, f"{path}: [ictrl] {key}", "A")
    if not ictrl["min"] < ictrl["max"]:
        raise DesignError(f"{path}: [ictrl] needs min < max")
    return Sizes(path, devices, {key: float(ictrl[key]) for key in ICTRL_KEYS})


def instances(sizes):
    """Every transistor of the cell, in netlist order."""
    rows = []
    for name, drain, gate, source, body, group in TOPOLOGY + band_switch(0) + band_switch(1):
        rows += chain(name, drain, gate, source, body, group, sizes.devices[group])
    return rows


def driven_cell(sizes):
    """The sizes of the gm_unit that the bench drives: the filter's own, beside this sizes file."""
    return gm_unit.read_sizes(sizes.path.with_name(f"{gm_unit.NAME}_adopted.toml"))


def bench_context(sizes, prototype):
    """What the tune_bias bench needs beyond the filter's common values."""
    cell = driven_cell(sizes)
    source = [row for row in gm_unit.replicas(cell) if row.group == "source"]
    return dict(ictrl=sizes.ictrl, points=sizes.points(), bands=gm_unit.BANDS, cell=cell, source_replica=source,
                cell_bias=cell.bias)
