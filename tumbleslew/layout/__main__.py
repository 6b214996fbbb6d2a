"""python -m tumbleslew.layout CELL OUT.gds: draw a signed-off primitive."""

import argparse
import sys
from pathlib import Path

from tumbleslew.cells import CELLS


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tumbleslew.layout")
    parser.add_argument("cell", choices=sorted(CELLS))
    parser.add_argument("gds", type=Path)
    args = parser.parse_args(argv)
    args.gds.parent.mkdir(parents=True, exist_ok=True)
    CELLS[args.cell].build(CELLS[args.cell].params, args.cell, args.gds.parent / f"{args.cell}.magic", args.gds)
    print(f"wrote {args.gds}")


if __name__ == "__main__":
    sys.exit(main())
