"""The scout-zero command line."""

import argparse
import sys

from . import netlist, sizes


class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"scout-zero: {message}", file=sys.stderr)
        raise SystemExit(2)


def build_parser():
    parser = Parser(prog="scout-zero")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=Parser)
    render = commands.add_parser("netlist", help="render SPICE netlists from the sizes file")
    render.add_argument("cells", nargs="*", default=["tia_core"])
    render.add_argument("--sizes", default="design/tia.sizes.toml")
    render.add_argument("--out", default="build/netlist")
    draw = commands.add_parser("layout", help="generate layouts from the sizes file")
    draw.add_argument("cells", nargs="*", default=["tia_core"])
    return parser


def main(argv=None):
    arguments = build_parser().parse_args(argv)
    try:
        if arguments.command == "netlist":
            for cell in arguments.cells:
                print(netlist.write(cell, arguments.sizes, arguments.out))
        elif arguments.command == "layout":
            from .layout.__main__ import main as layout_main

            return layout_main(arguments.cells)
    except sizes.SizesError as error:
        print(f"scout-zero: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
