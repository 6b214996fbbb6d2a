import argparse
import sys

from tumbleslew.cells import CELLS
from tumbleslew.netlist import BACKENDS, write_cell


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tumbleslew.netlist",
                                     description="Write the SPICE netlist of a signed-off primitive.")
    parser.add_argument("cell", choices=sorted(CELLS))
    parser.add_argument("out", help="netlist to write, such as build/netlist/pair_cmp.spice")
    parser.add_argument("--backend", choices=BACKENDS, default="auto")
    arguments = parser.parse_args(argv)

    used = write_cell(CELLS[arguments.cell].params, arguments.out, arguments.cell, backend=arguments.backend)
    print(f"{arguments.cell}: wrote {arguments.out} with {used}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
