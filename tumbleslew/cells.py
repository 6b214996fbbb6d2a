"""The cells of the library and of the driver: each one's parameter set and layout builder, and variants of them."""

import dataclasses
import re
from dataclasses import dataclass
from typing import Any, Callable

from tumbleslew.driver.bias import BIAS_GEN
from tumbleslew.driver.control import CTRL_SHIFT, TAP_GATE
from tumbleslew.driver.comparators import CMP_N, CMP_P
from tumbleslew.driver.ladder import REF_LADDER
from tumbleslew.driver.output import OUT_STAGE
from tumbleslew.driver.predriver import PRE_DRIVER
from tumbleslew.driver.sensors import SENSOR_N, SENSOR_P, SENSOR_VT
from tumbleslew.driver.shifters import LEVEL_SHIFT
from tumbleslew.layout import follower, legs, mirror, pair, ring
from tumbleslew.params import COMPARATOR_PAIR, FOLLOWER_P, LEGS_PFET, MIRROR_BIAS, RING2_PFET, RING_NFET


@dataclass(frozen=True)
class Cell:
    params: Any
    build: Callable


CELLS = {
    "pair_cmp": Cell(COMPARATOR_PAIR, pair.build),
    "ring_nfet": Cell(RING_NFET, ring.build_device),
    "ring2_pfet": Cell(RING2_PFET, ring.build_device),
    "mirror_bias": Cell(MIRROR_BIAS, mirror.build),
    "legs_pfet": Cell(LEGS_PFET, legs.build),
    "follower_p": Cell(FOLLOWER_P, follower.build),
    # driver blocks on schematics; their layouts come after the code study
    "bias_gen": Cell(BIAS_GEN, None),
    "ref_ladder": Cell(REF_LADDER, None),
    "sensor_p": Cell(SENSOR_P, None),
    "sensor_vt": Cell(SENSOR_VT, None),
    "sensor_n": Cell(SENSOR_N, None),
    "level_shift": Cell(LEVEL_SHIFT, None),
    "out_stage": Cell(OUT_STAGE, None),
    "pre_driver": Cell(PRE_DRIVER, None),
    "ctrl_shift": Cell(CTRL_SHIFT, None),
    "tap_gate": Cell(TAP_GATE, None),
    "cmp_n": Cell(CMP_N, None),
    "cmp_p": Cell(CMP_P, None),
}

CELL_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


def value(text):
    """A value given on the command line: a whole number, a number, a tuple of them (2,3,4) or a word."""
    if "," in text:
        return tuple(value(item) for item in text.split(",") if item)
    for kind in (int, float):
        try:
            return kind(text)
        except ValueError:
            pass
    return text


def settings(texts):
    """NAME=VALUE strings as a dict of values."""
    changes = {}
    for text in texts:
        name, equals, given = text.partition("=")
        if not equals or not name.strip():
            raise ValueError(f"set: {text!r} is not NAME=VALUE")
        changes[name.strip()] = value(given.strip())
    return changes


def variant(params, changes):
    """A parameter set with some fields changed; a name ring.NAME reaches the ring's own field."""
    changes = dict(changes)
    nested = {}
    for name in [name for name in changes if "." in name]:
        outer, inner = name.split(".", 1)
        nested.setdefault(outer, {})[inner] = changes.pop(name)
    for outer, fields in nested.items():
        if not dataclasses.is_dataclass(getattr(params, outer, None)):
            raise ValueError(f"{outer}: {type(params).__name__} has no parameter set of that name")
        try:
            changes[outer] = variant(getattr(params, outer), fields)
        except ValueError as error:
            raise ValueError(f"{outer}.{error}") from None

    known = {field.name for field in dataclasses.fields(params)}
    for name in changes:
        if name not in known:
            raise ValueError(f"{name}: {type(params).__name__} has no such parameter "
                             f"(it has {', '.join(sorted(known))})")
    return dataclasses.replace(params, **changes)


def chosen(cell, name=None, texts=()):
    """The parameter set and cell name of a signed-off cell, or of a variant of it under a new name."""
    name = name or cell
    if not CELL_NAME.fullmatch(name):
        raise ValueError(f"name: {name!r} is not a cell name")
    return variant(CELLS[cell].params, settings(texts)), name


def add_arguments(parser):
    """The command line's cell and its variant options."""
    parser.add_argument("cell", choices=sorted(CELLS))
    parser.add_argument("out")
    parser.add_argument("--name", help="cell name of a variant (default: CELL)")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="change a parameter, such as w=5, weights=2,4,4 or ring.kind=double")


def refuse(parser, reason):
    """Stop the command with exit 2 and one line on stderr, which starts with the refused parameter's name."""
    parser.exit(2, f"{reason}\n")


def from_arguments(parser, arguments):
    """The parameter set and cell name that the command line asks for; a bad one stops the command."""
    try:
        return chosen(arguments.cell, arguments.name, arguments.set)
    except ValueError as error:
        refuse(parser, error)
