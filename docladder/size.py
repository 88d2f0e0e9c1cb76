import csv
import json
import math
import os
from pathlib import Path

import numpy as np

from docladder import ngspice, sizing
from docladder.errors import DesignError, new_folder
from docladder.figures import read_figures
from docladder.layout.gm_unit import GmUnit
from docladder.optimize import Parameter, Score, check_point, run_study
from docladder.render import GROUPS, Device, gm_unit_bench, gm_unit_netlist, read_sizes
from docladder.spec import read_spec

FINGERS = {"input": 4, "degen": 1, "tail": 1, "source": 1, "cascode": 2}
KINDS = {"input": "nfet", "degen": "nfet", "tail": "nfet", "source": "pfet", "cascode": "pfet"}
DEGEN_W = 1.0
VTUNE = (1.7, 2.0, 2.95)
CASCODE_DIODE = (1.0, 15.0)
STEPS = {"gm_target_us": 0.05}
LENGTH_STEP = 0.5
WIDTH_STEP = 0.5
CELLS = 12
MIM_F_PER_UM2 = 2e-15
ARRAY_OVERHEAD = 1.5
BIAS_AND_ROUTING_UM2 = 40000.0
BENCH_FIGURES = ("idd_ua", "gm_us", "gm_tune_ratio", "vtune_v", "tune_ok", "vn_in_uvrms", "vn_in_nv", "a_dc",
                 "phase_deg_7k", "lead_ns", "thd_pct")
CORNERS = ("tt", "ss_hot", "ff_cold")

_tables = {}


def space(spec):
    parameters = []
    for name, (low, high) in spec.search.items():
        step = STEPS.get(name, LENGTH_STEP if name.endswith("_l") else WIDTH_STEP)
        low, high = math.ceil(low / step) * step, math.floor(high / step) * step
        parameters.append(Parameter(name, round(low, 6), round(high, 6), step=step))
    return parameters


def devices_of(params):
    devices = {}
    for group in GROUPS:
        width = DEGEN_W if group == "degen" else params[f"{group}_w"]
        devices[group] = Device(group, {"kind": KINDS[group], "w": round(width, 3), "l": round(params[f"{group}_l"], 3),
                                        "nf": FINGERS[group]})
    return devices


def sizes_text(params, ibias):
    devices = devices_of(params)
    lines = ["# gm_unit sizes of one trial, written by docladder size", "", "[vtune]",
             f"bottom = {VTUNE[0]}", f"nominal = {VTUNE[1]}", f"top = {VTUNE[2]}", ""]
    for group in GROUPS:
        device = devices[group]
        lines += [f"[device.{group}]", f'kind = "{device.kind}"', f"w = {device.w:g}", f"l = {device.l:g}",
                  f"nf = {device.nf}", ""]
    lines += ["[bias]", f"ibias = {ibias:g}", f"gm_target = {params['gm_target_us'] * 1e-6:g}",
              f"cascode_diode_w = {CASCODE_DIODE[0]:g}", f"cascode_diode_l = {CASCODE_DIODE[1]:g}"]
    return "\n".join(lines) + "\n"


def params_of(sizes_file):
    """The search parameters of a sizes file, for a known design that starts the study."""
    devices, tuning, bias = read_sizes(sizes_file)
    for group in GROUPS:
        if devices[group].nf != FINGERS[group]:
            raise DesignError(f"{sizes_file}: {group} has {devices[group].nf} fingers where the search draws "
                              f"{FINGERS[group]}")
    if devices["degen"].w != DEGEN_W or (tuning["bottom"], tuning["nominal"], tuning["top"]) != VTUNE:
        raise DesignError(f"{sizes_file}: the search holds the degeneration at {DEGEN_W:g} um and V_TUNE at {VTUNE}")
    params = {"gm_target_us": round(bias["gm_target"] * 1e6, 6)}
    for group in GROUPS:
        if group != "degen":
            params[f"{group}_w"] = devices[group].w
        params[f"{group}_l"] = devices[group].l
    return params


def cell_area_um2(devices):
    x0, y0, x1, y1 = GmUnit(devices).build().bounds()
    return (x1 - x0) * (y1 - y0) / 1e6


def filter_area_um2(spec, gm_target, cell_area):
    """A plan estimate: twelve cells, MIM arrays with spacing and dummies, then bias, CMFB and routing."""
    capacitance = sum(spec.prototype.g) * gm_target / (2 * math.pi * spec.prototype.fc)
    return CELLS * cell_area + ARRAY_OVERHEAD * capacitance / MIM_F_PER_UM2 + BIAS_AND_ROUTING_UM2


def simulate(spec, sizes_file, folder, corner):
    """The cell bench on the schematic at one corner, with the input noise spectrum written out."""
    process, temp = spec.corners[corner]["process"], spec.corners[corner]["temp_c"]
    run = Path(folder) / corner
    run.mkdir(parents=True, exist_ok=True)
    (run / "cells.spice").write_text(gm_unit_netlist(sizes_file))
    bench = gm_unit_bench(sizes_file, spectrum="spectrum.txt").split("\n", 1)[1]
    header = f"* gm_unit trial at {corner}\n.lib {ngspice.models()} {process}\n.temp {temp:g}\n.param vdd={spec.supply['vdd_v']:g}\n"
    (run / "run.sp").write_text(header + ".include cells.spice\n" + bench)
    output = ngspice.run(run, "run.sp", timeout=600)
    figures = read_figures(output, BENCH_FIGURES, source=str(run / "run.out"))
    try:
        spectrum = np.loadtxt(run / "spectrum.txt")
    except (OSError, ValueError):
        raise DesignError(f"{run}: no readable input noise spectrum") from None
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


def evaluate_trial(params, folder, spec_file, tables_folder):
    spec = read_spec(spec_file)
    ibias = spec.supply["ibias_ua"] * 1e-6
    gm_target = params["gm_target_us"] * 1e-6
    devices = devices_of(params)
    folder = Path(folder)
    sizes_file = folder / "sizes.toml"
    sizes_file.write_text(sizes_text(params, ibias))

    figures = {"cell_area_um2": cell_area_um2(devices)}
    figures["filter_area_um2"] = filter_area_um2(spec, gm_target, figures["cell_area_um2"])
    for corner in CORNERS:
        predicted, _, _ = sizing.predict(tables(tables_folder), devices, corner, ibias, gm_target, VTUNE,
                                         spec.prototype)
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
        constraints[f"{corner}.phase"] = abs(simulated["phase_deg_7k"]) / targets["cell_phase_deg"] - 1
        constraints[f"{corner}.tune"] = 0.5 - simulated["tune_ok"]
    tt_gm = figures["tt.ngspice.gm_us"]
    constraints["tt.gm_low"] = 1 - tt_gm / targets["cell_gm_min_us"]
    constraints["tt.gm_high"] = tt_gm / targets["cell_gm_max_us"] - 1
    objective = figures["ff_cold.ngspice.filter_noise_uvrms"]
    return Score(objective, constraints, figures)


class Evaluator:
    """A picklable trial scorer bound to one specification and one set of tables."""

    def __init__(self, spec_file, tables_folder):
        self.spec_file = str(spec_file)
        self.tables_folder = str(tables_folder)

    def __call__(self, params, folder):
        return evaluate_trial(params, folder, self.spec_file, self.tables_folder)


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


def report(spec, records, chosen, out, method, seed, seconds, starts=()):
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
    lines += ["", f"Predicted filter area {chosen.figures['filter_area_um2']:.0f} um2, "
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
    needed = sizing.Tables(tables_folder)
    for kind in ("nfet", "pfet"):
        for corner in CORNERS:
            needed.get(kind, corner)
    start_points = [params_of(path) for path in starts]
    space_of_spec = space(spec)
    for point in start_points:
        check_point(space_of_spec, point)
    out.mkdir(parents=True, exist_ok=True)
    jobs = jobs or len(os.sched_getaffinity(0))
    start = time.monotonic()
    records = run_study(space_of_spec, Evaluator(spec_file, tables_folder), trials, seed, out / "study.journal",
                        jobs=jobs, method=method, starts=start_points)
    seconds = time.monotonic() - start
    chosen = write_outputs(spec, records, out)
    (out / "report.md").write_text(report(spec, records, chosen, out, method, seed, seconds, starts))
    summary = {"generator": "docladder size", "spec": str(spec_file), "method": method,
               "starts": [str(path) for path in starts], "trials": len(records), "seed": seed, "jobs": jobs,
               "seconds": round(seconds, 1), "feasible": sum(record.feasible for record in records),
               "first_feasible": min((record.number for record in records if record.feasible), default=None)}
    if chosen is not None:
        summary.update({"trial": chosen.number, "params": chosen.params, "objective_uvrms": chosen.objective,
                        "figures": chosen.figures})
        sizes = out / "gm_unit_sizes.toml"
        sizes.write_text(sizes_text(chosen.params, spec.supply["ibias_ua"] * 1e-6))
        (out / "gm_unit.spice").write_text(gm_unit_netlist(sizes))
    (out / "sizing.json").write_text(json.dumps(summary, indent=2, sort_keys=True) + "\n")
    return summary
