import math
from dataclasses import dataclass
from pathlib import Path

from docladder.cells import cmfb, gm_unit, tune_bias
from docladder.devices import chain, section, unknown, whole
from docladder.errors import DesignError, read_toml
from docladder.ladder import wiring

NAME = "lpf5_8k"
TITLE = "lpf5_8k: fifth-order 0.1 dB Chebyshev gm-C leapfrog lowpass, 8 kHz"
PORTS = ("VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VCM", "IBIAS", "ICTRL", "BAND0", "BAND1")
ORDER = (2, 9)
MIM = "sky130_fd_pr__cap_mim_m3_1"
# grounded capacitance of a node side, in kit MIM squares of this side
GROUND_UNIT_UM = 20.0
GROUND_UNITS_MAX = 8


@dataclass(frozen=True)
class Sizes:
    path: Path
    order: int
    ground: tuple


def read_sizes(path):
    path = Path(path)
    table = read_toml(path, "sizes file")
    unknown(table, ("ladder", "ground"), path)
    ladder = section(table, "ladder", path)
    unknown(ladder, ("order",), f"{path}: [ladder]")
    order = whole(ladder.get("order"), *ORDER, f"{path}: [ladder] order")
    ground = section(table, "ground", path)
    unknown(ground, ("units",), f"{path}: [ground]")
    units = ground.get("units")
    if not isinstance(units, list) or len(units) != order:
        raise DesignError(f"{path}: [ground] units needs a list of {order} whole numbers, one for each node")
    units = tuple(whole(value, 0, GROUND_UNITS_MAX, f"{path}: [ground] units of node {k}")
                  for k, value in enumerate(units, start=1))
    return Sizes(path, order, units)


def grounded(sizes, k):
    """The kit MIM units from each side of node k to VSS, as (name, top plate) pairs."""
    plus, minus = node(sizes.order, k)
    return [(f"XG{k}{side}{index}", net) for side, net in (("P", plus), ("N", minus))
            for index in range(sizes.ground[k - 1])]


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
    unit = f"{MIM} w={GROUND_UNIT_UM:g} l={GROUND_UNIT_UM:g}"
    for k in range(1, sizes.order + 1):
        rows += [(name, (net, "VSS"), unit) for name, net in grounded(sizes, k)]
    return rows


# node differentials of the loop bench, and the variants of the filter's bench
SWING_OFFSETS_V = (0.25, 0.5, 0.75)
VARIANTS = ("loops", "tones", "settle")

# tuning: the window of each step around the target's -3 dB frequency, and the reference of its gain
TUNE_TOLERANCE_HZ = 4.0
TUNE_STEPS = 24
TUNE_POINTS = 21
TUNE_SPAN = 0.05
TUNE_REFERENCE_HZ = 10.0
WIDE_HZ = (1e3, 1e5)
# largest common-mode error of any node at the tuned operating point from which the tones run;
# the working point holds under 2 mV, and a fallback of ngspice's operating point leaves a node
# hundreds of mV away
WORKING_MV = 50.0

# largest time steps; at tt, halving the tones step to 0.5 us moved no figure by a tenth of its
# limit, where 2 us moved cm_offset_mv by 0.26 mV, and halving the settling step moved no window's
# figure by 0.001 mV on a run from the operating point
TONES_STEP_US = 1.0
SETTLE_STEP_US = 2.0

# common-mode step of the loop bench at the output node's break. At tt a 0.2 mV step read the
# overshoot 0.3 points higher than 1 mV did, and a 5 mV step read the peak 5 us later. A largest
# time step of 200 ns in place of 1 us moved cm5_fc_step_ratio by 0.3 %. The run ends 300 us after
# the step because at ss_hot the response still moved by 1 % in the last 10 us of a 200 us run.
STEP_MV = 1.0
STEP_STOP_S = 320e-6
STEP_MAX_S = 1e-6

# settling bench: each disturbance starts when the window after the one before it closes
RAMP_S = 20e-6
FALL_S = 20e-6
OFF_S = 0.2e-3
SLOW_RAMP_S = 1e-3
LATCH_S = 50e-6
OVERLOAD_S = 1e-3
EDGE_S = 1e-6
SETTLE_WINDOW_S = (2.0e-3, 2.2e-3)
SETTLE_LIMIT_MV = 4.0
INPUT_STEP_V = 0.1
# node common modes about VCM of the latched state recorded before the cmfb redesign
LATCHED_V = (-0.47, 1.56, -1.30, 1.54, -0.36)
SWITCH_OHM = ("10", "1e12")


def readers(sizes, k):
    """Names of the cells whose inputs are node k, other than its own writers."""
    own = set(writers(sizes, k))
    return [name for name, inputs, _ in cells(sizes) if set(inputs) == set(node(sizes.order, k)) and name not in own]


def probes(sizes, k):
    """Node k's two nets as a bench reaches them in the instance xdut."""
    return tuple(net.lower() if k == sizes.order else f"xdut.{net.lower()}" for net in node(sizes.order, k))


def settle_times():
    """Event times of the settling bench, in seconds, and the window that follows each disturbance."""
    gap = SETTLE_WINDOW_S[1]
    times = dict(ramp_end=RAMP_S)
    times["fall"] = RAMP_S + gap
    times["off"] = times["fall"] + FALL_S
    times["on"] = times["off"] + OFF_S
    times["slow_end"] = times["on"] + SLOW_RAMP_S
    times["latch"] = times["slow_end"] + gap
    times["latch_edge"] = times["latch"] + EDGE_S
    times["latch_fall"] = times["latch"] + LATCH_S
    times["latch_end"] = times["latch_fall"] + EDGE_S
    times["overload"] = times["latch_end"] + gap
    times["overload_edge"] = times["overload"] + EDGE_S
    times["overload_fall"] = times["overload"] + OVERLOAD_S
    times["overload_end"] = times["overload_fall"] + EDGE_S
    times["step"] = times["overload_end"] + gap
    times["step_end"] = times["step"] + EDGE_S
    times["stop"] = times["step_end"] + gap
    ends = (("ramp_fast", "ramp_end"), ("ramp_slow", "slow_end"), ("latch", "latch_end"),
            ("overload", "overload_end"), ("step", "step_end"))
    windows = [dict(name=name, start=f"{times[end] + SETTLE_WINDOW_S[0]:.6g}", stop=f"{times[end] + SETTLE_WINDOW_S[1]:.6g}")
               for name, end in ends]
    return {key: f"{value:.6g}" for key, value in times.items()}, windows


def bench_context(sizes, prototype):
    from docladder import capacitors, cm_step, cm_tones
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
                         ground=sizes.ground[k - 1],
                         side_ff=side_ff + (capacitors.OUTPUT_LOAD_F * 1e15 if k == sizes.order else 0),
                         load_ff=k == sizes.order, nets=probes(sizes, k)))
    f3db = prototype.f3db_ratio * prototype.fc
    tuning = dict(ictrl_min=bias.ictrl["min"], ictrl_max=bias.ictrl["max"], bands=gm_unit.BANDS, target_hz=prototype.fc,
                  ratio=f"{prototype.f3db_ratio:.9g}", tolerance_hz=TUNE_TOLERANCE_HZ, steps=TUNE_STEPS,
                  points=TUNE_POINTS, window_hz=(f3db * (1 - TUNE_SPAN), f3db * (1 + TUNE_SPAN)),
                  reference_hz=TUNE_REFERENCE_HZ, drop_db=f"{10 * math.log10(2):.6f}", wide_hz=WIDE_HZ, wide_per_decade=100)
    times, windows = settle_times()
    settle = dict(times=times, windows=windows, step_v=INPUT_STEP_V, limit_mv=SETTLE_LIMIT_MV, ron=SWITCH_OHM[0],
                  roff=SWITCH_OHM[1], latched=LATCHED_V, step_us=SETTLE_STEP_US, file="settle.txt")
    tones = [dict(vpp=vpp, file=name) for vpp, name, _ in cm_tones.TONES]
    pair_sources = [f"xdut.x{name.lower()}.{side}" for name, _, _ in cells(sizes) for side in ("sp", "sn")]
    tail_replica = chain("MTR", "TAIL", "XDUT.VBN", "0", "0", "tail", cell.devices["tail"])
    step = dict(node=sizes.order, mv=f"{STEP_MV:g}", at=f"{cm_step.STEP_AT_S * 1e6:g}u",
                edge=f"{cm_step.STEP_AT_S * 1e6 + 0.01:g}u", stop=f"{STEP_STOP_S * 1e6:g}u",
                max=f"{STEP_MAX_S * 1e6:g}u", print=f"{STEP_MAX_S * 1e6 / 2:g}u", file=cm_step.STEP_FILE)
    return dict(nodes=rows, mim=MIM, ground_unit_um=f"{GROUND_UNIT_UM:g}", offsets=(0, *SWING_OFFSETS_V), writers_most=max(len(row["writers"]) for row in rows),
                tag=lambda offset: "" if offset == 0 else f"_{round(offset * 100):03d}",
                ictrl=f"{(bias.ictrl['min'] * bias.ictrl['max']) ** 0.5:.4g}", band=band,
                band0_v=3.3 * (band & 1), band1_v=3.3 * (band >> 1),
                cell_ibias=cell.bias["ibias"], source_replica=[row for row in gm_unit.replicas(cell) if row.group == "source"],
                tuning=tuning, settle=settle, tones=tones, tone_hz=cm_tones.TONE_HZ, stop_ms=cm_tones.STOP_S * 1e3,
                settled_s=cm_tones.PERIODS_S[0], load_pf=capacitors.OUTPUT_LOAD_F * 1e12, pair_sources=pair_sources,
                tail_replica=tail_replica, tones_step_us=TONES_STEP_US, step=step, working_mv=f"{WORKING_MV:g}")
