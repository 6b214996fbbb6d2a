import argparse
import sys

from tumbleslew.cells import add_arguments, from_arguments
from tumbleslew.netlist import BACKENDS, write_cell


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tumbleslew.netlist",
                                     description="Write the SPICE netlist of a signed-off primitive, or of a variant of it.")
    add_arguments(parser)
    parser.add_argument("--backend", choices=BACKENDS, default="auto")
    arguments = parser.parse_args(argv)

    params, name = from_arguments(parser, arguments)
    used = write_cell(params, arguments.out, name, backend=arguments.backend)
    print(f"{name}: wrote {arguments.out} with {used}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
