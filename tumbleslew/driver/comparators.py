"""The clocked comparators: a preamplifier on the pair primitive, a StrongARM latch and a shift down to VDD."""

from dataclasses import dataclass

from tumbleslew import kit
from tumbleslew.driver.predriver import HV_N as NMOS, HV_P as PMOS, inverter
from tumbleslew.params import Instance, PairParams, Resistor, _count, _length

POLARITIES = ("n", "p")


@dataclass(frozen=True)
class ComparatorParams:
    """A continuous-time preamplifier ahead of a clocked StrongARM latch, all on VDDIO, and an inverter on VDD.

    The preamplifier is the pair primitive with a resistor load on each drain (`load_units` res_high_po
    units in series), a gate capacitor on each drain, and a current-mirror tail, `tail_fingers`
    fingers of tail_w against a diode of `reference_fingers` fingers of reference_w, which takes
    its current at BIAS from the bias generator. With the bias powered down BIAS carries no current
    and the tail is off. An NMOS comparator (polarity n) has an NMOS pair with its
    loads to VDDIO and a latch that evaluates into its NMOS tail. A PMOS comparator is its mirror
    image, with the pair's bulk on its tail, loads to VSS, and a 5 V inverter on VDDIO (its PMOS
    clock_w, its NMOS inverter_wn) that makes the latch's active-low clock. In both, CLK high evaluates and CLK low resets the latch.

    OUT is a 5 V inverter on VDD, driven from one latch output directly in an NMOS comparator and
    through an inverter on VDDIO in a PMOS one, with a twin on the other side so that both outputs
    see the same load. While CLK is high, OUT is high when INP is above INN; while CLK is low it is
    low.
    """
    polarity: str = "n"
    pair: PairParams = PairParams()
    resistor: str = "res_high_po"
    load_w: float = 0.69
    load_l: float = 57.0
    load_units: int = 2
    filter_w: float = 10.0
    filter_l: float = 3.0
    filter_fingers: int = 1
    tail_w: float = 40.0
    tail_l: float = 4.0
    tail_fingers: int = 2
    reference_w: float = 4.0
    reference_fingers: int = 1
    input_w: float = 4.0
    input_l: float = 1.0
    cross_w: float = 2.0
    cross_l: float = 1.0
    reset_w: float = 0.42
    reset_l: float = 8.0
    clock_w: float = 2.0
    clock_l: float = 0.5
    inverter_wn: float = 1.0
    down_wn: float = 0.42
    down_wp: float = 0.84
    down_l: float = 0.5
    buffer_wp: float = 0.42
    buffer_lp: float = 4.0
    buffer_wn: float = 0.42
    buffer_ln: float = 1.0

    PORTS = ("VDD", "VDDIO", "VSS", "INP", "INN", "CLK", "BIAS", "OUT")

    def __post_init__(self):
        if self.polarity not in POLARITIES:
            raise ValueError(f"polarity: {self.polarity!r} is not one of {', '.join(POLARITIES)}")
        if not isinstance(self.pair, PairParams):
            raise ValueError(f"pair: {self.pair!r} is not a PairParams")
        if kit.device(self.pair.device).polarity != self.polarity:
            raise ValueError(f"pair: a {self.pair.device} pair does not belong in a comparator of polarity "
                             f"{self.polarity}")
        resistor = kit.resistor_width(self.resistor, self.load_w, "load_w")
        _length("load_l", self.load_l, resistor.l_min)
        device = kit.device(NMOS)
        for name in ("filter", "tail", "input", "cross", "reset", "clock"):
            _length(f"{name}_w", getattr(self, f"{name}_w"), device.w_min)
            _length(f"{name}_l", getattr(self, f"{name}_l"), device.l_min)
        for name in ("reference_w", "inverter_wn", "down_wn", "down_wp", "buffer_wp", "buffer_wn"):
            _length(name, getattr(self, name), device.w_min)
        for name in ("down_l", "buffer_lp", "buffer_ln"):
            _length(name, getattr(self, name), device.l_min)
        for name in ("load_units", "filter_fingers", "tail_fingers", "reference_fingers"):
            _count(name, getattr(self, name), 1)

    @property
    def ports(self):
        return self.PORTS

    @property
    def rails(self):
        """The preamplifier's load rail and its tail's rail."""
        return ("VDDIO", "VSS") if self.polarity == "n" else ("VSS", "VDDIO")

    @property
    def tail_ratio(self):
        """Tail current over the BIAS current."""
        return self.tail_w * self.tail_fingers / (self.reference_w * self.reference_fingers)

    def devices(self):
        """Pair, loads, tail mirror, latch and the inverters on VDD, one Instance a finger and one Resistor a unit."""
        load_rail, tail_rail = self.rails
        same, other = (NMOS, PMOS) if self.polarity == "n" else (PMOS, NMOS)
        found = []

        # preamplifier
        bulk = "VSS" if self.polarity == "n" else "TAIL"
        for device in self.pair.devices():
            drain, gate, source = (bulk if net == "BULK" else net for net in (device.drain, device.gate, device.source))
            found.append(Instance(f"in_{device.name}", device.device, drain, gate, source, bulk, device.w, device.l))
        for side in ("DP", "DN"):
            for unit in range(self.load_units):
                upper = side if unit == 0 else f"{side}_{unit}"
                lower = load_rail if unit == self.load_units - 1 else f"{side}_{unit + 1}"
                found.append(Resistor(f"ld{side[1].lower()}u{unit}", self.resistor, upper, lower, "VSS",
                                      self.load_w, self.load_l))

        # When the clock rises, the latch's tail node falls by about 2 V and pulls the preamplifier's
        # outputs down by 0.5 V through the latch's input gates. Through the pair's drain overlap
        # that kicked the tap side, whose impedance is far lower in capacitance than the sensor
        # side's, by 40 mV against 10 mV at tt, and moved the VT comparator's offset by 4 mV. A
        # gate capacitor on each output, its channel held on by the rail, takes most of that kick.
        found += [Instance(f"flt{side[1].lower()}{index}", same, tail_rail, side, tail_rail, tail_rail,
                           self.filter_w, self.filter_l)
                  for side in ("DP", "DN") for index in range(self.filter_fingers)]

        # tail mirror
        found += [Instance(f"ref{index}", same, "BIAS", "BIAS", tail_rail, tail_rail, self.reference_w, self.tail_l)
                  for index in range(self.reference_fingers)]
        found += [Instance(f"tail{index}", same, "TAIL", "BIAS", tail_rail, tail_rail, self.tail_w, self.tail_l)
                  for index in range(self.tail_fingers)]

        # StrongARM latch, resetting its outputs and inner nodes to the load rail
        clock = "CLK" if self.polarity == "n" else "CLKB"
        if self.polarity == "p":
            found += inverter("clk", "CLKB", "CLK", "VDDIO", self.inverter_wn, self.clock_w, self.clock_l, (NMOS, PMOS))
        found.append(Instance("lclk", same, "LT", clock, tail_rail, tail_rail, self.clock_w, self.clock_l))
        for side, gate, mine, theirs in (("a", "DP", "OA", "OB"), ("b", "DN", "OB", "OA")):
            inner = f"X{side.upper()}"
            found += [
                Instance(f"lin{side}", same, inner, gate, "LT", tail_rail, self.input_w, self.input_l),
                Instance(f"lcs{side}", same, mine, theirs, inner, tail_rail, self.cross_w, self.cross_l),
                Instance(f"lco{side}", other, mine, theirs, load_rail, load_rail, self.cross_w, self.cross_l),
                Instance(f"lro{side}", other, mine, clock, load_rail, load_rail, self.reset_w, self.reset_l),
                Instance(f"lri{side}", other, inner, clock, load_rail, load_rail, self.reset_w, self.reset_l),
            ]

        # Down to VDD, through an inverter on each latch output so that both see the same load. A
        # fast rise at the input of an inverter on VDD couples its output above VDD, to 2.1 V at tt
        # with a strong driver, so every rise there is slow: the NMOS latch's outputs, which
        # drive their inverters directly because they resolve before they fall to the
        # inverters' threshold, rise through long reset devices, and the PMOS latch's outputs,
        # which rise together through that threshold before they resolve, first drive inverters
        # on VDDIO with long PMOS devices.
        if self.polarity == "n":
            drivers = (("a", "OA", "OUTA"), ("b", "OB", "OUT"))
        else:
            for side, gate, out in (("a", "OA", "QA"), ("b", "OB", "QB")):
                found += [Instance(f"bf{side}p", PMOS, out, gate, "VDDIO", "VDDIO", self.buffer_wp, self.buffer_lp),
                          Instance(f"bf{side}n", NMOS, out, gate, "VSS", "VSS", self.buffer_wn, self.buffer_ln)]
            drivers = (("a", "QA", "OUT"), ("b", "QB", "OUTB"))
        for side, gate, out in drivers:
            found += inverter(f"dn{side}", out, gate, "VDD", self.down_wn, self.down_wp, self.down_l, (NMOS, PMOS))
        return found


# The pairs' areas are set by the select step as much as by the offset. A step of the taps moves
# the pair's tail, which reaches the sensor through the pair's gate, and at twice these areas the
# P, VT and temperature readings were still 4.7, 7.2 and 18 mV off at the next compare.
CMP_N = ComparatorParams(polarity="n", pair=PairParams(device=NMOS, w=5.0, l=2.0, fingers=4, rows=2, dummies=1))
CMP_P = ComparatorParams(polarity="p", pair=PairParams(device=PMOS, w=12.0, l=2.0, fingers=4, rows=2, dummies=1),
                         load_units=4, filter_l=1.5, tail_w=40.0, tail_l=2.0, buffer_lp=16.0)
