"""The reference ladder: a poly resistor string from VDDIO to VSS with a PMOS power-down switch on top."""

import numbers
import re
from dataclasses import dataclass

from tumbleslew import kit
from tumbleslew.params import GRID_NM, Instance, Resistor, _count, _length, _number

# res_high_po in the kit's combined models: one head of HEAD / (weff + HEAD_WIDTH) ohm at r0, with no
# temperature coefficient, and a body of SHEET ohm/sq over (l + END) x weff with tc1 and tc2 about TNOM
SHEET = 325.0
HEAD = 345.8312
HEAD_WIDTH = 0.1558
END = 0.247
TC1 = 0.514e-3
TC2 = 0.122e-5
TNOM = 30.0

# length grid and design temperature
GRID = GRID_NM / 1000
DESIGN_TEMP = 27.0

RAILS = ("VDDIO", "VSS", "PD")

# the string's own nets; SPICE ignores case, so a tap of one of these names would short to it
INNER = re.compile(r"top|s\d+b\d+n\d+")


def _width(w):
    return w - 0.001 - 0.0672 * max(0.69 - w, 0.0)


def resistance(w, l, temp=DESIGN_TEMP):
    """Resistance of one res_high_po of w x l um at the typical corner, ohm."""
    width = _width(w)
    body = SHEET * (l + END) / width * (1 + TC1 * (temp - TNOM) + TC2 * (temp - TNOM) ** 2)
    return HEAD / (width + HEAD_WIDTH) + body


def length(w, ohms, temp=DESIGN_TEMP):
    """Drawn length of the res_high_po of width w um that has the given resistance at the typical corner, um."""
    width = _width(w)
    body = ohms - HEAD / (width + HEAD_WIDTH)
    return body * width / SHEET / (1 + TC1 * (temp - TNOM) + TC2 * (temp - TNOM) ** 2) - END


@dataclass(frozen=True)
class LadderParams:
    """A string of res_high_po from VDDIO to VSS whose taps sit at fixed fractions of VDDIO.

    `taps` holds (name, fraction of VDDIO) pairs from the top of the string down, and each tap is a
    port of its own name in upper case. Segment k runs from the node above tap k to tap k, the last
    one from the lowest tap to VSS, and `segments` gives each one's (series, parallel) count of
    identical units of width w. Unit lengths are worked out so that the string and the switch's
    on-resistance at tt, 27 C and 3.3 V add up to `total` ohm. The switch is `switch_fingers`
    fingers of a PMOS from VDDIO to the top of the string, off with PD at VDDIO.
    """
    device: str = "res_high_po"
    w: float = 1.41
    total: float = 200e3
    least_area: float = 220.0
    taps: tuple = (("vt_upper", 0.7670), ("vt_lower", 0.7257), ("p_upper", 0.5898), ("p_lower", 0.5677),
                   ("n_upper", 0.4868), ("n_lower", 0.4707), ("t_upper", 0.3198), ("t_lower", 0.2440))
    segments: tuple = ((5, 1), (2, 3), (6, 2), (1, 3), (4, 2), (1, 4), (6, 2), (4, 2), (5, 1))
    switch_device: str = "pfet_g5v0d10v5"
    switch_w: float = 10.0
    switch_l: float = 0.5
    switch_fingers: int = 10
    switch_resistance: float = 72.0

    def __post_init__(self):
        chosen = kit.resistor_width(self.device, self.w)
        _number("total", self.total, 0, "ohm")
        if not self.total > 0:
            raise ValueError(f"total: {self.total} ohm is not a resistance")
        _number("least_area", self.least_area, 0, "um2")
        self._check_taps()

        if not isinstance(self.segments, tuple) or len(self.segments) != len(self.taps) + 1:
            raise ValueError(f"segments: {self.segments!r} is not a tuple of {len(self.taps) + 1} "
                             "(series, parallel) pairs, one more than the taps")
        for pair in self.segments:
            if not isinstance(pair, tuple) or len(pair) != 2:
                raise ValueError(f"segments: {pair!r} is not a (series, parallel) pair")
            for count in pair:
                _count("segments", count, 1)

        if self.switch_device not in kit.DEVICES:
            raise ValueError(f"switch_device: {self.switch_device!r} is not a device of sky130A that the "
                             f"library draws (one of {', '.join(sorted(kit.DEVICES))})")
        switch = kit.device(self.switch_device)
        if switch.polarity != "p":
            raise ValueError(f"switch_device: {self.switch_device} is not a PMOS, and PD at VDDIO must turn "
                             "the switch off")
        _length("switch_w", self.switch_w, switch.w_min)
        _length("switch_l", self.switch_l, switch.l_min)
        _count("switch_fingers", self.switch_fingers, 1)
        _number("switch_resistance", self.switch_resistance, 0, "ohm")
        top = self.targets()[0] + self.switch_resistance
        if not self.switch_resistance < top / 2:
            raise ValueError(f"switch_resistance: {self.switch_resistance} ohm is not well below the "
                             f"top segment's {top:.0f} ohm")

        for index, (unit, area) in enumerate(zip(self.lengths(), self.areas())):
            if unit < chosen.l_min:
                raise ValueError(f"segments: the units of {self.segment_name(index)} come out {unit} um long, "
                                 f"under the least length of {chosen.l_min} um; use fewer in series")
            if area < self.least_area:
                raise ValueError(f"segments: {self.segment_name(index)} has {area:.1f} um2, under the least "
                                 f"area of {self.least_area} um2; use more in parallel")

    def _check_taps(self):
        if not isinstance(self.taps, tuple) or not self.taps:
            raise ValueError(f"taps: {self.taps!r} is not a tuple of (name, fraction) pairs")
        seen = set()
        for pair in self.taps:
            if not isinstance(pair, tuple) or len(pair) != 2:
                raise ValueError(f"taps: {pair!r} is not a (name, fraction) pair")
            name, fraction = pair
            if not isinstance(name, str) or not name.isidentifier() or name != name.lower():
                raise ValueError(f"taps: {name!r} is not a lower-case net name")
            if name.upper() in RAILS or INNER.fullmatch(name):
                raise ValueError(f"taps: {name} is the name of a rail or of a net inside the string")
            if name in seen:
                raise ValueError(f"taps: {name} is named twice")
            seen.add(name)
            if isinstance(fraction, bool) or not isinstance(fraction, numbers.Real) or not 0 < fraction < 1:
                raise ValueError(f"taps: {name} at {fraction!r} is not a fraction between 0 and 1")

        for (upper, high), (lower, low) in zip(self.taps, self.taps[1:]):
            if not high > low:
                raise ValueError(f"taps: {lower} at {low} is not below {upper} at {high}; list the taps from "
                                 "the top of the string down")
        fractions = dict(self.taps)
        for name, fraction in self.taps:
            if name.endswith("_upper") and fractions.get(name[:-6] + "_lower", 0) >= fraction:
                raise ValueError(f"taps: {name} at {fraction} is not above {name[:-6]}_lower")

    @property
    def ports(self):
        return (*RAILS, *(name.upper() for name, _ in self.taps))

    def nodes(self):
        """Every node of the string from the switch's drain down to VSS."""
        return ["top", *(name.upper() for name, _ in self.taps), "VSS"]

    def segment_name(self, index):
        nodes = self.nodes()
        return f"segment {index} ({nodes[index]} to {nodes[index + 1]})"

    def targets(self):
        """Resistance that each segment must have, top first, ohm."""
        fractions = [1.0, *(fraction for _, fraction in self.taps), 0.0]
        found = [(upper - lower) * self.total for upper, lower in zip(fractions, fractions[1:])]
        found[0] -= self.switch_resistance
        return found

    def lengths(self):
        """Drawn length of the units of each segment, top first, um.

        Lengths are taken from the bottom up, each segment making up the rounding error of the
        segments below it, so no tap is off by more than half a grid step of the segment below it.
        """
        fractions = [1.0, *(fraction for _, fraction in self.taps), 0.0]
        found = []
        below = 0.0
        for index in reversed(range(len(self.segments))):
            series, parallel = self.segments[index]
            wanted = fractions[index] * self.total - below
            if index == 0:
                wanted -= self.switch_resistance
            unit = round(round(length(self.w, wanted * parallel / series) / GRID) * GRID, 2)
            below += resistance(self.w, unit) * series / parallel
            found.append(unit)
        return tuple(reversed(found))

    def resistances(self, temp=DESIGN_TEMP):
        """Resistance of each segment as drawn, top first, ohm."""
        return [resistance(self.w, unit, temp) * series / parallel
                for unit, (series, parallel) in zip(self.lengths(), self.segments)]

    def areas(self):
        """Resistor area of each segment, top first, um2."""
        return [series * parallel * self.w * unit for unit, (series, parallel) in zip(self.lengths(), self.segments)]

    @property
    def area(self):
        """Resistor area of the whole string, um2."""
        return sum(self.areas())

    def devices(self):
        """The switch, one Instance a finger, then the string, one Resistor a unit."""
        found = [Instance(f"sw{finger}", self.switch_device, "top", "PD", "VDDIO", "VDDIO",
                          self.switch_w, self.switch_l)
                 for finger in range(self.switch_fingers)]
        nodes = self.nodes()
        for index, (unit, (series, parallel)) in enumerate(zip(self.lengths(), self.segments)):
            for branch in range(parallel):
                chain = [nodes[index], *(f"s{index}b{branch}n{step}" for step in range(1, series)), nodes[index + 1]]
                found += [Resistor(f"r{index}b{branch}u{step}", self.device, chain[step], chain[step + 1], "VSS",
                                   self.w, unit)
                          for step in range(series)]
        return found


# Every unit is 2.85 um wide, because a second width would move with the poly CD corners against
# the first. 50 kOhm lets a tap recover within a cycle after a comparator's select step, and the wider
# units keep each segment's area, so the mismatch, of the 200 kOhm string. The heads, which have no
# temperature coefficient, are a larger share at this width, so each segment's units are near 4 kOhm
# to give the heads about the same share everywhere. The kit leaves the body's voltage coefficient out
# of the model, so no simulation shows it. The switch's 8.9 ohm includes some 1.1 ohm of source and drain
# diffusion from the nrd and nrs that the netlist gives each finger.
REF_LADDER = LadderParams(
    device="res_high_po", w=2.85, total=50e3, least_area=220.0,
    taps=(("vt_upper", 0.7670), ("vt_lower", 0.7257), ("p_upper", 0.5898), ("p_lower", 0.5677),
          ("n_upper", 0.4868), ("n_lower", 0.4707), ("t_upper", 0.3198), ("t_lower", 0.2440)),
    segments=((3, 1), (2, 3), (3, 2), (1, 3), (2, 2), (1, 4), (4, 2), (2, 2), (3, 1)),
    switch_device="pfet_g5v0d10v5", switch_w=50.0, switch_l=0.5, switch_fingers=16, switch_resistance=8.9,
)
