"""Reader and check of the driver's code table, the leg codes of every sense class."""

import argparse
import itertools
import re
import sys
from pathlib import Path

from tumbleslew.sim import ngspice

ROOT = Path(__file__).resolve().parents[2]
DEFAULT = ROOT / "doc" / "code_table.csv"

HEADER = ("p_class", "n_class", "vt_class", "t_class", "pcode", "ncode", "points")
CLASSES = (-1, 0, 1)
CODES = range(8)
COMBINATIONS = tuple(itertools.product(CLASSES, repeat=4))
INTEGER = re.compile(r"-?\d+")

# (p_class, n_class) of each class that must be told apart, at vt_class 0 and t_class 0
SLOW = (1, -1)
TYPICAL = (0, 0)
FAST = (-1, 1)


class TableError(ValueError):
    pass


def parse_row(fields, where):
    if len(fields) != len(HEADER):
        raise TableError(f"{where}: {len(fields)} columns, {len(HEADER)} expected")
    values = []
    for name, field in zip(HEADER, fields):
        if not INTEGER.fullmatch(field.strip()):
            raise TableError(f"{where}: {name} '{field.strip()}' is not a whole number")
        values.append(int(field))
    *classes, pcode, ncode, points = values
    for name, value in zip(HEADER, classes):
        if value not in CLASSES:
            raise TableError(f"{where}: {name} {value} is outside -1 to 1")
    for name, value in (("pcode", pcode), ("ncode", ncode)):
        if value not in CODES:
            raise TableError(f"{where}: {name} {value} is outside 0 to 7")
    if points < 0:
        raise TableError(f"{where}: points {points} is negative")
    return tuple(classes), (pcode, ncode)


def read(path):
    """{(p_class, n_class, vt_class, t_class): (pcode, ncode)} from a code table."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TableError(f"{path}: {error.strerror or 'cannot be read'}") from None
    except UnicodeDecodeError:
        raise TableError(f"{path}: not text") from None

    table = {}
    first_line = {}
    header = None
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.startswith("#"):
            continue
        where = f"{path}:{number}"
        fields = line.split(",")

        if header is None:
            header = tuple(field.strip() for field in fields)
            if header != HEADER:
                raise TableError(f"{where}: header '{line.strip()}', expected '{','.join(HEADER)}'")
            continue

        classes, codes = parse_row(fields, where)
        if classes in table:
            raise TableError(f"{where}: classes {classes} are already given on line {first_line[classes]}")
        table[classes] = codes
        first_line[classes] = number

    if header is None:
        raise TableError(f"{path}: no header")
    if not table:
        raise TableError(f"{path}: no data row")
    missing = [classes for classes in COMBINATIONS if classes not in table]
    if missing:
        raise TableError(f"{path}: {len(missing)} of the {len(COMBINATIONS)} class combinations are missing,"
                         f" first {missing[0]}")
    return table


LEGS = ("a", "b", "c")
NUMBER = re.compile(r"^'?([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)'?$")


def leg_widths(path, cell="out_stage"):
    """{gate net: total width in um} of the devices of `cell` in a SPICE netlist that drive PAD."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"{path}: {error.strerror or 'cannot be read'}") from None
    inside, widths = False, {}
    for line in ngspice.cards(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or head[0] not in "xm":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if len(nodes) < 5 or "PAD" not in (nodes[0], nodes[2]):
            continue
        try:
            width = _number(params["w"])
            count = _number(params.get("m", "1")) * _number(params.get("mult", "1"))
        except (KeyError, ValueError):
            raise TableError(f"{path}: can't read the width of {words[0]}") from None
        width = width * 1e6 if width < 1e-3 else width
        widths[nodes[1]] = widths.get(nodes[1], 0.0) + width * count
    if not widths:
        raise TableError(f"{path}: no device of {cell} drives PAD")
    return widths


def _number(text):
    match = NUMBER.match(text.strip())
    if match is None:
        raise ValueError(text)
    return float(match.group(1))


def drive(widths, side, code):
    """Enabled width of a code on one side ('P' or 'N'), from the legs' widths by gate net."""
    try:
        legs = [widths[f"{side}G{leg}"] for leg in LEGS]
    except KeyError as error:
        raise TableError(f"the netlist has no leg on {error.args[0]}") from None
    return widths.get(f"{side}G0", 0.0) + sum(width for bit, width in enumerate(legs) if code >> bit & 1)


def class_codes(table):
    """(pcode, ncode) of the slow, typical and fast classes at vt_class 0 and t_class 0."""
    return [table[(p, n, 0, 0)] for p, n in (SLOW, TYPICAL, FAST)]


def distinct(table, widths=None):
    """True when slow, typical and fast get three different codes in drive order on both sides.

    The drive order is the enabled width from the legs' widths where they are given, and otherwise the
    code, which is the drive order of super-increasing legs."""
    slow, typical, fast = class_codes(table)
    for index, side in enumerate("PN"):
        order = [codes[index] if widths is None else drive(widths, side, codes[index])
                 for codes in (slow, typical, fast)]
        if not order[0] > order[1] > order[2]:
            return False
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("path", nargs="?", type=Path, default=DEFAULT)
    parser.add_argument("--netlist", type=Path, help="SPICE netlist holding out_stage, whose leg widths give the "
                                                      "drive order")
    args = parser.parse_args(argv)

    try:
        table = read(args.path)
        widths = None if args.netlist is None else leg_widths(args.netlist)
        ordered = distinct(table, widths)
    except TableError as error:
        print(error, file=sys.stderr)
        return 1

    slow, typical, fast = class_codes(table)
    print(f"codes (pcode/ncode) at vt_class 0, t_class 0: slow {slow[0]}/{slow[1]},"
          f" typical {typical[0]}/{typical[1]}, fast {fast[0]}/{fast[1]}")
    if widths is not None:
        print("enabled width (um, pull-up/pull-down): " + ", ".join(
            f"{name} {drive(widths, 'P', codes[0]):g}/{drive(widths, 'N', codes[1]):g}"
            for name, codes in zip(("slow", "typical", "fast"), (slow, typical, fast))))
    print(f"distinct_ok = {int(ordered)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
