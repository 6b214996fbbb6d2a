"""The bias generator: a self-biased PTAT current reference with start-up, power-down and bias outputs."""

import math
from dataclasses import dataclass

from tumbleslew import kit
from tumbleslew.params import Instance, MirrorParams, Resistor, _count, _length

# net of the mirror primitive -> net of the bias cell
_MIRROR_NETS = {"VDD": "VDDIO", "IN": "PG", "CAS": "PC", "OUT": "NG", "n1": "mir_n1", "n2": "mir_n2"}

# The loop's own mirror: the mirror primitive at 8 uA. It is shorter than the sensor mirror so that
# its gate and cascode nodes settle within 1 us of an enable, and wide for matching, because the
# PMOS copies set most of the PTAT voltage's mismatch. The cascodes carry up to 2.5 V, so they are
# kept out of the kit's 1 to 4 um bins, whose impact ionisation current made the PTAT copy rise by
# 42 mV across the VDDIO range at -40 C with 2 um cascodes (4 mV at 0.8 um).
LOOP_MIRROR = MirrorParams(device="pfet_g5v0d10v5", w=4.0, l=7.5, input_units=4, output_units=4,
                           cascode_w=2.0, cascode_l=0.8, bias_w=1.0, bias_l=6.0, dummies=1)


@dataclass(frozen=True)
class BiasParams:
    """A beta-multiplier PTAT reference on 5 V devices, its start-up and its outputs.

    M1 (`core_fingers` fingers, diode on NG, source and bulk on VSS) and M2 (`ratio` times as many
    fingers, source and bulk on NR over R1) run in weak inversion, so the loop current is
    n (kT/q) ln(ratio) / R1, and M2 sits in its own p-well so that its bulk can follow its source.
    The loop's PMOS side is the cascoded mirror primitive, with M2 on its input (PG) and M1 on its
    output. Cascoded copies of the input side, each so many of the mirror's own finger and
    cascode, feed the PTAT resistor R2 (`ptat_fingers`), the NMOS-side outputs BIASN<k>
    (`sources[k]`), the NMOS sink mirror behind the PMOS-side outputs BIASP<k> (`sink_feed` into
    `sink_reference` fingers, each output `sinks[k]` fingers) and the start-up detector
    (`detector_fingers`). R1 is `r1_parallel` strings of `r1_units` res_high_po units, and R2 one
    string of `r2_units` of the same unit.

    The start-up holds its detector node Y low from a power-down or a supply ramp. While Y is low a
    PMOS injects current into NG. Y rises, and the injector turns off, once the detector copy
    carries more than eight times an NMOS copy of M1 at the same share, which also carries the
    injected current, so only a running loop can lift it. While X is high a second start-up
    device also sinks current from PG, the mirror's gate, whose capacitance is large and which M2
    alone, held back by R1, took some 300 ns to pull down. Once the loop runs the detector's
    pull-down is off and the cell draws no current of its own beyond leakage. PD at VDDIO holds
    PG and PC at VDDIO and NG and the sink mirror's gate at VSS.
    """
    device: str = "nfet_g5v0d10v5"
    core_w: float = 20.0
    core_l: float = 1.5
    core_fingers: int = 4
    ratio: int = 8
    mirror: MirrorParams = LOOP_MIRROR
    resistor: str = "res_high_po"
    res_w: float = 0.69
    res_l: float = 60.0
    r1_units: int = 1
    r1_parallel: int = 2
    r2_units: int = 4
    ptat_fingers: int = 8
    detector_fingers: int = 2
    sink_feed: int = 2
    sources: tuple = (4,)
    sinks: tuple = (1, 1)
    sink_w: float = 4.0
    sink_l: float = 16.0
    sink_reference: int = 2
    injector_w: float = 2.0
    injector_l: float = 1.5
    pull_w: float = 1.0
    pull_l: float = 8.0
    clamp_w: float = 0.42
    clamp_l: float = 4.0
    hold_w: float = 10.0
    hold_l: float = 5.0
    hold_fingers: int = 2
    switch_w: float = 1.0
    switch_l: float = 0.5
    foot_w: float = 4.0
    foot_l: float = 0.5
    foot_fingers: int = 1

    def __post_init__(self):
        chosen = kit.device(self.device)
        if chosen.polarity != "n":
            raise ValueError(f"device: {self.device} is not an NMOS, and the core pair of the loop is")
        if not isinstance(self.mirror, MirrorParams):
            raise ValueError(f"mirror: {self.mirror!r} is not a MirrorParams")
        resistor = kit.resistor_width(self.resistor, self.res_w, "res_w")
        _length("res_l", self.res_l, resistor.l_min)
        for name in ("core_w", "sink_w", "injector_w", "pull_w", "clamp_w", "hold_w", "switch_w", "foot_w"):
            _length(name, getattr(self, name), chosen.w_min)
        for name in ("core_l", "sink_l", "injector_l", "pull_l", "clamp_l", "hold_l", "switch_l", "foot_l"):
            _length(name, getattr(self, name), chosen.l_min)
        _count("core_fingers", self.core_fingers, 1)
        _count("ratio", self.ratio, 2)
        for name in ("r1_units", "r1_parallel", "r2_units", "ptat_fingers", "detector_fingers", "sink_feed",
                     "sink_reference", "hold_fingers", "foot_fingers"):
            _count(name, getattr(self, name), 1)
        if not self.r2_over_r1.is_integer():
            raise ValueError(f"r2_units: R2/R1 is {self.r2_over_r1:g}, and the feet under R1 and R2 can keep "
                             "that ratio only when it is a whole number")
        for name in ("sources", "sinks"):
            counts = getattr(self, name)
            if not isinstance(counts, tuple) or not counts:
                raise ValueError(f"{name}: {counts!r} is not a tuple of one or more finger counts")
            for count in counts:
                _count(name, count, 1)

    @property
    def ports(self):
        return (("VDDIO", "VSS", "PD", "PTAT")
                + tuple(f"BIASP{index}" for index in range(1, len(self.sinks) + 1))
                + tuple(f"BIASN{index}" for index in range(1, len(self.sources) + 1)))

    @property
    def input_fingers(self):
        """Fingers of the loop mirror's input side, which carry the loop current."""
        return 2 * self.mirror.input_units

    def ptat_copy(self):
        """PTAT current over the loop current."""
        return self.ptat_fingers / self.input_fingers

    def source_ratios(self):
        return tuple(count / self.input_fingers for count in self.sources)

    def sink_ratios(self):
        return tuple(count * self.sink_feed / (self.sink_reference * self.input_fingers) for count in self.sinks)

    @property
    def r2_over_r1(self):
        return self.r2_units * self.r1_parallel / self.r1_units

    def ptat_estimate(self, slope, thermal):
        """n (kT/q) ln(ratio) R2/R1 times the copy ratio, in V, for a slope factor n and kT/q in V."""
        return slope * thermal * math.log(self.ratio) * self.r2_over_r1 * self.ptat_copy()

    def devices(self):
        """One Instance a finger and one Resistor a unit, with every net of the cell."""
        pmos = self.mirror.device
        nmos = self.device
        found = []

        # loop mirror, from the primitive
        for device in self.mirror.devices():
            nets = [_MIRROR_NETS.get(net, net) for net in (device.drain, device.gate, device.source, device.bulk)]
            found.append(Instance(f"mir_{device.name}", pmos, *nets, device.w, device.l))

        # core pair and R1
        for index in range(self.core_fingers):
            found.append(Instance(f"m1f{index}", nmos, "NG", "NG", "VSS", "VSS", self.core_w, self.core_l))
        for index in range(self.ratio * self.core_fingers):
            found.append(Instance(f"m2f{index}", nmos, "PG", "NG", "NR", "NR", self.core_w, self.core_l))
        for branch in range(self.r1_parallel):
            found += self._string(f"r1b{branch}", self.r1_units, "NR", "R1F")

        # cascode bias sink, a copy of M1
        for index in range(self.core_fingers):
            found.append(Instance(f"mcf{index}", nmos, "PC", "NG", "VSS", "VSS", self.core_w, self.core_l))

        # copies of the input side
        found += self._copy("pt", self.ptat_fingers, "PTAT")
        for output, count in enumerate(self.sources, start=1):
            found += self._copy(f"bn{output}", count, f"BIASN{output}")
        found += self._copy("sk", self.sink_feed, "ND")
        found += self._copy("dt", self.detector_fingers, "Y")
        found += self._string("r2", self.r2_units, "PTAT", "R2F")

        # sink mirror behind the PMOS-side outputs
        for index in range(self.sink_reference):
            found.append(Instance(f"ndf{index}", nmos, "ND", "ND", "VSS", "VSS", self.sink_w, self.sink_l))
        for output, count in enumerate(self.sinks, start=1):
            for index in range(count):
                found.append(Instance(f"bp{output}f{index}", nmos, f"BIASP{output}", "ND", "VSS", "VSS",
                                      self.sink_w, self.sink_l))

        # power-down
        w, l = self.switch_w, self.switch_l
        found += [
            Instance("pdp", pmos, "PDB", "PD", "VDDIO", "VDDIO", w, l),
            Instance("pdn", nmos, "PDB", "PD", "VSS", "VSS", w, l),
            Instance("swpg", pmos, "PG", "PDB", "VDDIO", "VDDIO", w, l),
            Instance("swpc", pmos, "PC", "PDB", "VDDIO", "VDDIO", w, l),
            Instance("swng", nmos, "NG", "PD", "VSS", "VSS", w, l),
            Instance("swnd", nmos, "ND", "PD", "VSS", "VSS", w, l),
        ]

        # feet under R1 and R2, in the ratio of the strings so that R2/R1 keeps; off, they stop
        # M2's subthreshold current from VDDIO on PG through R1
        for index in range(int(self.r2_over_r1) * self.foot_fingers):
            found.append(Instance(f"ft1f{index}", nmos, "R1F", "PDB", "VSS", "VSS", self.foot_w, self.foot_l))
        for index in range(self.foot_fingers):
            found.append(Instance(f"ft2f{index}", nmos, "R2F", "PDB", "VSS", "VSS", self.foot_w, self.foot_l))

        # With the feet off, M2's leakage lifts NR toward VDDIO, and on an enable NR's fall pulled
        # NG 0.45 V below VSS through M2's gate, which held the start back by some 100 ns. A long
        # diode holds NR near a threshold instead; at the running NR of 0.1 to 0.2 V it is off.
        found.append(Instance("stclamp", nmos, "NR", "NR", "VSS", "VSS", self.clamp_w, self.clamp_l))

        # start-up: detector Y, its latch X, the hold capacitor and the injector into NG
        detector_w = self.core_w * self.core_fingers / 8 * self.detector_fingers / self.input_fingers
        found += [
            Instance("stcopy", nmos, "ST1", "NG", "VSS", "VSS", detector_w, self.core_l),
            Instance("stlatch", nmos, "Y", "X", "ST1", "VSS", w, 2 * l),
            Instance("streset", nmos, "Y", "PD", "VSS", "VSS", w, l),
            Instance("stinvp", pmos, "X", "Y", "VDDIO", "VDDIO", w, l),
            Instance("stinvn", nmos, "X", "Y", "VSS", "VSS", w, l),
            Instance("stenable", pmos, "ST2", "PD", "VDDIO", "VDDIO", self.injector_w, 2 * l),
            Instance("stinject", pmos, "NG", "Y", "ST2", "VDDIO", self.injector_w, self.injector_l),
            Instance("stpull", nmos, "PG", "X", "ST3", "VSS", self.pull_w, self.pull_l),
            Instance("stpullen", nmos, "ST3", "PDB", "VSS", "VSS", w, l),
        ]
        for index in range(self.hold_fingers):
            found.append(Instance(f"sthold{index}", nmos, "VSS", "Y", "VSS", "VSS", self.hold_w, self.hold_l))
        return found

    def _copy(self, name, fingers, out):
        """A cascoded copy of the loop mirror's input side: fingers of M2's size and of M4's."""
        mirror = self.mirror
        inner = f"{name}_s"
        found = []
        for index in range(fingers):
            found.append(Instance(f"{name}f{index}", mirror.device, inner, "PG", "VDDIO", "VDDIO", mirror.w, mirror.l))
            found.append(Instance(f"{name}c{index}", mirror.device, out, "PC", inner, "VDDIO",
                                  mirror.cascode_w, mirror.cascode_l))
        return found

    def _string(self, name, units, top, bottom):
        found = []
        for index in range(units):
            upper = top if index == 0 else f"{name}_{index}"
            lower = bottom if index == units - 1 else f"{name}_{index + 1}"
            found.append(Resistor(f"{name}u{index}", self.resistor, upper, lower, "VSS", self.res_w, self.res_l))
        return found


# Outputs: BIASP1 and BIASP2 to the P and VT chains, BIASN1 to the N chain, 1 uA each into the
# tails of the NMOS-input comparators (BIASN2 for P, BIASN3 for VT) and of the PMOS-input ones
# (BIASP3 for N, BIASP4 for the PTAT voltage). Every copy on PG slows the loop after an enable:
# with two fingers for each comparator the PTAT voltage still moved 2.75 mV after the compare
# instant at ss, 125 C and 2.97 V, so each comparator takes one finger's current.
BIAS_GEN = BiasParams(sources=(4, 1, 1), sinks=(1, 1, 1, 1))
