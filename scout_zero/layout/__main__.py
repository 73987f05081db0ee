import argparse
import sys
from pathlib import Path

from ..sizes import SizesError
from . import bias, core_support, tia_core
from .tia_core import LayoutError, build

GENERATORS = {"tia_core": tia_core.SPEC, "bias": bias.SPEC, "core_support": core_support.SPEC}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m scout_zero.layout", description="Generate the GDS of a cell from the sizes file.")
    parser.add_argument("cells", nargs="+", metavar="CELL", help="cell to lay out: " + ", ".join(GENERATORS))
    parser.add_argument("--sizes", type=Path, default=Path("design/tia.sizes.toml"))
    parser.add_argument("--gds", type=Path, default=Path("build/gds"), help="folder for CELL.gds")
    parser.add_argument("--work", type=Path, default=Path("build/layout"), help="folder for the files passed between laygo2 and KLayout, one subfolder a cell")
    args = parser.parse_args(argv)
    try:
        for cell in args.cells:
            if cell not in GENERATORS:
                raise LayoutError(f"no generator for cell {cell}")
            path = args.gds / f"{cell}.gds"
            size = build(args.sizes, path, args.work / cell, GENERATORS[cell])
            print(f"{path}: {size}")
    except (SizesError, LayoutError, ValueError) as error:
        print(f"layout: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
