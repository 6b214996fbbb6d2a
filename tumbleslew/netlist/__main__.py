import argparse
import sys

from tumbleslew.cells import CELLS, chosen
from tumbleslew.netlist import BACKENDS, write_cell


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tumbleslew.netlist",
                                     description="Write the SPICE netlist of a signed-off primitive, or of a variant of it.")
    parser.add_argument("cell", choices=sorted(CELLS))
    parser.add_argument("out", help="netlist to write, such as build/netlist/pair_cmp.spice")
    parser.add_argument("--backend", choices=BACKENDS, default="auto")
    parser.add_argument("--name", help="cell name of a variant (default: CELL)")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="change a parameter, such as w=5, weights=2,4,4 or ring.kind=double")
    arguments = parser.parse_args(argv)

    try:
        params, name = chosen(arguments.cell, arguments.name, arguments.set)
    except ValueError as error:
        parser.error(str(error))
    used = write_cell(params, arguments.out, name, backend=arguments.backend)
    print(f"{name}: wrote {arguments.out} with {used}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
