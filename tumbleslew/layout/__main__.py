"""python -m tumbleslew.layout CELL OUT.gds: draw a signed-off primitive, or a variant of it."""

import argparse
import sys
from pathlib import Path

from tumbleslew.cells import CELLS, chosen


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tumbleslew.layout")
    parser.add_argument("cell", choices=sorted(CELLS))
    parser.add_argument("gds", type=Path)
    parser.add_argument("--name", help="cell name of a variant (default: CELL)")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="change a parameter, such as w=5, weights=2,4,4 or ring.kind=double")
    args = parser.parse_args(argv)
    try:
        params, name = chosen(args.cell, args.name, args.set)
    except ValueError as error:
        parser.error(str(error))
    args.gds.parent.mkdir(parents=True, exist_ok=True)
    CELLS[args.cell].build(params, name, args.gds.parent / f"{name}.magic", args.gds)
    print(f"wrote {args.gds}")


if __name__ == "__main__":
    sys.exit(main())
