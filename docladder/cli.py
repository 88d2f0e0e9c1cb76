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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="docladder")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="render the gm_unit schematic netlist")
    netlist.add_argument("--sizes", default="design/gm_unit/sizes.toml")
    netlist.add_argument("--out", default="cells/gm_unit.spice")
    netlist.set_defaults(run=render)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except DesignError as error:
        print(f"docladder: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
