"""Command line: python -m fracdelay_sizer.layout CELL."""

import argparse
import sys
import time

from .generator import generate
from .kit import LayoutError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fracdelay_sizer.layout")
    parser.add_argument("cells", nargs="+", help="cells to lay out, each read from build/sizing/CELL.json")
    parser.add_argument("--sizing", help="sizing result to read instead, for one cell")
    parser.add_argument("--gds", help="GDS file to write instead of build/gds/CELL.gds, for one cell")
    arguments = parser.parse_args(argv)
    if (arguments.sizing or arguments.gds) and len(arguments.cells) > 1:
        parser.error("--sizing and --gds take one cell")

    for cell in arguments.cells:
        start = time.monotonic()
        try:
            path, bbox = generate(cell, arguments.sizing, arguments.gds)
        except LayoutError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(f"wrote {path}: {bbox.width():.2f} x {bbox.height():.2f} um = {bbox.width() * bbox.height():.0f} um2 "
              f"in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
