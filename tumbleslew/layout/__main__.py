"""python -m tumbleslew.layout CELL OUT.gds: draw a signed-off primitive."""

import argparse
import sys
from pathlib import Path

from tumbleslew.layout import pair
from tumbleslew.params import COMPARATOR_PAIR

CELLS = {"pair_cmp": (pair.build, COMPARATOR_PAIR)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tumbleslew.layout")
    parser.add_argument("cell", choices=sorted(CELLS))
    parser.add_argument("gds", type=Path)
    args = parser.parse_args(argv)
    build, params = CELLS[args.cell]
    args.gds.parent.mkdir(parents=True, exist_ok=True)
    build(params, args.cell, args.gds.parent / f"{args.cell}.magic", args.gds)
    print(f"wrote {args.gds}")


if __name__ == "__main__":
    sys.exit(main())
