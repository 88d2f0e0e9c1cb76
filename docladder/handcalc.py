import math
from pathlib import Path

from docladder import ngspice
from docladder.errors import DesignError, choice, number_in
from docladder.figures import read_figures
from docladder.halfcircuit import noise_transfers, transconductance
from docladder.render import GM_UNIT_DEVICES, check_netlist, environment, read_sizes

BOLTZMANN = 1.380649e-23
GAMMA = 2 / 3
GM_TOLERANCE = 0.10
NOISE_TOLERANCE = 0.20
QUANTITIES = ("gm", "gmbs", "gds", "id", "vds", "vbs")

CORNERS = {
    "tt": ("tt", 27.0),
    "ss_hot": ("ss", 85.0),
    "ff_cold": ("ff", -40.0),
}


def device_models(sizes):
    kinds = {group: device.kind for group, device in sizes.items()}
    return [(name, f"sky130_fd_pr__{kinds[group]}_g5v0d10v5") for name, *_, group in GM_UNIT_DEVICES]


def device(op, name):
    return {quantity: op[f"{name}_{quantity}"] for quantity in ("gm", "gmbs", "gds")}


def gm_hand(op):
    """Differential gm of the degenerated pair, outputs held, from the small-signal parameters."""
    return transconductance(device(op, "mip"), op["mdp_gds"] + op["mtp_gds"])


def thermal_hand(op, temp_c):
    """Input-referred channel thermal noise density (V/rtHz), each device through its path to the output."""
    four_kt = 4 * BOLTZMANN * (temp_c + 273.15)
    transfers = noise_transfers(device(op, "mip"), op["mdp_gds"] + op["mtp_gds"], op["mpp_gds"], device(op, "mcp"))

    # channel noise of one device of each group, as 4kT times a conductance
    conductance = {"input": GAMMA * op["mip_gm"], "tail": GAMMA * op["mtp_gm"], "source": GAMMA * op["mpp_gm"],
                   "cascode": GAMMA * op["mcp_gm"], "degen": op["mdp_gds"]}
    gm = gm_hand(op)
    return {group: math.sqrt(four_kt * conductance[group] * transfers[group]) / gm for group in transfers}


def total(groups):
    return math.sqrt(sum(value**2 for value in groups.values()))


def simulated_groups(thermal, gm):
    """ngspice's channel thermal noise of each device group, referred to the input."""
    power = {}
    for (name, *_, group), value in zip(GM_UNIT_DEVICES, thermal):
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


def check_inputs(corners, sizes_file, netlist, vtune=None):
    """Every corner, the sizes, the netlist and V_TUNE, before any run."""
    for corner in corners:
        choice(corner, CORNERS, "corner")
    sizes, tuning, bias = read_sizes(sizes_file)
    check_netlist(netlist)
    if vtune is not None:
        number_in(vtune, tuning["bottom"], tuning["top"], "V_TUNE", "V")
    return sizes, tuning, bias


def simulate(corner, sizes_file, netlist, folder, vtune=None, frequencies=(1000.0,), parts=(".id",)):
    sizes, tuning, bias = check_inputs([corner], sizes_file, netlist, vtune)
    models = ngspice.check()
    process, temp = CORNERS[corner]
    devices = device_models(sizes)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = environment().get_template("gm_unit_op.sp.j2").render(
        sizes_file=Path(sizes_file).as_posix(), models=models, process=process, temp=temp,
        netlist=Path(netlist).resolve(), bias=bias, tail=sizes["tail"], source=sizes["source"],
        vtune=tuning["nominal"] if vtune is None else vtune, devices=devices, noise_file="noise.txt",
        frequencies=[f"{frequency:g}" for frequency in frequencies], parts=parts)
    (folder / "op.sp").write_text(deck)
    noise = folder / "noise.txt"
    noise.unlink(missing_ok=True)
    output = ngspice.run(folder, "op.sp")
    names = [f"{name.lower()}_{quantity}" for name, _ in devices for quantity in QUANTITIES] + ["gm_sim"]
    op = read_figures(output, names, source=str(folder / "op.out"))
    thermal = read_noise(noise, len(devices) * len(parts), len(frequencies))
    return op, thermal, temp


def degen_noise_ratio(op, thermal, temp_c):
    """ngspice's channel noise power of one degeneration device over 4kT gds, at the output."""
    transfers = noise_transfers(device(op, "mip"), op["mdp_gds"] + op["mtp_gds"], op["mpp_gds"], device(op, "mcp"))
    expected = 4 * BOLTZMANN * (temp_c + 273.15) * op["mdp_gds"] * transfers["degen"] / 2
    position = [name for name, *_ in GM_UNIT_DEVICES].index("MDP")
    return thermal[position] ** 2 / expected


def check(corner="tt", sizes_file="design/lpf5_8k/gm_unit_adopted.toml", netlist="cells/gm_unit.spice",
          folder="build/handcalc", vtune=None):
    op, thermal, temp = simulate(corner, sizes_file, netlist, Path(folder) / corner, vtune)
    sim_gm = op["gm_sim"]
    sim_noise = math.sqrt(sum(value**2 for value in thermal)) / sim_gm
    groups = thermal_hand(op, temp)
    hand_noise = total(groups)
    lines = [
        f"gm_hand_us = {1e6 * gm_hand(op):.4f}",
        f"gm_sim_us = {1e6 * sim_gm:.4f}",
        f"vn_thermal_hand_nv = {1e9 * hand_noise:.2f}",
        f"vn_thermal_sim_nv = {1e9 * sim_noise:.2f}",
    ]
    simulated = simulated_groups(thermal, sim_gm)
    for group, value in groups.items():
        lines += [f"vn_thermal_hand_{group}_nv = {1e9 * value:.2f}",
                  f"vn_thermal_sim_{group}_nv = {1e9 * simulated[group]:.2f}"]
    lines += [f"degen_vbs = {op['mdp_vbs']:.4f}", f"degen_gds_us = {1e6 * op['mdp_gds']:.4f}",
              f"degen_noise_ratio = {degen_noise_ratio(op, thermal, temp):.3f}"]
    return lines, compare(gm_hand(op), sim_gm, hand_noise, sim_noise)
