import math
from pathlib import Path

from docladder import handcalc, ngspice, size, sizing
from docladder.cells import gm_unit
from docladder.errors import DesignError
from docladder.render import check_netlist
from docladder.spec import read_spec

NOISE_HZ = (100.0, 5000.0)
GROUP_POWER_TOLERANCE = 0.25
TOTAL_RMS_TOLERANCE = 0.15

# relative tolerance, or absolute where the unit is given
TOLERANCES = {
    "gm_us": 0.05,
    "idd_ua": 0.05,
    "a_dc": 0.15,
    "phase_deg_7k": ("abs", 0.015),
}
REASONS = {
    "gm_us": "table interpolation and the narrow degeneration devices read from wider ones, each under 2 %",
    "idd_ua": "the prediction is twice IBIAS; the bench's mirrors copy it within about 1 %",
    "a_dc": "output resistance is a small difference of table conductances read 0.2 V apart in VDS",
    "phase_deg_7k": "the inner charge of the tail chain and the degeneration channels is left out; 0.015 degrees "
                    "is under half the 0.034 degree budget",
}


def relative_error(predicted, simulated):
    return predicted / simulated - 1


def misses(predicted, simulated, groups_predicted, groups_simulated):
    """Each comparison outside its tolerance, as a line."""
    lines = []
    for name, tolerance in TOLERANCES.items():
        if name not in predicted or name not in simulated:
            raise DesignError(f"no {name} to compare")
        a, b = predicted[name], simulated[name]
        if not (math.isfinite(a) and math.isfinite(b)):
            raise DesignError(f"{name} is not finite: predicted {a}, ngspice {b}")
        if isinstance(tolerance, tuple):
            if abs(a - b) > tolerance[1]:
                lines.append(f"{name}: predicted {a:.4g} against ngspice {b:.4g}, beyond {tolerance[1]:g}")
        elif b == 0 or abs(relative_error(a, b)) > tolerance:
            lines.append(f"{name}: predicted {a:.4g} against ngspice {b:.4g}, beyond {100 * tolerance:g} %")

    for frequency in NOISE_HZ:
        for group, value in groups_simulated[frequency].items():
            guess = groups_predicted[frequency][group]
            if group == "cascode":
                continue
            if not value > 0 or abs(guess / value - 1) > GROUP_POWER_TOLERANCE:
                lines.append(f"{group} noise at {frequency:g} Hz: predicted {guess:.4g} against ngspice "
                             f"{value:.4g} V2/Hz, beyond {100 * GROUP_POWER_TOLERANCE:g} % in power")
    a, b = predicted["vn_in_uvrms"], simulated["vn_in_uvrms"]
    if abs(relative_error(a, b)) > TOTAL_RMS_TOLERANCE:
        lines.append(f"vn_in_uvrms: predicted {a:.4g} against ngspice {b:.4g}, beyond "
                     f"{100 * TOTAL_RMS_TOLERANCE:g} % in rms")
    return lines


def simulated_groups(sizes, netlist, folder):
    """Input-referred noise of each device group from ngspice's per-device contributions, at the
    nominal V_TUNE in the nominal band."""
    op, rows, _ = handcalc.simulate("tt", sizes.path, netlist, folder, frequencies=NOISE_HZ, parts=("",))
    devices = gm_unit.instances(sizes)
    gm = op["gm_sim"]
    out = {}
    for frequency, row in zip(NOISE_HZ, rows):
        if len(row) != len(devices):
            raise DesignError(f"{folder}: {len(row)} device noise values where gm_unit has {len(devices)} devices")
        power = {}
        for device, value in zip(devices, row):
            power[device.group] = power.get(device.group, 0.0) + value**2 / gm**2
        out[frequency] = power
    return out


def check(spec_file="spec/lpf5_8k.toml", sizes_file="design/lpf5_8k/gm_unit_adopted.toml", netlist="cells/gm_unit.spice",
          tables_folder="build/gmid", folder="build/predictions"):
    spec = read_spec(spec_file)
    sizes = gm_unit.read_sizes(sizes_file)
    check_netlist(netlist)
    ngspice.check()
    tables = sizing.Tables(tables_folder)
    folder = Path(folder)

    predicted, point, _ = sizing.predict(tables, sizes, "tt", spec.prototype, with_thd=False)
    nominal = (sizes.vtune["nominal"], sizes.segments["nominal_band"])
    bench = size.simulate(spec, sizes_file, folder / "bench", "tt")
    groups_simulated = simulated_groups(sizes, netlist, folder / "noise")
    groups_predicted = {frequency: {group: float(values[0]) for group, values in
                                    sizing.noise_groups(point, *nominal, [frequency]).items()}
                        for frequency in NOISE_HZ}

    simulated = {name: bench[name] for name in [*TOLERANCES, "vn_in_uvrms"]}

    lines = []
    for name in list(TOLERANCES) + ["vn_in_uvrms"]:
        lines.append(f"{name}: predicted {predicted[name]:.5g}, ngspice {simulated[name]:.5g}")
    for frequency in NOISE_HZ:
        for group in groups_simulated[frequency]:
            lines.append(f"{group}_{frequency:g}hz_nv: predicted "
                         f"{1e9 * math.sqrt(groups_predicted[frequency][group]):.4g}, ngspice "
                         f"{1e9 * math.sqrt(groups_simulated[frequency][group]):.4g}")
    return lines, misses(predicted, simulated, groups_predicted, groups_simulated)
