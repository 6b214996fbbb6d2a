"""The three sensor chains: follower chains read against a rail, with a reset switch on every stage."""

from dataclasses import dataclass

from tumbleslew import kit
from tumbleslew.params import FollowerChain, Instance, _count, _length


@dataclass(frozen=True)
class SensorParams:
    """A follower chain whose first gate sits on its followers' drain rail, and its reset switches.

    A P chain (and the VT chain) reads against VSS and settles near stages x (abs(Vthp) + Vov)
    above it. Its reset is a PMOS from VDDIO to every stage's output, on while RSTB is low, so
    each stage starts above its final value and the follower, which is strong in that direction,
    pulls it down. An N chain is the mirror image: it reads against VDDIO, and an NMOS on each
    output, on while RST is high, starts it from VSS. The reset must pulse only while the bias
    runs, because a reset that is held shorts VDDIO through the first follower.
    """
    chain: FollowerChain
    reset_w: float = 2.0
    reset_l: float = 0.5
    reset_fingers: int = 1

    def __post_init__(self):
        if not isinstance(self.chain, FollowerChain):
            raise ValueError(f"chain: {self.chain!r} is not a FollowerChain")
        device = kit.device(self.chain.device)
        _length("reset_w", self.reset_w, device.w_min)
        _length("reset_l", self.reset_l, device.l_min)
        _count("reset_fingers", self.reset_fingers, 1)

    @property
    def reset(self):
        """The reset control's port: active low for a P chain, high for an N chain."""
        return "RSTB" if self.chain.polarity == "p" else "RST"

    @property
    def ports(self):
        return ("VDDIO", "VSS", "BIAS", self.reset, "OUT")

    def devices(self):
        """The chain's devices with IN on the drain rail, then a reset switch on every stage's output."""
        supply, drain = self.chain.rails
        found = []
        for device in self.chain.devices():
            nets = [drain if net == "IN" else net for net in (device.drain, device.gate, device.source, device.bulk)]
            found.append(Instance(device.name, device.device, *nets, device.w, device.l))
        for stage, output in enumerate(self.chain.outputs(), 1):
            found += [Instance(f"rs{stage}f{finger}", self.chain.device, output, self.reset, supply, supply,
                               self.reset_w, self.reset_l)
                      for finger in range(self.reset_fingers)]
        return found

    @property
    def gate_area(self):
        """Gate area of one follower, um2."""
        return self.chain.w * self.chain.l * self.chain.fingers


# P sensor: wide followers at L = 2 um, so each has a large gate for matching and keeps the
# corner spread of the 5 V PMOS threshold; 1 uA a stage from BIASP1.
SENSOR_P = SensorParams(
    chain=FollowerChain(polarity="p", stages=2, w=4.0, l=2.0, fingers=16, bulk="source",
                        source_w=4.0, source_l=8.0, source_fingers=1, reference_fingers=1),
    reset_w=2.0, reset_l=0.5, reset_fingers=1,
)

# VT sensor: bulks at VDDIO, so the body effect lifts TVout with VDDIO. The followers run in weak
# inversion at 600/2 to keep TVout 0.3 V below VDDIO at sf, -40 C, 2.97 V, and the long, wide
# current sources keep their saturation voltage under 0.15 V; 1 uA a stage from BIASP2.
SENSOR_VT = SensorParams(
    chain=FollowerChain(polarity="p", stages=2, w=10.0, l=2.0, fingers=60, bulk="rail",
                        source_w=8.0, source_l=8.0, source_fingers=1, reference_fingers=1),
    reset_w=2.0, reset_l=0.5, reset_fingers=2,
)

# N sensor: short, wide followers in their own p-wells, 16 fingers of 8/1, where the corner
# spread of the 5 V NMOS threshold is largest, at 16 times BIASN1's 4 uA.
SENSOR_N = SensorParams(
    chain=FollowerChain(polarity="n", stages=2, w=8.0, l=1.0, fingers=16, bulk="source",
                        source_w=4.0, source_l=4.0, source_fingers=16, reference_fingers=1),
    reset_w=2.0, reset_l=0.5, reset_fingers=2,
)
