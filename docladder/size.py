import csv
import json
import math
import os
from pathlib import Path

import numpy as np

from docladder import ngspice, render, sizing
from docladder.cells import gm_unit
from docladder.devices import Device
from docladder.errors import DesignError, new_folder, read_toml
from docladder.figures import read_figures
from docladder.layout.gm_unit import GmUnit
from docladder.optimize import Parameter, Score, check_point, run_study
from docladder.spec import read_spec

HAND_START = "design/gm_unit/hand_start.toml"
LIMITS = "signoff/lpf5_8k.limits.toml"
STEPS = {"gm_target_us": 0.05}
LENGTH_STEP = 0.5
WIDTH_STEP = 0.5
CELLS = 12
MIM_F_PER_UM2 = 2e-15
ARRAY_OVERHEAD = 1.5
BIAS_AND_ROUTING_UM2 = 40000.0
BENCH_FIGURES = ("idd_ua", "gm_us", "gm_tune_ratio", "band_v", "vtune_v", "tune_ok", "vn_in_uvrms", "vn_in_nv", "a_dc",
                 "phase_deg_7k", "lead_ns", "thd_pct", "tuned_ok", "a_dc_tuned", "range_low_ok", "range_high_ok")
CORNERS = ("tt", "ss_hot", "ff_cold")
KIT_CORNERS = {"typical": "nom", "high": "high", "low": "low"}

_tables = {}


def space(spec):
    parameters = []
    for name, (low, high) in spec.search.items():
        step = STEPS.get(name, LENGTH_STEP if name.endswith("_l") else WIDTH_STEP)
        low, high = math.ceil(low / step) * step, math.floor(high / step) * step
        parameters.append(Parameter(name, round(low, 6), round(high, 6), step=step))
    return parameters


def held(sizes):
    """What the search keeps from its start design: fingers, degeneration width, segments, V_TUNE, the bias
    and the lead capacitors."""
    return {"fingers": {group: device.nf for group, device in sizes.devices.items()},
            "degen_w": sizes.devices["degen"].w, "segments": dict(sizes.segments), "vtune": dict(sizes.vtune),
            "ibias": sizes.bias["ibias"], "cascode_head": sizes.bias["cascode_head"], "lead_um": sizes.lead_um}


def devices_of(params, kept):
    devices = {}
    for group in gm_unit.GROUPS:
        width = kept["degen_w"] if group == "degen" else params[f"{group}_w"]
        devices[group] = Device(group, {"kind": gm_unit.KINDS[group], "w": round(width, 3),
                                        "l": round(params[f"{group}_l"], 3), "nf": kept["fingers"][group]})
    return devices


def sizes_text(params, kept, base):
    devices = devices_of(params, kept)
    vtune, segments = kept["vtune"], kept["segments"]
    lines = [f"# gm_unit sizes, written by docladder size from the search parameters and {Path(base).as_posix()}", "",
             "[vtune]", *[f"{key} = {vtune[key]:g}" for key in gm_unit.VTUNE_KEYS], "",
             "[segments]", *[f"{key} = {segments[key]}" for key in gm_unit.SEGMENT_KEYS], ""]
    for group in gm_unit.GROUPS:
        device = devices[group]
        lines += [f"[device.{group}]", f'kind = "{device.kind}"', f"w = {device.w:g}", f"l = {device.l:g}",
                  f"nf = {device.nf}", ""]
    lines += ["[bias]", f"ibias = {kept['ibias']:g}", f"gm_target = {params['gm_target_us'] * 1e-6:g}",
              f"cascode_head = {kept['cascode_head']:g}", "", "[lead]", f"side_um = {kept['lead_um']:g}"]
    return "\n".join(lines) + "\n"


def params_of(sizes_file, base=HAND_START):
    """The search parameters of a sizes file, for a known design that starts the study."""
    sizes = gm_unit.read_sizes(sizes_file)
    kept, expected = held(sizes), held(gm_unit.read_sizes(base))
    for name, value in expected.items():
        if kept[name] != value:
            raise DesignError(f"{sizes_file}: {name} is {kept[name]} where the search holds {value} from {base}")
    params = {"gm_target_us": round(sizes.bias["gm_target"] * 1e6, 6)}
    for group in gm_unit.GROUPS:
        if group != "degen":
            params[f"{group}_w"] = sizes.devices[group].w
        params[f"{group}_l"] = sizes.devices[group].l
    return params


def cell_area_um2(sizes):
    x0, y0, x1, y1 = GmUnit(sizes).build().bounds()
    return (x1 - x0) * (y1 - y0) / 1e6


def filter_area_um2(spec, gm_target, cell_area):
    """A plan estimate: twelve cells, MIM arrays with spacing and dummies, then bias, CMFB and routing."""
    capacitance = sum(spec.prototype.g) * gm_target / (2 * math.pi * spec.prototype.fc)
    return CELLS * cell_area + ARRAY_OVERHEAD * capacitance / MIM_F_PER_UM2 + BIAS_AND_ROUTING_UM2


def kit_corner(limits_file, corner):
    """The kit's resistor and capacitor corners of a named corner of the limits file."""
    rows = [row for row in read_toml(limits_file, "limits file").get("corner", []) if row.get("name") == corner]
    if not rows:
        raise DesignError(f"{limits_file}: no [[corner]] named {corner}")
    names = []
    for part in ("res", "cap"):
        given = rows[0].get(part, "typical")
        if given not in KIT_CORNERS:
            raise DesignError(f"{limits_file}: corner {corner} has {part} = {given!r}; one of {', '.join(KIT_CORNERS)}")
        names.append(KIT_CORNERS[given])
    return names


def simulate(spec, sizes_file, folder, corner, limits_file=LIMITS):
    """The cell bench on the schematic at one corner, with the input noise spectrum written out."""
    process, temp = spec.corners[corner]["process"], spec.corners[corner]["temp_c"]
    res, cap = kit_corner(limits_file, corner)
    run = Path(folder) / corner
    run.mkdir(parents=True, exist_ok=True)
    (run / "cells.spice").write_text(render.netlist("gm_unit", sizes_file))
    bench = render.bench("gm_unit", sizes_file, spec.path, limits_file, spectrum="spectrum.txt").split("\n", 1)[1]

    # the process section loads typical resistors and capacitors, so the corner's own are loaded over them
    library = ngspice.models()
    header = [f"* gm_unit trial at {corner}", f".lib {library} {process}",
              f".include {library.parent / 'continuous' / f'parameters_res_{res}.spice'}",
              f".include {library.parent / 'continuous' / f'parameters_cap_{cap}.spice'}",
              f".temp {temp:g}", f".param vdd={spec.supply['vdd_v']:g}", ".include cells.spice"]
    (run / "run.sp").write_text("\n".join(header) + "\n" + bench)
    output = ngspice.run(run, "run.sp", timeout=600)
    figures = read_figures(output, BENCH_FIGURES, source=str(run / "run.out"))
    try:
        spectrum = np.loadtxt(run / "spectrum.txt")
    except (OSError, ValueError):
        raise DesignError(f"{run}: no readable input noise spectrum") from None
    if spectrum.ndim != 2 or spectrum.shape[1] < 2:
        raise DesignError(f"{run}: the input noise spectrum is not a frequency and a density a line")
    frequencies, density = spectrum[:, 0], spectrum[:, 1] ** 2
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise DesignError(f"{run}: the input noise spectrum is negative or not finite")
    weight = sizing.ladder_noise_weight(spec.prototype, frequencies)
    figures["filter_noise_uvrms"] = 1e6 * sizing.band_rms(frequencies, density * weight)
    return figures


def tables(folder):
    if folder not in _tables:
        _tables[folder] = sizing.Tables(folder)
    return _tables[folder]


def check_tables(spec, needed):
    """The tables must reach every length the search can ask for."""
    for group, kind in gm_unit.KINDS.items():
        low, high = spec.search[f"{group}_l"]
        for corner in CORNERS:
            table = needed.get(kind, corner)
            lengths = table.data["length_um"]
            if low < lengths[0] - 1e-9 or high > lengths[-1] + 1e-9:
                raise DesignError(f"{table.path}: lengths {lengths[0]:g} to {lengths[-1]:g} um do not cover "
                                  f"{group}_l of {low:g} to {high:g} um; run make gmid")


def evaluate_trial(params, folder, spec_file, tables_folder, base):
    spec = read_spec(spec_file)
    folder = Path(folder)
    sizes_file = folder / "sizes.toml"
    sizes_file.write_text(sizes_text(params, held(gm_unit.read_sizes(base)), base))
    sizes = gm_unit.read_sizes(sizes_file)

    figures = {"cell_area_um2": cell_area_um2(sizes)}
    figures["filter_area_um2"] = filter_area_um2(spec, sizes.bias["gm_target"], figures["cell_area_um2"])
    for corner in CORNERS:
        predicted, _, _ = sizing.predict(tables(tables_folder), sizes, corner, spec.prototype)
        simulated = simulate(spec, sizes_file, folder, corner)
        figures.update({f"{corner}.predicted.{name}": value for name, value in predicted.items()})
        figures.update({f"{corner}.ngspice.{name}": value for name, value in simulated.items()})

    targets = spec.targets
    constraints = {"filter_area": figures["filter_area_um2"] / targets["area_um2"] - 1}
    for corner in CORNERS:
        simulated = {name.rsplit(".", 1)[1]: value for name, value in figures.items()
                     if name.startswith(f"{corner}.ngspice.")}
        constraints[f"{corner}.idd"] = simulated["idd_ua"] / targets["cell_supply_ua"] - 1
        constraints[f"{corner}.thd"] = simulated["thd_pct"] / targets["cell_thd_pct"] - 1
        constraints[f"{corner}.a_dc"] = 1 - simulated["a_dc"] / targets["cell_dc_gain"]
        constraints[f"{corner}.a_dc_tuned"] = 1 - simulated["a_dc_tuned"] / targets["cell_dc_gain"]
        constraints[f"{corner}.phase"] = abs(simulated["phase_deg_7k"]) / targets["cell_phase_deg"] - 1
        for name in ("tune_ok", "tuned_ok", "range_low_ok", "range_high_ok"):
            constraints[f"{corner}.{name}"] = 0.5 - simulated[name]
    tt_gm = figures["tt.ngspice.gm_us"]
    constraints["tt.gm_low"] = 1 - tt_gm / targets["cell_gm_min_us"]
    constraints["tt.gm_high"] = tt_gm / targets["cell_gm_max_us"] - 1
    objective = figures["ff_cold.ngspice.filter_noise_uvrms"]
    return Score(objective, constraints, figures)


class Evaluator:
    """A picklable trial scorer bound to one specification, one set of tables and one start design."""

    def __init__(self, spec_file, tables_folder, base):
        self.spec_file = str(spec_file)
        self.tables_folder = str(tables_folder)
        self.base = str(base)

    def __call__(self, params, folder):
        return evaluate_trial(params, folder, self.spec_file, self.tables_folder, self.base)


def write_outputs(spec, records, out):
    out = Path(out)
    names = sorted({name for record in records for name in record.figures})
    constraint_names = sorted({name for record in records for name in record.constraints})
    parameter_names = [parameter for parameter in spec.search]
    with open(out / "trials.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["trial", "batch", "feasible", "objective_uvrms", *parameter_names,
                         *[f"constraint.{name}" for name in constraint_names], *names, "error"])
        for record in records:
            writer.writerow([record.number, record.batch, int(record.feasible), f"{record.objective:.6g}",
                             *[f"{record.params[name]:g}" for name in parameter_names],
                             *[f"{record.constraints.get(name, math.nan):.4g}" for name in constraint_names],
                             *[f"{record.figures.get(name, math.nan):.6g}" for name in names], record.error])
    feasible = [record for record in records if record.feasible]
    chosen = min(feasible, key=lambda record: record.objective) if feasible else None
    return chosen


def report(spec, records, chosen, out, method, seed, seconds, starts=(), base=HAND_START):
    option = {"tpe": "optuna"}.get(method, method)
    lines = [f"# Sizing of {spec.name}", "",
             f"Written by `docladder size {spec.path} --opt {option} --trials {len(records)} --seed {seed}"
             + "".join(f" --start {path}" for path in starts) + "`, "
             f"which ran {len(records)} trials in {seconds:.0f} s.", ""]
    feasible = [record for record in records if record.feasible]
    lines.append(f"{len(feasible)} of {len(records)} trials met every constraint.")
    if chosen is None:
        lines += ["", "No trial met every constraint, so no design was chosen."]
        return "\n".join(lines) + "\n"
    first = min(record.number for record in feasible)
    lines += [f"The first feasible trial was number {first}. Trial {chosen.number} has the lowest filter noise at "
              f"ff_cold, {chosen.objective:.2f} uVrms from ngspice's cell noise through the ladder model.", "",
              "## Design", "", "| parameter | value |", "|---|---|"]
    lines += [f"| {name} | {value:g} |" for name, value in chosen.params.items()]
    lines += ["", f"The finger counts, the degeneration width, the segments, the V_TUNE range, cascode_head and the lead "
                  f"capacitors are those of {Path(base).as_posix()}.", "", f"Predicted filter area {chosen.figures['filter_area_um2']:.0f} um2, "
                  f"with a cell of {chosen.figures['cell_area_um2']:.0f} um2.", "",
              "## Predicted against ngspice", "", "| corner | figure | predicted | ngspice |", "|---|---|---|---|"]
    for corner in CORNERS:
        for name in (*BENCH_FIGURES, "filter_noise_uvrms"):
            predicted = chosen.figures.get(f"{corner}.predicted.{name}")
            simulated = chosen.figures.get(f"{corner}.ngspice.{name}")
            if predicted is None or simulated is None:
                continue
            lines.append(f"| {corner} | {name} | {predicted:.4g} | {simulated:.4g} |")
    return "\n".join(lines) + "\n"


def run(spec_file, method="tpe", trials=60, seed=7, jobs=None, out=None, tables_folder="build/gmid", starts=()):
    import time

    spec = read_spec(spec_file)
    out = new_folder(out or f"build/{spec.name}", "study")
    ngspice.check()
    check_tables(spec, sizing.Tables(tables_folder))
    base = starts[0] if starts else HAND_START
    start_points = [params_of(path, base) for path in starts]
    for corner in CORNERS:
        kit_corner(LIMITS, corner)
    space_of_spec = space(spec)
    for point in start_points:
        check_point(space_of_spec, point)
    out.mkdir(parents=True, exist_ok=True)
    jobs = jobs or len(os.sched_getaffinity(0))
    start = time.monotonic()
    records = run_study(space_of_spec, Evaluator(spec_file, tables_folder, base), trials, seed, out / "study.journal",
                        jobs=jobs, method=method, starts=start_points)
    seconds = time.monotonic() - start
    chosen = write_outputs(spec, records, out)
    (out / "report.md").write_text(report(spec, records, chosen, out, method, seed, seconds, starts, base))
    summary = {"generator": "docladder size", "spec": str(spec_file), "method": method,
               "starts": [str(path) for path in starts], "held_from": str(base), "trials": len(records), "seed": seed, "jobs": jobs,
               "seconds": round(seconds, 1), "feasible": sum(record.feasible for record in records),
               "first_feasible": min((record.number for record in records if record.feasible), default=None)}
    if chosen is not None:
        summary.update({"trial": chosen.number, "params": chosen.params, "objective_uvrms": chosen.objective,
                        "figures": chosen.figures})
        sizes = out / "gm_unit_sizes.toml"
        sizes.write_text(sizes_text(chosen.params, held(gm_unit.read_sizes(base)), base))
        (out / "gm_unit.spice").write_text(render.netlist("gm_unit", sizes))
    (out / "sizing.json").write_text(json.dumps(summary, indent=2, sort_keys=True) + "\n")
    return summary
