import argparse
import sys

from tumbleslew.netlist import BACKENDS, write_pair
from tumbleslew.params import COMPARATOR_PAIR


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tumbleslew.netlist",
                                     description="Write the SPICE netlist of a signed-off primitive.")
    primitives = parser.add_subparsers(dest="primitive", required=True)
    pair = primitives.add_parser("pair", help="comparator pair (COMPARATOR_PAIR) as cell pair_cmp")
    pair.add_argument("out", help="netlist to write, such as build/netlist/pair_cmp.spice")
    pair.add_argument("--backend", choices=BACKENDS, default="auto")
    arguments = parser.parse_args(argv)

    used = write_pair(COMPARATOR_PAIR, arguments.out, cell="pair_cmp", backend=arguments.backend)
    print(f"pair_cmp: wrote {arguments.out} with {used}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
