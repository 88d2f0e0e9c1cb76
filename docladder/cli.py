import argparse
import sys
from pathlib import Path

from docladder.errors import DesignError


def count(text):
    if not text.isdigit() or int(text) < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number of at least 1")
    return int(text)


def write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"wrote {path}")


def render(args):
    from docladder import render as views
    write(args.out, views.gm_unit_netlist(args.sizes))


def bench(args):
    from docladder import render as views
    write(args.out, views.gm_unit_bench(args.sizes))


def handcalc(args):
    from docladder import handcalc as hand
    failed = False
    for corner in args.corner:
        lines, misses = hand.check(corner, args.sizes, args.netlist, vtune=args.vtune)
        print(f"corner {corner}")
        for line in lines:
            print(f"  {line}")
        for miss in misses:
            print(f"  miss: {miss}")
        failed |= bool(misses)
    if failed:
        raise DesignError("hand calculation and ngspice disagree beyond tolerance")


def layout(args):
    from docladder.layout import gm_unit
    cell = gm_unit.build(args.sizes, args.out)
    print(f"wrote {cell['mag']} and {cell['gds']} ({cell['width_um']:.2f} x {cell['height_um']:.2f} um)")


def proto(args):
    from docladder import proto as synthesis
    from docladder import report

    prototype = synthesis.synthesise(args.family, synthesis.parse_order(args.order),
                                     synthesis.parse_ripple(args.ripple), synthesis.parse_frequency(args.fc))
    for line in report.prototype_lines(prototype):
        print(line)
    if args.study:
        if prototype.family != "cheby" or prototype.order % 2 == 0:
            raise DesignError("the sensitivity study is built for odd-order Chebyshev ladders only")
        for line in report.study_lines(prototype, samples=args.samples, seed=args.seed):
            print(line)


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"docladder: {message}\n")


VALUED = ("--fc", "--order", "--ripple")


def joined(argv):
    """Join a valued option with its value, so that a value such as -8k is not read as an option."""
    words = []
    for word in argv:
        if words and words[-1] in VALUED:
            words[-1] = f"{words[-1]}={word}"
        else:
            words.append(word)
    return words


def main(argv=None):
    parser = Parser(prog="docladder")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=Parser)

    netlist = commands.add_parser("netlist", help="render the gm_unit schematic netlist")
    netlist.add_argument("--sizes", default="design/gm_unit/sizes.toml")
    netlist.add_argument("--out", default="cells/gm_unit.spice")
    netlist.set_defaults(run=render)

    cell_bench = commands.add_parser("bench", help="render the gm_unit cell bench")
    cell_bench.add_argument("--sizes", default="design/gm_unit/sizes.toml")
    cell_bench.add_argument("--out", default="benches/gm_unit.sp")
    cell_bench.set_defaults(run=bench)

    hand = commands.add_parser("handcalc", help="gm and thermal noise by hand against ngspice")
    hand.add_argument("--corner", nargs="+", default=["tt"])
    hand.add_argument("--sizes", default="design/gm_unit/sizes.toml")
    hand.add_argument("--netlist", default="cells/gm_unit.spice")
    hand.add_argument("--vtune", type=float, help="V_TUNE in volts (default: the nominal of the sizes file)")
    hand.set_defaults(run=handcalc)

    cell_layout = commands.add_parser("layout", help="draw the gm_unit layout with Magic")
    cell_layout.add_argument("--sizes", default="design/gm_unit/sizes.toml")
    cell_layout.add_argument("--out", default="build/gm_unit")
    cell_layout.set_defaults(run=layout)

    prototype = commands.add_parser("proto", help="prototype element values, integrator frequencies and the sensitivity study")
    prototype.add_argument("--family", default="cheby", help="cheby or butter")
    prototype.add_argument("--order", default="5")
    prototype.add_argument("--ripple", default="0.1", help="passband ripple in dB (cheby)")
    prototype.add_argument("--fc", default="8k", help="ripple bandwidth (cheby) or -3 dB frequency (butter), e.g. 8k")
    prototype.add_argument("--study", action="store_true", help="also run the sensitivity study")
    prototype.add_argument("--samples", type=count, default=1000, help="mismatch samples of the study")
    prototype.add_argument("--seed", type=count, default=1, help="seed of the mismatch samples")
    prototype.set_defaults(run=proto)

    args = parser.parse_args(joined(sys.argv[1:] if argv is None else argv))
    try:
        args.run(args)
    except DesignError as error:
        print(f"docladder: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
