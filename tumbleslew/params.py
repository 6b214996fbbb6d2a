"""Parameter sets of the primitives, shared by the schematic and the layout."""

import math
import numbers
from dataclasses import dataclass

from tumbleslew import kit


def _number(name, value, least, unit="um"):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name}: {value!r} is not a number")
    if not math.isfinite(value):
        raise ValueError(f"{name}: {value} is not a finite number")
    if not value >= least:
        raise ValueError(f"{name}: {value} {unit} is below the least legal value, {least} {unit}")
    return float(value)


# Every length of the library lies on this grid, so that half of any width or length, where a row or
# ring is centred, still lies on the kit's 5 nm manufacturing grid.
GRID_NM = 10


def grid_nm(name, microns):
    """A length in um as integer nm; it must lie on the library's 10 nm grid."""
    value = round(microns * 1000)
    if abs(value - microns * 1000) > 1e-6 or value % GRID_NM:
        below = math.floor(microns * 1000 / GRID_NM) * GRID_NM
        raise ValueError(f"{name}: {microns} um is off the {GRID_NM} nm grid that the library draws on "
                         f"(the lengths beside it are {below / 1000:g} and {(below + GRID_NM) / 1000:g} um)")
    return value


def _length(name, value, least):
    """A length in um: a number, at least `least`, on the library's grid."""
    length = _number(name, value, least)
    grid_nm(name, length)
    return length


def _count(name, value, least):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name}: {value!r} is not a whole number")
    if value < least:
        raise ValueError(f"{name}: {value} is below the least legal value, {least}")
    return int(value)


@dataclass(frozen=True)
class Instance:
    """One device of a schematic: kit device, its four nets and its size in um."""
    name: str
    device: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float


@dataclass(frozen=True)
class Resistor:
    """One poly resistor of a schematic: kit device, its two ends, the net under it, and its size in um."""
    name: str
    device: str
    end0: str
    end1: str
    bulk: str
    w: float
    l: float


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
        _length("w", self.w, chosen.w_min)
        _length("l", self.l, chosen.l_min)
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
    def ports(self):
        return self.PORTS

    def devices(self):
        """One Instance a finger, dummies too, as the netlists write them."""
        return [Instance(name, self.device, finger.drain, finger.gate, finger.source, "BULK", self.w, self.l)
                for name, finger in self.instances()]

    @property
    def gate_area(self):
        """Gate area of one side, um2."""
        return self.w * self.l * self.fingers


# The pair that the driver's comparators use; doc/pair_sizing.md gives its Pelgrom estimate.
COMPARATOR_PAIR = PairParams(device="nfet_g5v0d10v5", w=5.0, l=2.0, fingers=8, rows=2, dummies=1)


RING_KINDS = ("single", "double")


@dataclass(frozen=True)
class RingParams:
    """A guard ring: a p+ tap ring on `net`, and for a double ring an n+ tap ring in n-well on `supply` outside it.

    `width` is the tap width, `pitch` the largest distance between contacts along the ring, and
    `space` the clearance from the enclosed box to the inner ring.
    """
    kind: str = "single"
    width: float = 0.53
    pitch: float = 1.0
    space: float = 1.0
    net: str = "VSS"
    supply: str = "VDDIO"

    def __post_init__(self):
        if self.kind not in RING_KINDS:
            raise ValueError(f"kind: {self.kind!r} is not one of {', '.join(RING_KINDS)}")
        _length("width", self.width, 0.53)
        _length("pitch", self.pitch, 0.8)
        if self.pitch > 2.0:
            raise ValueError(f"pitch: {self.pitch} um is over the 2 um that a ring's contacts may be apart")
        _length("space", self.space, 0.5)
        for name in ("net", "supply"):
            value = getattr(self, name)
            if not isinstance(value, str) or not value.isidentifier():
                raise ValueError(f"{name}: {value!r} is not a net name")
        if self.kind == "double" and self.net == self.supply:
            raise ValueError(f"supply: the outer ring's net {self.supply} must differ from the inner ring's")

    @property
    def nets(self):
        return (self.net,) if self.kind == "single" else (self.net, self.supply)


@dataclass(frozen=True)
class RingedDevice:
    """One device of `fingers` fingers inside a guard ring, with its own source and drain strips alternating.

    An NMOS sits on the substrate, so its bulk is the ring's net. A PMOS sits in its own n-well,
    tapped to its own port B.
    """
    device: str = "nfet_g5v0d10v5"
    w: float = 5.0
    l: float = 1.0
    fingers: int = 2
    ring: RingParams = RingParams()

    def __post_init__(self):
        chosen = kit.device(self.device)
        _length("w", self.w, chosen.w_min)
        _length("l", self.l, chosen.l_min)
        _count("fingers", self.fingers, 1)
        if not isinstance(self.ring, RingParams):
            raise ValueError(f"ring: {self.ring!r} is not a RingParams")

    @property
    def polarity(self):
        return kit.device(self.device).polarity

    @property
    def bulk(self):
        return self.ring.net if self.polarity == "n" else "B"

    @property
    def ports(self):
        own = ("D", "G", "S") if self.polarity == "n" else ("D", "G", "S", "B")
        return own + self.ring.nets

    def strips(self):
        return tuple("S" if index % 2 == 0 else "D" for index in range(self.fingers + 1))

    def devices(self):
        strips = self.strips()
        return [Instance(f"f{index}", self.device, strips[index + 1] if index % 2 == 0 else strips[index], "G",
                         strips[index] if index % 2 == 0 else strips[index + 1], self.bulk, self.w, self.l)
                for index in range(self.fingers)]


# The signed-off rings: an NMOS in a single ring, and a PMOS in its own n-well inside a double ring.
RING_NFET = RingedDevice(device="nfet_g5v0d10v5", w=5.0, l=1.0, fingers=2, ring=RingParams(kind="single"))
RING2_PFET = RingedDevice(device="pfet_g5v0d10v5", w=5.0, l=1.0, fingers=2, ring=RingParams(kind="double"))


@dataclass(frozen=True)
class MirrorParams:
    """A wide-swing cascoded PMOS current mirror with its own cascode bias device, every bulk on VDD.

    A unit is two fingers that share a drain between two source strips. The mirror row interleaves
    `input_units` units of M1 (drain n1) and `output_units` units of M2 (drain n2) in a palindrome,
    so both sides share one centroid, with every gate on IN. The cascode row holds as many units of
    M3 (n1 to IN) and M4 (n2 to OUT) with their gates on CAS, split by one dummy because their
    sources differ. The bias row holds one unit of MB, diode-connected on CAS. Each row ends in
    `dummies` fingers with their gates on VDD.
    """
    device: str = "pfet_g5v0d10v5"
    w: float = 2.0
    l: float = 14.0
    input_units: int = 2
    output_units: int = 2
    cascode_w: float = 4.0
    cascode_l: float = 6.0
    bias_w: float = 0.7
    bias_l: float = 12.0
    dummies: int = 1

    PORTS = ("VDD", "IN", "CAS", "OUT")

    def __post_init__(self):
        chosen = kit.device(self.device)
        if chosen.polarity != "p":
            raise ValueError(f"device: {self.device} is not a PMOS, and the mirror's bulks and sources sit on VDD")
        for name in ("w", "cascode_w", "bias_w"):
            _length(name, getattr(self, name), chosen.w_min)
        for name in ("l", "cascode_l", "bias_l"):
            _length(name, getattr(self, name), chosen.l_min)
        _count("input_units", self.input_units, 1)
        _count("output_units", self.output_units, 1)
        _count("dummies", self.dummies, 0)
        if self.input_units % 2 and self.output_units % 2:
            raise ValueError(f"output_units: {self.output_units} output and {self.input_units} input units are "
                             "both odd, so no order along the row gives them one centroid; double both")

    @property
    def ports(self):
        return self.PORTS

    @property
    def ratio(self):
        """Output current over input current."""
        return self.output_units / self.input_units

    def order(self):
        """The side (m1 or m2) of each mirror unit along the row, left to right, as a palindrome."""
        half = {"m1": self.input_units // 2, "m2": self.output_units // 2}
        slots = sorted(((index + 0.5) / count, side) for side, count in half.items() for index in range(count))
        left = [side for _, side in slots]
        middle = [side for side, count in (("m1", self.input_units), ("m2", self.output_units)) if count % 2]
        return left + middle + left[::-1]

    def rows(self):
        """Each row's finger size and its fingers and diffusion strips, left to right: mirror, cascode, bias."""
        dummy = ("dummy", "VDD")
        mirror = [dummy] * self.dummies
        for side in self.order():
            mirror += [(side, "IN")] * 2
        mirror += [dummy] * self.dummies
        cascode = [dummy] * self.dummies + [("m3", "CAS")] * (2 * self.input_units) + [dummy]
        cascode += [("m4", "CAS")] * (2 * self.output_units) + [dummy] * self.dummies
        bias = [dummy] * self.dummies + [("mb", "CAS")] * 2 + [dummy] * self.dummies
        return [
            (self.w, self.l, _strung(mirror)),
            (self.cascode_w, self.cascode_l, _strung(cascode)),
            (self.bias_w, self.bias_l, _strung(bias)),
        ]

    def instances(self):
        """Name, size and finger of every device, row by row and left to right (r0f0, r0f1, ...)."""
        return [(f"r{row}f{index}", w, l, finger)
                for row, (w, l, (fingers, _)) in enumerate(self.rows()) for index, finger in enumerate(fingers)]

    def devices(self):
        """One Instance a finger, dummies too, as the netlists write them."""
        return [Instance(name, self.device, finger.drain, finger.gate, finger.source, "VDD", w, l)
                for name, w, l, finger in self.instances()]

    def names(self, role):
        """The instance names of one role (m1, m2, m3, m4, mb or dummy)."""
        return [name for name, _, _, finger in self.instances() if finger.role == role]

    @property
    def gate_area(self):
        """Gate area of the input side, M1, in um2."""
        return 2 * self.input_units * self.w * self.l


# drain and source of each role
_NETS = {"m1": ("n1", "VDD"), "m2": ("n2", "VDD"), "m3": ("IN", "n1"), "m4": ("OUT", "n2"), "mb": ("CAS", "VDD")}


def _strung(fingers):
    """Fingers and strips of a row from (role, gate) pairs: units in pairs around a shared drain, dummies between."""
    strips = []
    placed = []
    for index, (role, gate) in enumerate(fingers):
        if role == "dummy":
            left = strips[-1] if strips else "VDD"
            after = fingers[index + 1][0] if index + 1 < len(fingers) else "dummy"
            right = "VDD" if after == "dummy" else _NETS[after][1]
            if not strips:
                strips.append(left)
            strips.append(right)
            placed.append(Finger("dummy", right, gate, left))
            continue
        drain, source = _NETS[role]
        if not strips:
            strips.append(source)
        first = strips[-1] == source
        strips.append(drain if first else source)
        placed.append(Finger(role, drain, gate, source))
    return placed, strips


# The sensor bias mirror, 1:1 at about 1 uA; doc/mirror_sizing.md gives its sizing and mismatch.
# Lengths keep clear of the model's bin edges (1, 2, 4 and 8 um) and of its bins from 1 to 4 um,
# where the kit's 5 V PMOS draws an impact ionisation current comparable to the drain current
# once 3 V stand across it, as the output cascode does at the bottom of the range.
MIRROR_BIAS = MirrorParams(device="pfet_g5v0d10v5", w=2.0, l=14.0, input_units=2, output_units=2,
                           cascode_w=4.0, cascode_l=6.0, bias_w=0.7, bias_l=12.0, dummies=1)


@dataclass(frozen=True)
class FingerArray:
    """Ratioed legs of one device size, interleaved in one row with a common source S.

    A unit is two fingers of w x l that share their leg's drain between two source strips, and a
    leg of weight k holds k units. The units run in a palindrome, so every leg's mean position is
    the row's centre, which leaves room for one leg of odd weight in the middle. `dummies` fingers
    close each end with their gates on B and both diffusions on S. Leg n has drain Dn and gate Gn.
    """
    device: str = "pfet_g5v0d10v5"
    w: float = 4.0
    l: float = 0.5
    weights: tuple = (2, 3, 4)
    dummies: int = 1

    def __post_init__(self):
        chosen = kit.device(self.device)
        _length("w", self.w, chosen.w_min)
        _length("l", self.l, chosen.l_min)
        _count("dummies", self.dummies, 0)
        if not isinstance(self.weights, tuple) or len(self.weights) < 2:
            raise ValueError(f"weights: {self.weights!r} is not a tuple of two or more legs' weights")
        for weight in self.weights:
            _count("weights", weight, 1)
        odd = [index + 1 for index, weight in enumerate(self.weights) if weight % 2]
        if len(odd) > 1:
            raise ValueError(f"weights: legs {', '.join(map(str, odd))} have odd weights, and only one leg can "
                             "take the middle of the row; double every weight")

    @property
    def legs(self):
        return len(self.weights)

    @property
    def ports(self):
        legs = range(1, self.legs + 1)
        return ("S", *(f"D{leg}" for leg in legs), *(f"G{leg}" for leg in legs), "B")

    @property
    def bulk(self):
        return "B"

    def order(self):
        """The leg (1, 2, ...) of each unit along the row, left to right, as a palindrome."""
        halves = {leg: weight // 2 for leg, weight in enumerate(self.weights, 1)}
        slots = sorted(((index + 0.5) / count, leg) for leg, count in halves.items() for index in range(count))
        left = [leg for _, leg in slots]
        middle = [leg for leg, weight in enumerate(self.weights, 1) if weight % 2]
        return left + middle + left[::-1]

    def fingers(self):
        """Every finger of the row, left to right."""
        dummy = Finger("dummy", "S", "B", "S")
        placed = [dummy] * self.dummies
        for leg in self.order():
            placed += [Finger(f"leg{leg}", f"D{leg}", f"G{leg}", "S")] * 2
        return placed + [dummy] * self.dummies

    def strips(self):
        """The net of each diffusion strip, one more than the fingers: S outside every unit, its drain inside."""
        strips = ["S"] * self.dummies
        for leg in self.order():
            strips += ["S", f"D{leg}"]
        return tuple(strips + ["S"] * (self.dummies + 1))

    def centroid(self, leg):
        """Mean finger position of a leg, counted from the row's first finger."""
        places = [index for index, finger in enumerate(self.fingers()) if finger.role == f"leg{leg}"]
        return sum(places) / len(places)

    def devices(self):
        """One Instance a finger, dummies too, as the netlists write them."""
        return [Instance(f"f{index}", self.device, finger.drain, finger.gate, finger.source, "B", self.w, self.l)
                for index, finger in enumerate(self.fingers())]

    def width(self, leg):
        """Total gate width of a leg, um."""
        return 2 * self.weights[leg - 1] * self.w


# The output stage's placeholder array until the code study chooses the legs.
LEGS_PFET = FingerArray(device="pfet_g5v0d10v5", w=4.0, l=0.5, weights=(2, 3, 4), dummies=1)


POLARITIES = {"p": "pfet_g5v0d10v5", "n": "nfet_g5v0d10v5"}
BULKS = ("source", "rail")


@dataclass(frozen=True)
class FollowerChain:
    """A chain of source followers, each biased by a current source that mirrors the current sunk at BIAS.

    A P chain's followers have their drains on VSS and their current sources on VDDIO, so it
    settles near stages x (abs(Vthp) + Vov) above IN. An N chain is the mirror image, below IN.
    With bulks to their sources, each P follower sits in its own n-well and each N follower in its
    own p-well over deep n-well. With bulks to the rail they sit in the current sources' well, or on
    the substrate. Each current source has `source_fingers` fingers against the reference's
    `reference_fingers`, so each stage runs at that ratio of the BIAS current.
    """
    polarity: str = "p"
    stages: int = 2
    w: float = 4.0
    l: float = 2.0
    fingers: int = 1
    bulk: str = "source"
    source_w: float = 2.0
    source_l: float = 14.0
    source_fingers: int = 1
    reference_fingers: int = 1

    PORTS = ("IN", "OUT", "BIAS", "VDDIO", "VSS")

    def __post_init__(self):
        if self.polarity not in POLARITIES:
            raise ValueError(f"polarity: {self.polarity!r} is not one of {', '.join(POLARITIES)}")
        chosen = kit.device(self.device)
        _count("stages", self.stages, 1)
        _count("fingers", self.fingers, 1)
        _count("source_fingers", self.source_fingers, 1)
        _count("reference_fingers", self.reference_fingers, 1)
        for name in ("w", "source_w"):
            _length(name, getattr(self, name), chosen.w_min)
        for name in ("l", "source_l"):
            _length(name, getattr(self, name), chosen.l_min)
        if self.bulk not in BULKS:
            raise ValueError(f"bulk: {self.bulk!r} is not one of {', '.join(BULKS)}")

    @property
    def device(self):
        return POLARITIES[self.polarity]

    @property
    def ports(self):
        return self.PORTS

    @property
    def rails(self):
        """The current sources' rail and the followers' drain rail."""
        return ("VDDIO", "VSS") if self.polarity == "p" else ("VSS", "VDDIO")

    @property
    def ratio(self):
        """Each stage's current over the BIAS current."""
        return self.source_fingers / self.reference_fingers

    def outputs(self):
        """The output net of each stage, the last being OUT."""
        return [f"s{stage}" for stage in range(1, self.stages)] + ["OUT"]

    def devices(self):
        """Followers (fs), current sources (cs) and the reference (ref), one Instance a finger."""
        supply, drain = self.rails
        found = []
        gate = "IN"
        for stage, output in enumerate(self.outputs(), 1):
            bulk = output if self.bulk == "source" else supply
            found += [Instance(f"fs{stage}f{finger}", self.device, drain, gate, output, bulk, self.w, self.l)
                      for finger in range(self.fingers)]
            found += [Instance(f"cs{stage}f{finger}", self.device, output, "BIAS", supply, supply,
                               self.source_w, self.source_l)
                      for finger in range(self.source_fingers)]
            gate = output
        found += [Instance(f"reff{finger}", self.device, "BIAS", "BIAS", supply, supply, self.source_w, self.source_l)
                  for finger in range(self.reference_fingers)]
        return found


# The P sensor chain's shape at 1 uA: two 4/2 followers in their own n-wells, 2/14 current sources.
# L = 2 um is a bin edge of the kit's model, where the two bins meet (tests/test_follower.py).
FOLLOWER_P = FollowerChain(polarity="p", stages=2, w=4.0, l=2.0, fingers=1, bulk="source",
                           source_w=2.0, source_l=14.0, source_fingers=1, reference_fingers=1)
