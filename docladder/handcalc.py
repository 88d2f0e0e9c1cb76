import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

from docladder import ngspice
from docladder.cells import gm_unit
from docladder.errors import DesignError, choice, number_in
from docladder.figures import read_figures
from docladder.gmid import Table
from docladder.halfcircuit import into_source, noise_transfers, transconductance
from docladder.render import check_netlist, environment

BOLTZMANN = 1.380649e-23
GAMMA = 2 / 3
GM_TOLERANCE = 0.10
NOISE_TOLERANCE = 0.20
CM_TOLERANCE = 0.30
QUANTITIES = ("gm", "gmbs", "gds", "id", "vgs", "vds", "vbs")
VCM = 1.65
CM_STEP_V = 0.010
TABLES = "build/gmid"
TABLE_DEVICE = "nfet_g5v0d10v5"

CORNERS = {
    "tt": ("tt", 27.0),
    "ss_hot": ("ss", 85.0),
    "ff_cold": ("ff", -40.0),
}

# the P half of the cell, by the instance name of each group's device
HALF = (("input", "MIP"), ("tail", "MTP"), ("source", "MPP"), ("cascode", "MCP"))


def device_models(sizes):
    return [(row.name, f"sky130_fd_pr__{row.device.kind}_g5v0d10v5") for row in gm_unit.instances(sizes)]


def device_groups(sizes):
    return [row.group for row in gm_unit.instances(sizes)]


def device(op, name):
    return {quantity: op[f"{name}_{quantity}"] for quantity in ("gm", "gmbs", "gds")}


def stacked(parts):
    """One device's small-signal parameters for a chain of devices with a common gate, listed from the drain."""
    bottom = parts[-1]
    for top in reversed(parts[:-1]):
        loop = into_source(top) + bottom["gds"]
        bottom = {"gm": bottom["gm"] + bottom["gds"] * (top["gm"] - bottom["gm"]) / loop,
                  "gmbs": bottom["gmbs"] + bottom["gds"] * (top["gmbs"] - bottom["gmbs"]) / loop,
                  "gds": bottom["gds"] * top["gds"] / loop}
    return bottom


def pieces(sizes, name):
    """Lower-case instance names of a device, or of the chain that draws it, from the drain down."""
    return [row.name.lower() for row in gm_unit.instances(sizes) if re.fullmatch(rf"{name}[A-Z]?", row.name)]


def on_units(sizes, band):
    gates = gm_unit.gates_on(band)
    return [unit for unit, gate in enumerate(gm_unit.unit_gates(sizes.segments)) if gate in gates]


def half_circuit(op, sizes, band):
    """Each group's device in the P half, and the conductance from SP to DM of the units on in a band."""
    half = {group: stacked([device(op, piece) for piece in pieces(sizes, name)]) for group, name in HALF}
    half["degen"] = sum(stacked([device(op, piece) for piece in pieces(sizes, f"MDP{unit}")])["gds"]
                        for unit in on_units(sizes, band))
    return half


def gm_hand(half):
    """Differential Gm of the degenerated pair, outputs held; DM is the virtual ground."""
    return transconductance(half["input"], half["degen"] + half["tail"]["gds"])


def thermal_hand(half, temp_c):
    """Input-referred channel thermal noise density (V/rtHz), each group through its path to the output."""
    four_kt = 4 * BOLTZMANN * (temp_c + 273.15)
    transfers = noise_transfers(half["input"], half["degen"] + half["tail"]["gds"], half["source"]["gds"],
                                half["cascode"])

    # channel noise of one side of each group, as 4kT times a conductance
    conductance = {group: GAMMA * half[group]["gm"] for group, _ in HALF}
    conductance["degen"] = half["degen"]
    gm = gm_hand(half)
    return {group: math.sqrt(four_kt * conductance[group] * transfers[group]) / gm for group in transfers}


def total(groups):
    return math.sqrt(sum(value**2 for value in groups.values()))


def simulated_groups(thermal, gm, groups):
    """ngspice's channel thermal noise of each device group, referred to the input."""
    power = {}
    for group, value in zip(groups, thermal):
        power[group] = power.get(group, 0.0) + value**2
    return {group: math.sqrt(value) / gm for group, value in power.items()}


def compare(hand_gm, sim_gm, hand_noise, sim_noise):
    """The figures that miss their tolerance, as lines; empty when all agree."""
    misses = []
    if not sim_gm > 0 or not sim_noise > 0:
        return [f"simulated gm {sim_gm} and noise {sim_noise} must be positive"]
    gm_error = hand_gm / sim_gm - 1
    if abs(gm_error) > GM_TOLERANCE:
        misses.append(f"gm: hand {hand_gm:.4g} S against ngspice {sim_gm:.4g} S ({100 * gm_error:+.1f} %)")
    noise_error = hand_noise / sim_noise - 1
    if abs(noise_error) > NOISE_TOLERANCE:
        misses.append(f"thermal noise: hand {hand_noise:.4g} against ngspice {sim_noise:.4g} V/rtHz "
                      f"({100 * noise_error:+.1f} %)")
    return misses


def compare_cm(hand_pct, sim_pct):
    """A miss line when the two common-mode sensitivities differ by more than CM_TOLERANCE of ngspice's."""
    if not (math.isfinite(hand_pct) and math.isfinite(sim_pct)) or sim_pct == 0:
        return [f"gm_cm_pct: hand {hand_pct} against ngspice {sim_pct}; both must be finite and ngspice's non-zero"]
    error = hand_pct / sim_pct - 1
    if abs(error) > CM_TOLERANCE:
        return [f"gm_cm_pct: hand {hand_pct:+.3f} % against ngspice {sim_pct:+.3f} % ({100 * error:+.1f} %)"]
    return []


def table_path(tables, corner):
    return Path(tables) / f"{TABLE_DEVICE}_{CORNERS[corner][0]}.npz"


def sweep_hint(tables, corner):
    out = "" if Path(tables) == Path(TABLES) else f" --out {tables}"
    return f"docladder gmid sweep --device {TABLE_DEVICE} --corners {CORNERS[corner][0]}{out}"


def read_table(tables, corner, sizes):
    """The corner's table, checked to hold every length that the common-mode figure reads."""
    path = table_path(tables, corner)
    if not path.is_file():
        raise DesignError(f"{path}: no gm/id table for {corner}; run {sweep_hint(tables, corner)}")
    table = Table(path)
    process = CORNERS[corner][0]
    if table.device != TABLE_DEVICE or table.corner != process:
        raise DesignError(f"{path}: a table of {table.device} at {table.corner}, not of {TABLE_DEVICE} at {process}")
    lengths = table.data["length_um"]
    degen = sizes.devices["degen"]
    needed = [(degen.l, f"the degeneration's {degen.l:g} um")]
    for group, label in (("input", "input pair"), ("tail", "tail")):
        device = sizes.devices[group]
        if device.pieces == 1:
            needed.append((device.l, f"the {label}'s {device.l:g} um"))
        else:
            rest = device.l - device.piece_l
            needed += [(device.piece_l, f"the {device.piece_l:g} um of the {label}'s top piece"),
                       (rest, f"the {rest:g} um of the {label} below its top piece")]
    for length, what in needed:
        if not lengths[0] <= length <= lengths[-1]:
            raise DesignError(f"{path}: lengths {lengths[0]:g} to {lengths[-1]:g} um leave out {what}")
    return table


@dataclass(frozen=True)
class Bias:
    """Where one device, or one part of a chain, is read in a gm/ID table; the body sits at VSS."""
    width: float
    length: float
    scale: float
    vgs: float
    vds: float
    vsb: float

    def moved(self, gate=0.0, drain=0.0, source=0.0):
        return replace(self, vgs=self.vgs + gate - source, vds=self.vds + drain - source, vsb=self.vsb + source)


def bias(table, device, length, vgs, vds, vsb):
    width, scale = table.width_of(device)
    return Bias(width, length, scale, vgs, vds, vsb)


def saturated(table, at):
    return {quantity: at.scale * table.lookup(quantity, at.width, at.length, at.vgs, at.vds, at.vsb)
            for quantity in ("gm", "gmbs", "gds", "id")}


def chain_biases(op, sizes, name, group):
    """A device at its operating point, or its chain as the top piece over the rest of the chain."""
    device = sizes.devices[group]
    names = pieces(sizes, name)
    top = names[0]
    parts = [(device.piece_l, op[f"{top}_vgs"], op[f"{top}_vds"], -op[f"{top}_vbs"])]
    if len(names) > 1:
        # the sweep draws the rest exactly as the cell does, as a chain of pieces of piece_l
        bottom = names[-1]
        parts.append((device.l - device.piece_l, op[f"{bottom}_vgs"], sum(op[f"{part}_vds"] for part in names[1:]),
                      -op[f"{bottom}_vbs"]))
    return parts


def middle_move(top, rest, gate, drain, source):
    """How far the node between the top piece and the rest moves, both parts carrying the same current."""
    return ((top["gds"] * drain + (top["gm"] - rest["gm"]) * gate + into_source(rest) * source)
            / (into_source(top) + rest["gds"]))


def read_chain(table, parts, gate=0.0, drain=0.0, source=0.0):
    """The chain as one device from the table, after its gate, drain and source nodes move."""
    if len(parts) == 1:
        return saturated(table, parts[0].moved(gate, drain, source))
    top, rest = parts
    middle = middle_move(saturated(table, top), saturated(table, rest), gate, drain, source)
    top = saturated(table, top.moved(gate, drain, middle))
    return dict(stacked([top, saturated(table, rest.moved(gate, middle, source))]), id=top["id"])


def cm_biases(op, sizes, table, band, vtune):
    """Table biases at VCM of the pair, the tail chain and one degeneration unit that is on."""
    readings = {group: [bias(table, sizes.devices[group], *part) for part in chain_biases(op, sizes, name, group)]
                for group, name in (("input", "MIP"), ("tail", "MTP"))}
    degen = sizes.devices["degen"]
    source = -op[f"{pieces(sizes, f'MDP{on_units(sizes, band)[0]}')[-1]}_vbs"]
    readings["degen"] = bias(table, degen, degen.l, vtune - source, 0.0, source)
    return readings


def gm_cm_hand(half, table, readings, current, step=CM_STEP_V):
    """Per cent change of Gm when the input common mode falls by step, in all and by each group moved alone.

    Each group's change is read from the table, from its bias at VCM to its bias after the move,
    and applied to the group's conductances at VCM; current is the pair's drain current at VCM.
    """
    follow = half["input"]["gm"] / (into_source(half["input"]) + half["tail"]["gds"])
    fall = follow * step

    def label(group, read):
        try:
            return read()
        except DesignError as error:
            raise DesignError(f"{group} in the common-mode figure: {error}") from None

    def scaled(value, before, after, factor=1.0):
        return {quantity: value[quantity] * factor * after[quantity] / before[quantity]
                for quantity in ("gm", "gmbs", "gds")}

    def pair():
        before = read_chain(table, readings["input"])
        after = read_chain(table, readings["input"], -step, 0.0, -fall)
        # hold the pair at the current the tail passes, so that the table's small error in ID
        # after the move does not show up as a change of gm
        held = (1 - half["tail"]["gds"] * fall / current) * before["id"] / after["id"]
        return scaled(half["input"], before, after, held)

    def tail():
        return scaled(half["tail"], read_chain(table, readings["tail"]),
                      read_chain(table, readings["tail"], 0.0, -fall, 0.0))

    def degen():
        at = readings["degen"]
        moved = at.moved(source=-fall)
        return (half["degen"] * table.triode(moved.width, moved.length, moved.vgs, moved.vsb)
                / table.triode(at.width, at.length, at.vgs, at.vsb))

    moved = {"input": label("input pair", pair), "tail": label("tail", tail), "degen": label("degeneration", degen)}

    def gm(groups):
        return transconductance(groups["input"], groups["degen"] + groups["tail"]["gds"])

    before = gm(half)
    shares = {group: 100 * (gm(dict(half, **{group: value})) / before - 1) for group, value in moved.items()}
    return 100 * (gm(dict(half, **moved)) / before - 1), shares, follow


def read_noise(path, count, rows=1):
    """Noise densities written by wrdata, one row a frequency; a single row is returned flat."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise DesignError(f"{path}: ngspice wrote no noise file") from None
    try:
        table = [[float(word) for word in line][1::2] for line in lines]
    except ValueError:
        raise DesignError(f"{path}: a noise value is not a number") from None
    values = [value for row in table for value in row]
    if len(table) != rows or len(values) != count * rows:
        raise DesignError(f"{path}: {len(values)} noise values for {count} devices")
    if any(not math.isfinite(value) or value < 0 for value in values):
        raise DesignError(f"{path}: a device's noise is negative or not finite")
    return table[0] if rows == 1 else table


def check_inputs(corners, sizes_file, netlist, vtune=None, tables=None):
    """Every corner, the sizes, the netlist, V_TUNE and, when asked for, each corner's table, before any run."""
    for corner in corners:
        choice(corner, CORNERS, "corner")
    sizes = gm_unit.read_sizes(sizes_file)
    check_netlist(netlist)
    if vtune is not None:
        number_in(vtune, sizes.vtune["bottom"], sizes.vtune["top"], "V_TUNE", "V")
    if tables is not None:
        for corner in corners:
            if not table_path(tables, corner).is_file():
                raise DesignError(f"{table_path(tables, corner)}: no gm/id table for {corner}; "
                                  f"run {sweep_hint(tables, corner)}")
    return sizes


def simulate(corner, sizes_file, netlist, folder, vtune=None, frequencies=(1000.0,), parts=(".id",)):
    sizes = check_inputs([corner], sizes_file, netlist, vtune)
    models = ngspice.check()
    process, temp = CORNERS[corner]
    devices = device_models(sizes)
    vtune = sizes.vtune["nominal"] if vtune is None else vtune
    gates = gm_unit.gates_on(sizes.segments["nominal_band"])
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = environment().get_template("gm_unit_op.sp.j2").render(
        sizes_file=Path(sizes_file).as_posix(), models=models, process=process, temp=temp,
        netlist=Path(netlist).resolve(), bias=sizes.bias, vcm=VCM, vcm_low=round(VCM - CM_STEP_V, 6),
        vtune=vtune, band=sizes.segments["nominal_band"],
        vseg0=vtune if "VSEG0" in gates else 0.0, vseg1=vtune if "VSEG1" in gates else 0.0,
        replicas=gm_unit.replicas(sizes), devices=devices, quantities=QUANTITIES, noise_file="noise.txt",
        frequencies=[f"{frequency:g}" for frequency in frequencies], parts=parts)
    (folder / "op.sp").write_text(deck)
    noise = folder / "noise.txt"
    noise.unlink(missing_ok=True)
    output = ngspice.run(folder, "op.sp")
    names = [f"{name.lower()}_{quantity}" for name, _ in devices for quantity in QUANTITIES] + ["gm_sim", "gm_cm_sim"]
    op = read_figures(output, names, source=str(folder / "op.out"))
    thermal = read_noise(noise, len(devices) * len(parts), len(frequencies))
    return op, thermal, temp


def degen_noise_ratio(op, thermal, temp_c, sizes, half):
    """ngspice's channel noise power of the first unit's SP side over 4kT times its conductance, at the output."""
    unit = on_units(sizes, sizes.segments["nominal_band"])[0]
    names = pieces(sizes, f"MDP{unit}")
    conductance = stacked([device(op, name) for name in names])["gds"]
    transfers = noise_transfers(half["input"], half["degen"] + half["tail"]["gds"], half["source"]["gds"],
                                half["cascode"])
    expected = 4 * BOLTZMANN * (temp_c + 273.15) * conductance * transfers["degen"] / 2
    order = [name.lower() for name, _ in device_models(sizes)]
    return sum(thermal[order.index(name)] ** 2 for name in names) / expected


def check(corner="tt", sizes_file="design/lpf5_8k/gm_unit_adopted.toml", netlist="cells/gm_unit.spice",
          folder="build/handcalc", vtune=None, tables=TABLES):
    choice(corner, CORNERS, "corner")
    sizes = gm_unit.read_sizes(sizes_file)
    table = read_table(tables, corner, sizes)
    op, thermal, temp = simulate(corner, sizes_file, netlist, Path(folder) / corner, vtune)
    vtune = sizes.vtune["nominal"] if vtune is None else vtune
    band = sizes.segments["nominal_band"]
    half = half_circuit(op, sizes, band)

    sim_gm = op["gm_sim"]
    sim_noise = math.sqrt(sum(value**2 for value in thermal)) / sim_gm
    groups = thermal_hand(half, temp)
    hand_noise = total(groups)
    lines = [
        f"gm_hand_us = {1e6 * gm_hand(half):.4f}",
        f"gm_sim_us = {1e6 * sim_gm:.4f}",
        f"vn_thermal_hand_nv = {1e9 * hand_noise:.2f}",
        f"vn_thermal_sim_nv = {1e9 * sim_noise:.2f}",
    ]
    simulated = simulated_groups(thermal, sim_gm, device_groups(sizes))
    for group, value in groups.items():
        lines += [f"vn_thermal_hand_{group}_nv = {1e9 * value:.2f}",
                  f"vn_thermal_sim_{group}_nv = {1e9 * simulated[group]:.2f}"]

    # common-mode sensitivity, by the gm/ID tables and by a second ac run
    readings = cm_biases(op, sizes, table, band, vtune)
    hand_cm, shares, follow = gm_cm_hand(half, table, readings, op["mip_id"])
    sim_cm = 100 * (op["gm_cm_sim"] / sim_gm - 1)
    lines += [f"degen_vbs = {-readings['degen'].vsb:.4f}", f"degen_gds_us = {1e6 * half['degen']:.4f}",
              f"degen_noise_ratio = {degen_noise_ratio(op, thermal, temp, sizes, half):.3f}",
              f"tail_gds_us = {1e6 * half['tail']['gds']:.5f}",
              f"source_follower_gain = {follow:.4f}"]
    lines += [f"gm_cm_pct_hand_{group} = {value:.4f}" for group, value in shares.items()]
    lines += [f"gm_cm_pct_hand = {hand_cm:.4f}", f"gm_cm_pct_sim = {sim_cm:.4f}"]
    return lines, compare(gm_hand(half), sim_gm, hand_noise, sim_noise) + compare_cm(hand_cm, sim_cm)
