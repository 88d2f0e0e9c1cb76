from dataclasses import dataclass
from pathlib import Path

from docladder.cells import cmfb, gm_unit, tune_bias
from docladder.devices import section, unknown, whole
from docladder.errors import read_toml
from docladder.ladder import wiring

NAME = "lpf5_8k"
TITLE = "lpf5_8k: fifth-order 0.1 dB Chebyshev gm-C leapfrog lowpass, 8 kHz"
PORTS = ("VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VCM", "IBIAS", "ICTRL", "BAND0", "BAND1")
ORDER = (2, 9)


@dataclass(frozen=True)
class Sizes:
    path: Path
    order: int


def read_sizes(path):
    path = Path(path)
    table = read_toml(path, "sizes file")
    unknown(table, ("ladder",), path)
    ladder = section(table, "ladder", path)
    unknown(ladder, ("order",), f"{path}: [ladder]")
    return Sizes(path, whole(ladder.get("order"), *ORDER, f"{path}: [ladder] order"))


def node(order, k):
    """The two nets of integrator node k; the last node is the filter's output."""
    return ("OUTP", "OUTN") if k == order else (f"N{k}P", f"N{k}N")


def nodes(sizes):
    return [node(sizes.order, k) for k in range(1, sizes.order + 1)]


def writers(sizes, k):
    """Names of the cells whose outputs drive node k."""
    plus, minus = node(sizes.order, k)
    return [name for name, _, outputs in cells(sizes) if set(outputs) == {plus, minus}]


def cells(sizes):
    return wiring(sizes.order, lambda k: node(sizes.order, k), ("INP", "INN"))


def instances(sizes):
    """Every subcircuit instance of the filter, as (name, nets, cell), in netlist order."""
    shared = ("VTUNE", "VSEG0", "VSEG1", "VBN", "VCP")
    rows = [("XBIAS", ("IBIAS", "ICTRL", "BAND0", "BAND1", "VCM", "VTUNE", "VSEG0", "VSEG1", "VBN", "VCP", "VBPC",
                       "VDD", "VSS"), tune_bias.NAME)]
    line = {}
    for k, (plus, minus) in enumerate(nodes(sizes), start=1):
        for name in writers(sizes, k):
            line[name] = f"CM{k}"
    for name, inputs, outputs in cells(sizes):
        rows.append((f"X{name.upper()}", (*inputs, *outputs, *shared, line[name], "VDD", "VSS"), gm_unit.NAME))
    for k, (plus, minus) in enumerate(nodes(sizes), start=1):
        rows.append((f"XCM{k}", (plus, minus, "VCM", f"CM{k}", "VBN", "VBPC", "VDD", "VSS"), cmfb.NAME))
    for k, (plus, minus) in enumerate(nodes(sizes), start=1):
        rows.append((f"XC{k}", (plus, minus, "VSS"), f"cap_c{k}"))
    return rows


# node differentials of the loop bench, and the variants of the filter's bench
SWING_OFFSETS_V = (0.25, 0.5, 0.75)
VARIANTS = ("loops",)


def readers(sizes, k):
    """Names of the cells whose inputs are node k, other than its own writers."""
    own = set(writers(sizes, k))
    return [name for name, inputs, _ in cells(sizes) if set(inputs) == set(node(sizes.order, k)) and name not in own]


def bench_context(sizes, prototype):
    from docladder import capacitors
    from docladder.cells import sizes_file

    cell = gm_unit.read_sizes(sizes_file("gm_unit"))
    bias = tune_bias.read_sizes(sizes_file("tune_bias"))
    report, _, _ = capacitors.read_report()
    band = cell.segments["nominal_band"]
    rows = []
    for k in range(1, sizes.order + 1):
        plus, minus = node(sizes.order, k)
        local = {plus: f"n{k}p", minus: f"n{k}n"}
        outputs = {name: tuple(local[net] for net in nets) for name, _, nets in cells(sizes) if set(nets) == set(local)}
        side_ff = round(2000 * report["nodes"][k - 1]["bottom_pf"], 3)
        rows.append(dict(k=k, writers=[(name.lower(), outputs[name]) for name in writers(sizes, k)],
                         readers=[name.lower() for name in readers(sizes, k)], capacitor=f"cap_c{k}",
                         side_ff=side_ff + (capacitors.OUTPUT_LOAD_F * 1e15 if k == sizes.order else 0),
                         load_ff=k == sizes.order))
    return dict(nodes=rows, offsets=(0, *SWING_OFFSETS_V), writers_most=max(len(row["writers"]) for row in rows),
                tag=lambda offset: "" if offset == 0 else f"_{round(offset * 100):03d}",
                ictrl=f"{(bias.ictrl['min'] * bias.ictrl['max']) ** 0.5:.4g}", band=band,
                band0_v=3.3 * (band & 1), band1_v=3.3 * (band >> 1),
                cell_ibias=cell.bias["ibias"], source_replica=[row for row in gm_unit.replicas(cell) if row.group == "source"])
