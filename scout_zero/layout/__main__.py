import argparse
import sys
from pathlib import Path

from ..sizes import SizesError
from .tia_core import CELL, LayoutError, build


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m scout_zero.layout", description="Generate the GDS of a cell from the sizes file.")
    parser.add_argument("cells", nargs="+", metavar="CELL", help=f"cell to lay out (only {CELL} so far)")
    parser.add_argument("--sizes", type=Path, default=Path("design/tia.sizes.toml"))
    parser.add_argument("--gds", type=Path, default=Path("build/gds"), help="folder for CELL.gds")
    parser.add_argument("--work", type=Path, default=Path("build/layout"), help="folder for the files passed between laygo2 and KLayout")
    args = parser.parse_args(argv)
    try:
        for cell in args.cells:
            if cell != CELL:
                raise LayoutError(f"no generator for cell {cell}")
            path = args.gds / f"{cell}.gds"
            size = build(args.sizes, path, args.work)
            print(f"{path}: {size}")
    except (SizesError, LayoutError, ValueError) as error:
        print(f"layout: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
