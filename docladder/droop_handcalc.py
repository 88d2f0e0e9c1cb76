import math
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from docladder import ngspice
from docladder.cells import gm_unit
from docladder.devices import VDD, chain
from docladder.errors import DesignError
from docladder.figures import read_figures
from docladder.gmid import Table
from docladder.render import environment

TABLE_DEVICE = "nfet_g5v0d10v5"
TEMP_C = 27.0
# the tt operating point of the pair's sources, and their lowest point in the 1.5 Vpp tone
VOP_V = 0.54
VLOW_V = 0.33
# half of the -50 % that a factor of 2 low gives, the nearest error that the check must catch
TOLERANCE = 0.25
# range of h / lambda over which the saturating curve is fitted
SHAPE = (1e-6, 1e6)


def check_points(vop, vlow):
    if not 0 < vlow < vop < VDD:
        raise DesignError(f"--vlow {vlow:g} V and --vop {vop:g} V must satisfy 0 < vlow < vop < {VDD:g} V")
    return vop, vlow


def tail_of(sizes):
    tail = sizes.devices["tail"]
    if tail.pieces != 2:
        raise DesignError(f"{sizes.path}: the tail ({tail.w:g} / {tail.l:g} um) is drawn as {tail.pieces} "
                          f"piece{'s' if tail.pieces > 1 else ''}, and the hand droop solves a chain of two")
    return tail


def read_table(tables, tail):
    """The nfet table at tt, checked to hold the tail's piece length as one of its own lengths."""
    path = Path(tables) / f"{TABLE_DEVICE}_tt.npz"
    if not path.is_file():
        raise DesignError(f"{path}: no gm/id table at tt; run make gmid-reduced")
    table = Table(path)
    if table.device != TABLE_DEVICE or table.corner != "tt":
        raise DesignError(f"{path}: a table of {table.device} at {table.corner}, not of {TABLE_DEVICE} at tt")
    lengths = [float(value) for value in table.data["length_um"]]
    if not any(math.isclose(value, tail.piece_l, rel_tol=1e-9) for value in lengths):
        raise DesignError(f"{path}: lengths {', '.join(f'{value:g}' for value in lengths)} um hold no "
                          f"{tail.piece_l:g} um, the tail's piece length; run make gmid-reduced")
    return table


def shape(ratio):
    """Mean slope of the saturating curve over its cell, as a fraction of the fall from m0 to m1."""
    fall = -math.expm1(-ratio)
    return (fall / ratio - math.exp(-ratio)) / fall


def through(x, h, p0, m0, p1, m1):
    """Current at x in a cell of width h, from the current and slope at both ends.

    A cell whose mean slope lies between m1 and the mean of m0 and m1 takes
    p0 + c x + b (1 - exp(-x / lambda)), the approach to saturation in moderate inversion.
    Any other cell takes the cubic through the same four values, which is exact for a parabola.
    """
    slope = (p1 - p0) / h
    if m0 > m1 and shape(SHAPE[1]) < (slope - m1) / (m0 - m1) < shape(SHAPE[0]):
        target = (slope - m1) / (m0 - m1)
        ratio = math.exp(brentq(lambda value: shape(math.exp(value)) - target, *map(math.log, SHAPE), xtol=1e-12))
        decay = ratio / h
        amplitude = (m0 - m1) / (-math.expm1(-ratio)) / decay
        linear = m1 - amplitude * decay * math.exp(-ratio)
        return p0 + linear * x - amplitude * math.expm1(-decay * x)
    t = x / h
    return ((2 * t**3 - 3 * t**2 + 1) * p0 + (t**3 - 2 * t**2 + t) * h * m0 + (3 * t**2 - 2 * t**3) * p1
            + (t**3 - t**2) * h * m1)


def piece_current(table, device, vgs, vds, vsb):
    """One piece's current from the table, read between its VDS points by through()."""
    width, scale = table.width_of(device)
    length = device.piece_l
    axis = table.data["vds"]
    if not 0 <= vds <= axis[-1]:
        raise DesignError(f"{table.path.name}: a tail piece at VDS = {vds:g} V lies outside 0 to {axis[-1]:g} V")

    def point(drain):
        return (float(drain), scale * table.lookup("id", width, length, vgs, drain, vsb),
                scale * table.lookup("gds", width, length, vgs, drain, vsb))

    # below the first VDS only the conductance at VDS = 0 is tabled
    if vds < axis[0]:
        low, high = (0.0, 0.0, scale * table.triode(width, length, vgs, vsb)), point(axis[0])
    else:
        upper = min(int(np.searchsorted(axis, vds, side="right")), len(axis) - 1)
        low, high = point(axis[upper - 1]), point(axis[upper])
    return through(vds - low[0], high[0] - low[0], low[1], low[2], high[1], high[2])


def root(function, low, high, what):
    """The zero of a rising function in [low, high]."""
    if not function(low) <= 0 <= function(high):
        raise DesignError(f"{what} is not found between {low:g} and {high:g} V")
    return brentq(function, low, high, xtol=1e-12, rtol=1e-12)


def chain_current(table, tail, gate, drain):
    """Current of the two-piece chain and its middle node, both pieces carrying the same current."""
    def bottom(middle):
        return piece_current(table, tail, gate, middle, 0.0)

    def top(middle):
        return piece_current(table, tail, gate - middle, drain - middle, middle)

    high = min(drain, gate, float(table.data["vsb"][-1]))
    middle = root(lambda value: bottom(value) - top(value), 0.0, high,
                  f"middle node of the tail chain at VG = {gate:.4f} V, VD = {drain:g} V")
    return bottom(middle), middle


def hand_droop(table, tail, ibias, vop, vlow):
    """Gate at which the chain carries ibias at vop, and the chain's loss at vlow on that gate."""
    axis = table.data["vgs"]
    gate = root(lambda value: chain_current(table, tail, value, vop)[0] - ibias, 0.5, float(axis[-1]),
                f"tail gate for {ibias:g} A at {vop:g} V")
    at_op, middle_op = chain_current(table, tail, gate, vop)
    at_low, middle_low = chain_current(table, tail, gate, vlow)
    return {"gate_v": gate, "middle_op_v": middle_op, "middle_low_v": middle_low, "current_a": at_op,
            "droop_pct": 100 * (1 - at_low / at_op)}


def simulate(sizes, folder, vop, vlow):
    """The tail chain at tt on the gate of its own diode-connected replica, at both drain voltages."""
    models = ngspice.check()
    tail = sizes.devices["tail"]
    replica = [row for row in gm_unit.replicas(sizes) if row.group == "tail"]
    pieces = chain("MT", "TAIL", "VBN", "0", "0", "tail", tail)
    deck = environment().get_template("tail_droop.sp.j2").render(
        sizes_file=Path(sizes.path).as_posix(), models=models, temp=TEMP_C, ibias=sizes.bias["ibias"],
        vop=vop, vlow=vlow, instances=replica + pieces, middle=pieces[0].source)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "droop.sp").write_text(deck)
    output = ngspice.run(folder, "droop.sp")
    names = ["vbn_v", "middle_op_v", "middle_low_v", "id_op_a", "id_low_a"]
    figures = read_figures(output, names, source=str(folder / "droop.out"))
    if not figures["id_op_a"] > 0:
        raise DesignError(f"{folder / 'droop.out'}: the tail chain carries {figures['id_op_a']:g} A at {vop:g} V")
    figures["droop_pct"] = 100 * (1 - figures["id_low_a"] / figures["id_op_a"])
    return figures


def compare(hand, simulated, tolerance=TOLERANCE):
    if not (math.isfinite(hand) and math.isfinite(simulated)) or simulated == 0:
        return [f"tail droop: hand {hand} % against ngspice {simulated} %; both must be finite and ngspice's "
                f"non-zero"]
    error = hand / simulated - 1
    if abs(error) > tolerance:
        return [f"tail droop: hand {hand:.4f} % against ngspice {simulated:.4f} % ({100 * error:+.1f} %, "
                f"tolerance {100 * tolerance:.0f} %)"]
    return []


def check(sizes_file="design/lpf5_8k/gm_unit_adopted.toml", tables="build/gmid", folder="build/handcalc_droop",
          vop=None, vlow=None):
    vop, vlow = check_points(VOP_V if vop is None else vop, VLOW_V if vlow is None else vlow)
    sizes = gm_unit.read_sizes(sizes_file)
    tail = tail_of(sizes)
    table = read_table(tables, tail)
    ngspice.check()
    hand = hand_droop(table, tail, sizes.bias["ibias"], vop, vlow)
    simulated = simulate(sizes, folder, vop, vlow)
    lines = [f"vop_v = {vop:g}", f"vlow_v = {vlow:g}",
             f"vbn_hand_v = {hand['gate_v']:.4f}", f"vbn_ngspice_v = {simulated['vbn_v']:.4f}",
             f"middle_op_hand_v = {hand['middle_op_v']:.5f}", f"middle_op_ngspice_v = {simulated['middle_op_v']:.5f}",
             f"middle_low_hand_v = {hand['middle_low_v']:.5f}",
             f"middle_low_ngspice_v = {simulated['middle_low_v']:.5f}",
             f"tail_op_ngspice_ua = {1e6 * simulated['id_op_a']:.4f}",
             f"droop_hand_pct = {hand['droop_pct']:.4f}", f"droop_ngspice_pct = {simulated['droop_pct']:.4f}"]
    return lines, compare(hand["droop_pct"], simulated["droop_pct"])
