"""Parameter sets of the primitives, shared by the schematic and the layout."""

import numbers
from dataclasses import dataclass

from tumbleslew import kit


def _number(name, value, least, unit="um"):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name}: {value!r} is not a number")
    if not value >= least:
        raise ValueError(f"{name}: {value} {unit} is below the least legal value, {least} {unit}")
    return float(value)


def _count(name, value, least):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name}: {value!r} is not a whole number")
    if value < least:
        raise ValueError(f"{name}: {value} is below the least legal value, {least}")
    return int(value)


@dataclass(frozen=True)
class Finger:
    """One gate finger of a row: its role (a, b or dummy) and its three nets."""
    role: str
    drain: str
    gate: str
    source: str


@dataclass(frozen=True)
class PairParams:
    """A common-centroid differential pair.

    Each side has `fingers` gate fingers of w x l, split evenly over `rows`. Two fingers of one side
    share a drain between two tail diffusions (a unit), and units run A B B A along a row, with
    every other row swapped so that both sides have one centroid. `dummies` fingers close each row
    end, gates on BULK and diffusions on TAIL.
    """
    device: str = "nfet_g5v0d10v5"
    w: float = 5.0
    l: float = 2.0
    fingers: int = 8
    rows: int = 2
    dummies: int = 1

    PORTS = ("INP", "INN", "DP", "DN", "TAIL", "BULK")

    def __post_init__(self):
        chosen = kit.device(self.device)
        _number("w", self.w, chosen.w_min)
        _number("l", self.l, chosen.l_min)
        _count("fingers", self.fingers, 2)
        _count("rows", self.rows, 1)
        _count("dummies", self.dummies, 0)
        if self.fingers % (2 * self.rows):
            raise ValueError(f"fingers: {self.fingers} fingers a side on {self.rows} row(s) is not an even "
                             "count a row; fingers pair up around a shared drain, so each row needs an even count")
        if self.units_per_row % 2 and self.rows % 2:
            raise ValueError(f"rows: {self.units_per_row} unit(s) a side on each of {self.rows} row(s) can't share "
                             "one centroid; use an even number of rows or twice the fingers")

    @property
    def units_per_row(self):
        return self.fingers // self.rows // 2

    def sides(self, row):
        """The side (a or b) of each unit along a row, left to right."""
        base = ["a", "b", "b", "a"]
        order = [base[index % 4] for index in range(2 * self.units_per_row)]
        if row % 2:
            order = ["b" if side == "a" else "a" for side in order]
        return order

    def row(self, row):
        """The fingers of a row, left to right."""
        nets = {"a": ("DP", "INP"), "b": ("DN", "INN")}
        dummy = Finger("dummy", "TAIL", "BULK", "TAIL")
        fingers = [dummy] * self.dummies
        for side in self.sides(row):
            drain, gate = nets[side]
            fingers += [Finger(side, drain, gate, "TAIL")] * 2
        return fingers + [dummy] * self.dummies

    def diffusions(self, row):
        """The net of each diffusion strip along a row, one more than the fingers."""
        strips = ["TAIL"]
        for index, finger in enumerate(self.row(row)):
            strips.append(finger.drain if index % 2 == (self.dummies % 2) else "TAIL")
        return strips

    def instances(self):
        """Name and finger of every device, row by row and left to right (r0f0, r0f1, ...)."""
        return [(f"r{row}f{index}", finger) for row in range(self.rows) for index, finger in enumerate(self.row(row))]

    @property
    def gate_area(self):
        """Gate area of one side, um2."""
        return self.w * self.l * self.fingers


# The pair that the driver's comparators use; doc/pair_sizing.md gives its Pelgrom estimate.
COMPARATOR_PAIR = PairParams(device="nfet_g5v0d10v5", w=5.0, l=2.0, fingers=8, rows=2, dummies=1)
