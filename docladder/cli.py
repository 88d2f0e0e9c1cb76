import argparse
import math
import sys

from docladder.errors import DesignError, choice, new_file, new_folder


def count(text):
    if not text.isdigit() or int(text) < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number of at least 1")
    return int(text)


def write(path, text, what):
    path = new_file(path, what)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"wrote {path}")


def show(lines, misses, indent=""):
    """A check's lines, then its misses."""
    for line in lines:
        print(f"{indent}{line}")
    for miss in misses:
        print(f"{indent}miss: {miss}")


def cell_paths(args, out):
    """The sizes file and output of a cell's command, both checked before anything is rendered or drawn."""
    from docladder.cells import cell, sizes_file
    model = cell(args.cell)
    sizes = args.sizes or sizes_file(args.cell)
    model.read_sizes(sizes)
    return sizes, args.out or out.format(cell=args.cell)


def render(args):
    from docladder import render as views
    sizes, out = cell_paths(args, "cells/{cell}.spice")
    new_file(out, "netlist")
    write(out, views.netlist(args.cell, sizes), "netlist")


def bench(args):
    from docladder import render as views
    sizes, out = cell_paths(args, f"benches/{{cell}}_{args.variant}.sp" if args.variant else "benches/{cell}.sp")
    new_file(out, "bench")
    write(out, views.bench(args.cell, sizes, args.spec, args.limits, variant=args.variant), "bench")


def handcalc(args):
    from docladder import handcalc as hand
    hand.check_inputs(args.corner, args.sizes, args.netlist, args.vtune, args.tables)
    failed = False
    for corner in args.corner:
        lines, misses = hand.check(corner, args.sizes, args.netlist, vtune=args.vtune, tables=args.tables)
        print(f"corner {corner}")
        show(lines, misses, "  ")
        failed |= bool(misses)
    if failed:
        raise DesignError("hand calculation and ngspice disagree beyond tolerance")


def handcalc_tune(args):
    from docladder import tune_handcalc
    lines, misses = tune_handcalc.check(args.sizes, args.netlists, args.out, args.tables, args.spec, args.limits)
    show(lines, misses)
    if misses:
        raise DesignError("hand calculation of V_TUNE and ngspice disagree beyond tolerance")


def handcalc_droop(args):
    from docladder import droop_handcalc
    lines, misses = droop_handcalc.check(args.sizes, args.tables, args.out, args.vop, args.vlow)
    show(lines, misses)
    if misses:
        raise DesignError("hand calculation of the tail droop and ngspice disagree beyond tolerance")


def layout(args):
    from docladder.layout import generator
    sizes, out = cell_paths(args, "build/{cell}")
    new_folder(out, "layout")
    cell = generator(args.cell).build(sizes, out)
    print(f"wrote {cell['mag']} and {cell['gds']} ({cell['width_um']:.2f} x {cell['height_um']:.2f} um)")


def proto(args):
    from docladder import proto as synthesis
    from docladder import report

    family = choice(args.family, synthesis.FAMILIES, "family")
    order = synthesis.parse_order(args.order)
    ripple = synthesis.parse_ripple(args.ripple if args.ripple is not None or family == "butter" else "0.1", family)
    fc = synthesis.parse_frequency(args.fc)
    if args.study and (family != "cheby" or order % 2 == 0):
        raise DesignError("the sensitivity study is built for odd-order Chebyshev ladders only")
    prototype = synthesis.synthesise(family, order, ripple, fc)
    for line in report.prototype_lines(prototype):
        print(line)
    if args.study:
        for line in report.study_lines(prototype, samples=args.samples, seed=args.seed):
            print(line)


def capacitors_estimate(args):
    from docladder import capacitors as caps
    caps.ladder(args.spec, args.sizes)
    new_file(args.out, "capacitor report")
    cells = caps.estimate(args.run_folder, args.spec, args.sizes, args.gm_unit, args.cmfb, args.filter)
    rows = caps.sizing(cells, args.spec, args.sizes)
    command = "python3 -m docladder.cli capacitors estimate " + " ".join(
        f"--{key} {value}" for key, value in (("spec", args.spec), ("sizes", args.sizes), ("gm-unit", args.gm_unit),
                                              ("cmfb", args.cmfb), ("filter", args.filter)))
    inputs = dict(spec=args.spec, sizes=args.sizes, gm_unit=args.gm_unit, cmfb=args.cmfb, filter=args.filter)
    path = caps.write_report(args.out, caps.report(rows, command, inputs))
    for row in rows:
        print(f"C{row['node']}: Cpar {row['cpar_pf']:.4f} pF, target {row['target_pf']:.4f} pF, {row['whole']} whole "
              f"units and {', '.join(f'{value:g}' for value in row['fractions_um']) or 'no'} um fractional a half, "
              f"drawn {row['drawn_pf']:.4f} pF ({row['error_pct']:+.4f} %)")
    print(f"wrote {path}")


def capacitors_netlist(args):
    from docladder import capacitors as caps
    new_folder(args.out, "capacitor netlists")
    for path in caps.write_netlists(args.out, args.report, args.spec, args.sizes):
        print(f"wrote {path}")


def capacitors_check(args):
    from docladder import capacitors as caps
    lines, misses = caps.check(args.folder, args.report, args.run_folder, args.spec, args.sizes)
    show(lines, misses)
    if misses:
        raise DesignError(f"{len(misses)} capacitor figures disagree with the kit")
    print("capacitors agree with the kit")


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"docladder: {message}\n")


VALUED = ("--fc", "--order", "--ripple", "--vtune", "--widths", "--lengths", "--vsb", "--vgs-step", "--vop", "--vlow")


def joined(argv):
    """Join a valued option with its value, so that a value such as -8k is not read as an option."""
    words = []
    for word in argv:
        if words and words[-1] in VALUED:
            words[-1] = f"{words[-1]}={word}"
        else:
            words.append(word)
    return words


def numbers(text):
    try:
        values = tuple(float(word) for word in text.split(",") if word.strip())
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of numbers separated by commas") from None
    if not values:
        raise argparse.ArgumentTypeError("an empty list")
    if not all(math.isfinite(value) for value in values):
        raise argparse.ArgumentTypeError(f"{text!r} holds a number that is not finite")
    return values


def gmid_sweep(args):
    from docladder import gmid
    devices = gmid.parse_list(args.device, gmid.DEVICES, "device")
    corners = gmid.parse_list(args.corners, gmid.CORNERS, "corner")
    lengths = gmid.parse_lengths(",".join(f"{value:g}" for value in args.lengths)) if args.lengths else gmid.LENGTHS
    widths = args.widths or gmid.WIDTHS
    if min(widths) < 0.42 or max(widths) > 100:
        raise DesignError(f"widths {', '.join(f'{value:g}' for value in widths)} um must lie between 0.42 and 100 um")
    vsb = args.vsb or gmid.VSB
    if min(vsb) < 0 or max(vsb) > gmid.VSB_MAX:
        raise DesignError(f"vsb {', '.join(f'{value:g}' for value in vsb)} V must lie between 0 and {gmid.VSB_MAX:g} V")
    vgs_step = args.vgs_step or gmid.VGS_STEP
    if not 0.005 <= vgs_step <= 0.5:
        raise DesignError(f"vgs step {vgs_step} V must lie between 0.005 and 0.5 V")
    new_folder(args.out, "gm/id tables")
    for path in gmid.sweep(devices, corners, args.out, widths, lengths, vgs_step, vsb, args.jobs):
        print(f"wrote {path}")


def size(args):
    from docladder import size as sizer
    methods = {"optuna": "tpe", "tpe": "tpe", "random": "random", "pymoo": "pymoo"}
    choice(args.opt, methods, "optimiser")
    summary = sizer.run(args.spec, methods[args.opt], args.trials, args.seed, args.jobs, args.out, args.tables,
                        args.start)
    print(f"{summary['feasible']} of {summary['trials']} trials feasible in {summary['seconds']} s")
    if "trial" in summary:
        print(f"chosen trial {summary['trial']}: {summary['objective_uvrms']:.2f} uVrms at ff_cold")


def check_predictions(args):
    from docladder import predictions
    lines, misses = predictions.check(args.spec, args.sizes, args.netlist, args.tables)
    show(lines, misses)
    if misses:
        raise DesignError(f"{len(misses)} predictions lie outside their tolerance")
    print("predictions agree with ngspice")


def main(argv=None):
    parser = Parser(prog="docladder")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=Parser)

    netlist = commands.add_parser("netlist", help="render a cell's schematic netlist")
    netlist.add_argument("cell")
    netlist.add_argument("--sizes", default=None, help="default design/lpf5_8k/CELL_adopted.toml")
    netlist.add_argument("--out", default=None, help="default cells/CELL.spice")
    netlist.set_defaults(run=render)

    cell_bench = commands.add_parser("bench", help="render a cell's bench")
    cell_bench.add_argument("cell")
    cell_bench.add_argument("--sizes", default=None, help="default design/lpf5_8k/CELL_adopted.toml")
    cell_bench.add_argument("--spec", default="spec/lpf5_8k.toml", help="the filter's cutoff")
    cell_bench.add_argument("--limits", default="signoff/lpf5_8k.limits.toml", help="the tuning range's ends")
    cell_bench.add_argument("--variant", default=None, help="another bench of the cell, such as cmfb's offset")
    cell_bench.add_argument("--out", default=None, help="default benches/CELL.sp, or benches/CELL_VARIANT.sp")
    cell_bench.set_defaults(run=bench)

    hand = commands.add_parser("handcalc", help="gm, thermal noise and gm_cm_pct by hand against ngspice")
    hand.add_argument("--corner", nargs="+", default=["tt"])
    hand.add_argument("--sizes", default="design/lpf5_8k/gm_unit_adopted.toml")
    hand.add_argument("--netlist", default="cells/gm_unit.spice")
    hand.add_argument("--vtune", type=float, help="V_TUNE in volts (default: the nominal of the sizes file)")
    hand.add_argument("--tables", default="build/gmid", help="gm/id tables of nfet_g5v0d10v5 at each corner's process")
    hand.set_defaults(run=handcalc)

    hand_tune = commands.add_parser("handcalc-tune", help="tune_bias's V_TUNE at one ICTRL by hand against its bench, tt")
    hand_tune.add_argument("--sizes", default="design/lpf5_8k/tune_bias_adopted.toml")
    hand_tune.add_argument("--netlists", nargs=2, default=["cells/tune_bias.spice", "cells/gm_unit.spice"],
                           metavar=("TUNE_BIAS", "GM_UNIT"))
    hand_tune.add_argument("--tables", default="build/gmid", help="gm/id tables of nfet_g5v0d10v5 at tt")
    hand_tune.add_argument("--spec", default="spec/lpf5_8k.toml")
    hand_tune.add_argument("--limits", default="signoff/lpf5_8k.limits.toml")
    hand_tune.add_argument("--out", default="build/handcalc_tune_bias")
    hand_tune.set_defaults(run=handcalc_tune)

    hand_droop = commands.add_parser("handcalc-droop", help="gm_unit's tail droop by the gm/id table against ngspice, tt")
    hand_droop.add_argument("--sizes", default="design/lpf5_8k/gm_unit_adopted.toml")
    hand_droop.add_argument("--tables", default="build/gmid", help="gm/id table of nfet_g5v0d10v5 at tt")
    hand_droop.add_argument("--vop", type=float, default=None, help="drain at the operating point in V (default 0.54)")
    hand_droop.add_argument("--vlow", type=float, default=None, help="lowest drain in the tone in V (default 0.33)")
    hand_droop.add_argument("--out", default="build/handcalc_droop")
    hand_droop.set_defaults(run=handcalc_droop)

    cell_layout = commands.add_parser("layout", help="draw a cell's layout with Magic")
    cell_layout.add_argument("cell")
    cell_layout.add_argument("--sizes", default=None, help="default design/lpf5_8k/CELL_adopted.toml")
    cell_layout.add_argument("--out", default=None, help="default build/CELL")
    cell_layout.set_defaults(run=layout)

    prototype = commands.add_parser("proto", help="prototype element values, integrator frequencies and the sensitivity study")
    prototype.add_argument("--family", default="cheby", help="cheby or butter")
    prototype.add_argument("--order", default="5")
    prototype.add_argument("--ripple", default=None, help="passband ripple in dB (cheby, default 0.1; none for butter)")
    prototype.add_argument("--fc", default="8k", help="ripple bandwidth (cheby) or -3 dB frequency (butter), e.g. 8k")
    prototype.add_argument("--study", action="store_true", help="also run the sensitivity study")
    prototype.add_argument("--samples", type=count, default=1000, help="mismatch samples of the study")
    prototype.add_argument("--seed", type=count, default=1, help="seed of the mismatch samples")
    prototype.set_defaults(run=proto)

    tables = commands.add_parser("gmid", help="gm/id, gm/gds and noise tables")
    table_commands = tables.add_subparsers(dest="action", required=True, parser_class=Parser)
    table_sweep = table_commands.add_parser("sweep", help="sweep devices at corners, one ngspice process each")
    table_sweep.add_argument("--device", required=True, help="nfet_g5v0d10v5, pfet_g5v0d10v5 or both, comma separated")
    table_sweep.add_argument("--corners", default="tt,ss,ff,sf,fs")
    table_sweep.add_argument("--widths", type=numbers, default=None, help="um, comma separated (default 0.42,1,2,5,10)")
    table_sweep.add_argument("--lengths", type=numbers, default=None, help="um, comma separated (default 0.5 to 100)")
    table_sweep.add_argument("--vgs-step", type=float, default=None, help="V (default 0.05)")
    table_sweep.add_argument("--vsb", type=numbers, default=None, help="V, comma separated (default 0 to 1 by 0.2)")
    table_sweep.add_argument("--jobs", type=count, default=None, help="parallel ngspice processes (default: the cores)")
    table_sweep.add_argument("--out", default="build/gmid")
    table_sweep.set_defaults(run=gmid_sweep)

    sizer = commands.add_parser("size", help="size gm_unit for the least filter noise at ff_cold")
    sizer.add_argument("spec")
    sizer.add_argument("--opt", default="optuna", help="optuna (TPE), random or pymoo")
    sizer.add_argument("--trials", type=count, default=60)
    sizer.add_argument("--seed", type=count, default=7)
    sizer.add_argument("--jobs", type=count, default=None)
    sizer.add_argument("--out", default=None, help="default build/NAME")
    sizer.add_argument("--tables", default="build/gmid")
    sizer.add_argument("--start", action="append", default=[],
                       help="a sizes file whose design starts the study; the first one sets the fingers, degeneration "
                            "width, segments, V_TUNE range, IBIAS and cascode_head (default: those of "
                            "design/gm_unit/hand_start.toml)")
    sizer.set_defaults(run=size)

    predicted = commands.add_parser("check-predictions", help="predicted figures against ngspice at tt")
    predicted.add_argument("--spec", default="spec/lpf5_8k.toml")
    predicted.add_argument("--sizes", default="design/lpf5_8k/gm_unit_adopted.toml")
    predicted.add_argument("--netlist", default="cells/gm_unit.spice")
    predicted.add_argument("--tables", default="build/gmid")
    predicted.set_defaults(run=check_predictions)

    caps = commands.add_parser("capacitors", help="integrating capacitors cap_c1 to cap_c5")
    cap_commands = caps.add_subparsers(dest="action", required=True, parser_class=Parser)
    cap_estimate = cap_commands.add_parser("estimate", help="node parasitics by ngspice at tt, unit counts, report")
    cap_estimate.add_argument("--gm-unit", default="cells/gm_unit.spice")
    cap_estimate.add_argument("--cmfb", default="cells/cmfb.spice")
    cap_estimate.add_argument("--filter", default="design/lpf5_8k/lpf5_8k_adopted.toml",
                              help="the filter's sizes, whose grounded units load the nodes")
    cap_estimate.add_argument("--run", dest="run_folder", default="build/capacitors")
    cap_estimate.add_argument("--out", default="design/lpf5_8k/capacitors.json")
    cap_netlist = cap_commands.add_parser("netlist", help="cap_c1 to cap_c5 from the committed report")
    cap_netlist.add_argument("--out", default="cells", help="folder of the five netlists")
    cap_check = cap_commands.add_parser("check", help="the netlists in ngspice against the kit's capacitance")
    cap_check.add_argument("--folder", default="cells", help="folder of the five netlists")
    cap_check.add_argument("--run", dest="run_folder", default="build/capacitors/check")
    for action, run in ((cap_estimate, capacitors_estimate), (cap_netlist, capacitors_netlist),
                        (cap_check, capacitors_check)):
        action.add_argument("--spec", default="spec/lpf5_8k.toml")
        action.add_argument("--sizes", default="design/lpf5_8k/gm_unit_adopted.toml")
        if action is not cap_estimate:
            action.add_argument("--report", default="design/lpf5_8k/capacitors.json")
        action.set_defaults(run=run)

    args = parser.parse_args(joined(sys.argv[1:] if argv is None else argv))
    try:
        args.run(args)
    except DesignError as error:
        print(f"docladder: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
