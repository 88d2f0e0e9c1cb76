import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from docladder import kit
from docladder.cells.gm_unit import BANDS, SEGMENTS
from docladder.devices import VDD, Device
from docladder.errors import DesignError, choice
from docladder.gmid import Table
from docladder.halfcircuit import into_source, noise_transfers, transconductance
from docladder.ladder import Ladder

VCM = 1.65
LOAD_F = 40e-12
PHASE_HZ = 6.98e3
SWING_V = 0.5
NOISE_BAND = (100.0, 1e4)
CORNER_TABLES = {"tt": "tt", "ss_hot": "ss", "ff_cold": "ff"}


class Tables:
    """The gm/ID tables of both devices at the three corners of the specification."""

    def __init__(self, folder="build/gmid"):
        self.folder = Path(folder)
        self.tables = {}

    def get(self, kind, corner):
        key = (kind, corner)
        if key not in self.tables:
            choice(corner, CORNER_TABLES, "corner")
            name = f"{kind}_g5v0d10v5_{CORNER_TABLES[corner]}.npz"
            self.tables[key] = Table(self.folder / name)
        return self.tables[key]


@dataclass
class Operated:
    """A device's bias and small-signal parameters, scaled to its whole width."""
    device: Device
    vgs: float
    vds: float
    vsb: float
    values: dict = field(default_factory=dict)

    def __getitem__(self, name):
        return self.values[name]



def current(table, device, vgs, vds, vsb):
    width, scale = table.width_of(device)
    return table.lookup("id", width, device.l, vgs, vds, vsb) * scale


def gate_voltage(table, device, target, vds, vsb):
    """VGS that carries the target current, by bisection on the monotone ID(VGS)."""
    low, high = 0.2, 3.3
    if current(table, device, high, vds, vsb) < target:
        raise DesignError(f"{device.group}: W = {device.w:g} L = {device.l:g} cannot carry {target:.3g} A")
    for _ in range(40):
        middle = 0.5 * (low + high)
        if current(table, device, middle, vds, vsb) > target:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def bias(table, device, target, vds, vsb):
    vgs = gate_voltage(table, device, target, vds, vsb)
    width, scale = table.width_of(device)
    values = {name: table.lookup(name, width, device.l, vgs, vds, vsb) * scale
              for name in ("id", "gm", "gds", "gmbs", "cgg", "cdg", "cds", "csg", "css")}

    values["sid"] = [table.noise("sid", width, device.l, vgs, vsb, frequency, vds) * scale
                     for frequency in table.data["frequency"]]
    return Operated(device, vgs, vds, vsb, values)


def loglog(frequencies, tabled, densities):
    """A density between tabled frequencies, interpolated in log-log."""
    return np.exp(np.interp(np.log(frequencies), np.log(tabled), np.log(densities)))


@dataclass
class CellPoint:
    corner: str
    sizes: object
    devices: dict
    source_v: float
    table_n: Table

    def degeneration(self, vtune, band):
        """Conductance and noise from one source to DM: the band's units in parallel, one device each."""
        device = self.devices["degen"]
        width, scale = self.table_n.width_of(device)
        scale *= self.sizes.units(band)
        vgs = vtune - self.source_v
        conductance = self.table_n.triode(width, device.l, vgs, self.source_v) * scale
        noise = [self.table_n.noise("sid0", width, device.l, vgs, self.source_v, frequency) * scale
                 for frequency in self.table_n.data["frequency"]]
        return conductance, noise

    def gm(self, vtune, band):
        return transconductance(self.devices["input_op"],
                                self.degeneration(vtune, band)[0] + self.devices["tail_op"]["gds"])


def operating_point(tables, corner, sizes):
    """Every device's bias with the outputs held at VCM and the cascodes' sources cascode_head above it."""
    table_n, table_p = tables.get("nfet", corner), tables.get("pfet", corner)
    devices, ibias = sizes.devices, sizes.bias["ibias"]
    head = sizes.bias["cascode_head"]
    source_vsd = VDD - VCM - head
    source_v = 0.6
    for _ in range(6):
        pair = bias(table_n, devices["input"], ibias, VCM - source_v, source_v)
        source_v = VCM - pair.vgs
    ops = {
        "input_op": pair,
        "tail_op": bias(table_n, devices["tail"], ibias, source_v, 0.0),
        "source_op": bias(table_p, devices["source"], ibias, source_vsd, 0.0),
        "cascode_op": bias(table_p, devices["cascode"], ibias, head, source_vsd),
    }
    return CellPoint(corner, sizes, {**devices, **ops}, source_v, table_n)


def tune(point, target, bottom, top):
    """The lowest band that reaches the target Gm inside the V_TUNE range, and V_TUNE there by
    bisection; returns (band, vtune, bracketed)."""
    band = next((band for band in BANDS if point.gm(top, band) >= target), None)
    if band is None:
        return BANDS[-1], top, False
    if point.gm(bottom, band) > target:
        return band, bottom, False
    low, high = bottom, top
    for _ in range(30):
        middle = 0.5 * (low + high)
        if point.gm(middle, band) > target:
            high = middle
        else:
            low = middle
    return band, 0.5 * (low + high), True


def noise_groups(point, vtune, band, frequencies):
    """Input-referred noise density (V2/Hz) of each device group at the given frequencies."""
    ops = point.devices
    pair, tail, source, cascode = ops["input_op"], ops["tail_op"], ops["source_op"], ops["cascode_op"]
    conductance, degen_noise = point.degeneration(vtune, band)
    transfers = noise_transfers(pair, conductance + tail["gds"], source["gds"], cascode)
    tabled = point.table_n.data["frequency"]
    densities = {"input": pair["sid"], "tail": tail["sid"], "source": source["sid"], "cascode": cascode["sid"],
                 "degen": degen_noise}
    gm = point.gm(vtune, band)
    return {group: transfers[group] * loglog(frequencies, tabled, densities[group]) / gm**2 for group in transfers}


def band_rms(frequencies, density):
    return math.sqrt(np.trapezoid(density, frequencies))


def source_capacitance(point, vtune, band):
    """Capacitance from one source node to AC ground besides the pair's channel: the pair's source
    junction, the tail's drain and every degeneration device's drain junction, the channels of
    the band's units, read at the table's lowest VDS because they sit at VDS = 0, and the lead
    capacitor at the kit's typical value."""
    table = point.table_n
    ops = point.devices
    pair, tail, degen = ops["input_op"], ops["tail_op"], ops["degen"]

    def read(quantity, device, vgs, vds, vsb):
        width, scale = table.width_of(device)
        return table.lookup(quantity, width, device.l, vgs, vds, vsb) * scale

    junctions = read("capbs", pair.device, pair.vgs, pair.vds, pair.vsb)
    junctions += sum(read(name, tail.device, tail.vgs, tail.vds, tail.vsb) for name in ("cdd", "capbd"))
    at_zero = (vtune - point.source_v, float(table.data["vds"][0]), point.source_v)
    units = point.sizes.units(band)
    channels = units * read("css", degen, *at_zero)
    drains = sum(point.sizes.segments[key] for key in SEGMENTS) * read("capbd", degen, *at_zero)
    lead = kit.mim_unit_ff(point.sizes.lead_um, point.sizes.lead_um) * 1e-15
    return junctions + channels + drains + lead


def gain_and_phase(point, vtune, band):
    ops = point.devices
    pair, tail, source, cascode = ops["input_op"], ops["tail_op"], ops["source_op"], ops["cascode_op"]
    conductance, _ = point.degeneration(vtune, band)
    to_ground = conductance + tail["gds"]
    pull_down = (1 + (pair["gm"] + pair["gmbs"]) / to_ground) / pair["gds"] + 1 / to_ground
    pull_up = (1 + (cascode["gm"] + cascode["gmbs"]) / source["gds"]) / cascode["gds"] + 1 / source["gds"]
    gm = point.gm(vtune, band)
    a_dc = 2 * gm * pull_down * pull_up / (pull_down + pull_up)

    # gm with the pair's charge: the gate reaches the drain directly (cdg) and through the
    # source node, which the pair's own source charge (css), the junctions, the tail's drain,
    # the degeneration channels and the lead capacitor load; the tables give the magnitudes
    omega = 2 * math.pi * PHASE_HZ
    loads = pair["css"] + source_capacitance(point, vtune, band)
    node = (pair["gm"] + 1j * omega * pair["csg"]) / (into_source(pair) + to_ground + 1j * omega * loads)
    drain = pair["gm"] - into_source(pair) * node + 1j * omega * (-pair["cdg"] + pair["cds"] * node)
    lead_s = math.atan2(drain.imag, drain.real) / omega

    # finite gain leads as well
    unity = 2 * gm / (2 * math.pi * LOAD_F)
    phase = math.atan(unity / a_dc / PHASE_HZ) + omega * lead_s
    return a_dc, math.degrees(phase), lead_s


GAUSS_NODES, GAUSS_WEIGHTS = np.polynomial.legendre.leggauss(8)


def degeneration_current(point, vtune, band, high_v, low_v):
    """Current through the band's units, two devices in series each, from high_v to low_v.

    The channel is integrated from one end to the other with the VDS = 0 conductance
    at each point's own gate and body bias, which is the gradual-channel picture. A unit's
    channel is twice one device's, so it takes half that device's conductance.
    """
    device = point.devices["degen"]
    width, scale = point.table_n.width_of(device)
    middle, half = 0.5 * (high_v + low_v), 0.5 * (high_v - low_v)
    total = 0.0
    for node, weight in zip(GAUSS_NODES, GAUSS_WEIGHTS):
        voltage = middle + half * node
        total += weight * point.table_n.triode(width, device.l, vtune - voltage, voltage)
    return total * half * scale * 0.5 * point.sizes.units(band)


def pair_currents(point, vtune, band, vin, guess):
    """Drain currents of the pair for a differential input, outputs held at VCM, by Newton on the sources."""
    ops = point.devices
    table = point.table_n
    tail_vgs = ops["tail_op"].vgs
    sources = np.array(guess, float)

    def residual(sources):
        positive, negative = sources
        left = current(table, ops["input"], VCM + vin / 2 - positive, VCM - positive, positive)
        right = current(table, ops["input"], VCM - vin / 2 - negative, VCM - negative, negative)
        across = degeneration_current(point, vtune, band, positive, negative)
        return np.array([left - current(table, ops["tail"], tail_vgs, positive, 0.0) - across,
                         right - current(table, ops["tail"], tail_vgs, negative, 0.0) + across]), (left, right)

    for _ in range(30):
        error, drains = residual(sources)
        if np.max(np.abs(error)) < 1e-13:
            return drains, sources
        jacobian = np.empty((2, 2))
        for column in range(2):
            step = np.zeros(2)
            step[column] = 1e-4
            jacobian[:, column] = (residual(sources + step)[0] - error) / 1e-4
        sources = sources - np.linalg.solve(jacobian, error)
    raise DesignError(f"{point.corner}: the pair's large-signal solution did not converge at vin = {vin:g} V")


def thd(point, vtune, band, amplitude=SWING_V, points=32):
    """THD of the held output current for a sine of the given differential amplitude (harmonics 2 to 9)."""
    angles = 2 * np.pi * np.arange(points) / points
    outputs = []
    guess = (point.source_v, point.source_v)
    for angle in angles:
        (left, right), guess = pair_currents(point, vtune, band, amplitude * math.sin(angle), guess)
        outputs.append(0.5 * (left - right))
    spectrum = np.abs(np.fft.rfft(outputs))
    return 100 * math.sqrt(np.sum(spectrum[2:10] ** 2)) / spectrum[1]


NOISE_POINTS = np.geomspace(NOISE_BAND[0], NOISE_BAND[1], 61)


def ladder_noise_weight(prototype, frequencies):
    """Sum over the twelve cells of the squared gain from a cell's input noise to the filter output."""
    gains = Ladder(prototype).noise_gains(frequencies)
    return np.sum(np.abs(gains) ** 2, axis=0)


def predict(tables, sizes, corner, prototype, with_thd=True):
    """The cell's figures at one corner from the tables, as the cell bench defines them."""
    point = operating_point(tables, corner, sizes)
    vtune_range = sizes.vtune
    nominal_band = sizes.segments["nominal_band"]
    band, vtune, bracketed = tune(point, sizes.bias["gm_target"], vtune_range["bottom"], vtune_range["top"])
    a_dc, phase, lead_s = gain_and_phase(point, vtune, band)
    groups = noise_groups(point, vtune, band, NOISE_POINTS)
    density = sum(groups.values())
    at_1k = {group: float(loglog([1e3], NOISE_POINTS, values)[0]) for group, values in groups.items()}
    figures = {
        "gm_us": 1e6 * point.gm(vtune_range["nominal"], nominal_band),
        "gm_tune_ratio": point.gm(vtune_range["top"], nominal_band) / point.gm(vtune_range["bottom"], nominal_band),
        "band_v": float(band),
        "vtune_v": vtune,
        "tune_ok": 1.0 if bracketed else 0.0,
        "idd_ua": 2e6 * sizes.bias["ibias"],
        "a_dc": a_dc,
        "phase_deg_7k": phase,
        "lead_ns": 1e9 * lead_s,
        "vn_in_nv": 1e9 * math.sqrt(sum(at_1k.values())),
        "vn_in_uvrms": 1e6 * band_rms(NOISE_POINTS, density),
        "filter_noise_uvrms": 1e6 * band_rms(NOISE_POINTS, density * ladder_noise_weight(prototype, NOISE_POINTS)),
    }
    figures.update({f"vn_{group}_nv": 1e9 * math.sqrt(value) for group, value in at_1k.items()})
    if with_thd:
        figures["thd_pct"] = thd(point, vtune, band)
    return figures, point, (band, vtune)
