import argparse
import sys
from pathlib import Path

from docladder.errors import DesignError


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="docladder")
    commands = parser.add_subparsers(dest="command", required=True)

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

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except DesignError as error:
        print(f"docladder: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
