from pathlib import Path

from docladder import ngspice, render
from docladder.cells import gm_unit, tune_bias
from docladder.errors import DesignError
from docladder.figures import read_figures
from docladder.gmid import Table
from docladder.spec import read_spec

TABLE_DEVICE = "nfet_g5v0d10v5"
TOLERANCE_V = 0.04
# the bench point that the hand figure is compared with, in band 0
POINT = tune_bias.POINTS // 2
STEPS = 60


def supply(spec_file):
    """VDD, VCM and IBIAS from the specification."""
    values = read_spec(spec_file).supply
    return values["vdd_v"], values["vcm_v"], values["ibias_ua"] * 1e-6


def read_table(tables):
    path = Path(tables) / f"{TABLE_DEVICE}_tt.npz"
    if not path.is_file():
        raise DesignError(f"{path}: no gm/id table at tt; run make gmid-reduced")
    table = Table(path)
    if table.device != TABLE_DEVICE or table.corner != "tt":
        raise DesignError(f"{path}: a table of {table.device} at {table.corner}, not of {TABLE_DEVICE} at tt")
    return table


def current(table, device, vgs, vds, vsb):
    """Drain current of a whole device, read at its finger width and scaled by the fingers."""
    width, scale = table.width_of(device)
    return scale * table.lookup("id", width, device.l, vgs, vds, vsb)


def solve(function, target, low, high, what):
    """The point in [low, high] where a rising function reaches the target, by bisection."""
    if not function(low) <= target <= function(high):
        raise DesignError(f"{what}: {target:.4g} is not reached between {low:g} and {high:g} V")
    for _ in range(STEPS):
        middle = 0.5 * (low + high)
        if function(middle) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def mirrored(sizes, ibias):
    """Currents of the NMOS mirrors and the head branch by width ratio from IBIAS; the chains are as long as the master."""
    devices = sizes.devices
    master = devices["master"].w

    def ratio(group):
        return devices[group].w / master

    tail = ibias * ratio("replica_tail")
    cascode = ibias * ratio("cascode_sink")
    head = ibias * ratio("cmfb_sink") * devices["head_source"].w / devices["cmfb_reference"].w - cascode
    return tail, head


def hand_vtune(table, sizes, ictrl, vdd, vcm, ibias):
    """V_TUNE of the diode replica at ICTRL: the replica source from the pair replica, then the
    replica degeneration device's VGS at VDS = VGS, both at their source-to-body bias."""
    devices = sizes.devices
    tail, head = mirrored(sizes, ibias)
    input_current = tail - head - ictrl
    if input_current <= 0:
        raise DesignError(f"ICTRL = {ictrl:g} A leaves the replica input no current ({input_current:g} A)")

    def through_input(source):
        return -current(table, devices["replica_input"], vcm - source, vdd - source, source)

    # the source is searched over the table's own VSB axis
    vsb = table.data["vsb"]
    source = solve(through_input, -input_current, float(vsb[0]), float(vsb[-1]), "replica source")
    vgs = solve(lambda value: current(table, devices["replica_degen"], value, value, source), ictrl,
                0.5, vdd - source, "replica degeneration")
    return {"source_v": source, "input_ua": 1e6 * input_current, "vgs_v": vgs, "vtune_v": source + vgs}


def simulate(sizes_file, netlists, folder, spec_file, limits_file):
    """The bench at tt, with the kit's models and the committed netlists in place of signoff's header."""
    models = ngspice.check()
    vdd, _, _ = supply(spec_file)
    title, body = render.bench(tune_bias.NAME, sizes_file, spec_file, limits_file).split("\n", 1)
    includes = [f".include {Path(path).resolve()}" for path in netlists]
    deck = "\n".join([title, f".lib {models} tt", ".temp 27", f".param vdd={vdd}", *includes, body])
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.sp").write_text(deck)
    output = ngspice.run(folder, "bench.sp")
    names = [f"ictrl_{POINT}_ua", f"vtune_b0_{POINT}_v"]
    figures = read_figures(output, names, source=str(folder / "bench.out"))
    return figures[names[0]] * 1e-6, figures[names[1]]


def compare(hand, simulated, tolerance=TOLERANCE_V):
    error = hand - simulated
    if abs(error) > tolerance:
        return [f"vtune: hand {hand:.4f} V against ngspice {simulated:.4f} V ({1e3 * error:+.1f} mV, "
                f"tolerance {1e3 * tolerance:.0f} mV)"]
    return []


def check(sizes_file="design/lpf5_8k/tune_bias_adopted.toml",
          netlists=("cells/tune_bias.spice", "cells/gm_unit.spice"), folder="build/handcalc_tune_bias",
          tables="build/gmid", spec_file="spec/lpf5_8k.toml", limits_file="signoff/lpf5_8k.limits.toml"):
    sizes = tune_bias.read_sizes(sizes_file)
    render.check_netlist(netlists[0], tune_bias.NAME, tune_bias.PORTS)
    render.check_netlist(netlists[1], gm_unit.NAME, gm_unit.PORTS)
    table = read_table(tables)
    vdd, vcm, ibias = supply(spec_file)
    ictrl, simulated = simulate(sizes_file, netlists, folder, spec_file, limits_file)
    hand = hand_vtune(table, sizes, ictrl, vdd, vcm, ibias)
    lines = [f"ictrl_ua = {1e6 * ictrl:.4f}", f"replica_input_ua = {hand['input_ua']:.4f}",
             f"replica_source_v = {hand['source_v']:.4f}", f"replica_vgs_v = {hand['vgs_v']:.4f}",
             f"vtune_hand_v = {hand['vtune_v']:.4f}", f"vtune_sim_v = {simulated:.4f}"]
    return lines, compare(hand["vtune_v"], simulated)
