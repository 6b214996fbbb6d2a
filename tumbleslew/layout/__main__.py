"""python -m tumbleslew.layout CELL OUT.gds: draw a signed-off primitive, or a variant of it."""

import argparse
import sys
from pathlib import Path

from tumbleslew.cells import CELLS, add_arguments, from_arguments, refuse


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tumbleslew.layout")
    add_arguments(parser)
    args = parser.parse_args(argv)
    params, name = from_arguments(parser, args)
    if CELLS[args.cell].build is None:
        refuse(parser, f"cell: {args.cell} has no layout yet, only a schematic")
    gds = Path(args.out)
    gds.parent.mkdir(parents=True, exist_ok=True)
    CELLS[args.cell].build(params, name, gds.parent / f"{name}.magic", gds)
    print(f"wrote {gds}")


if __name__ == "__main__":
    sys.exit(main())
