"""The level shifter from VDD to VDDIO, held at its idle output while ENABLE_H is low."""

from dataclasses import dataclass

from tumbleslew import kit
from tumbleslew.params import Instance, _count, _length

NMOS, PMOS = "nfet_g5v0d10v5", "pfet_g5v0d10v5"
IDLES = ("low", "high")


@dataclass(frozen=True)
class ShifterParams:
    """A cross-coupled pair of 5 V PMOS on VDDIO with 5 V NMOS pull-downs driven from VDD, and an inverter.

    IN and INB come from the VDD domain. IN high pulls A low through its pull-down, B rises, and
    the output inverter drives OUT to VDDIO. Each pull-down has an NMOS in series whose gate is
    ENABLE_H, on VDDIO levels. With ENABLE_H low both series devices are off, and a third NMOS,
    on the inverse of ENABLE_H, holds the pair at the `idle` output whatever IN, INB and VDD do.
    The pull-downs are `pull_fingers` fingers each, sized to sink at least twice the current of
    a cross-coupled PMOS at fs, -40 C and 3.63 V, where VDD gives them the least overdrive.
    """
    idle: str = "low"
    pull_w: float = 4.0
    pull_l: float = 0.5
    pull_fingers: int = 1
    enable_w: float = 4.0
    enable_l: float = 0.5
    enable_fingers: int = 1
    cross_w: float = 0.5
    cross_l: float = 1.0
    hold_w: float = 1.0
    hold_l: float = 0.5
    out_wn: float = 2.0
    out_wp: float = 4.0
    out_l: float = 0.5

    PORTS = ("VDDIO", "VSS", "IN", "INB", "ENABLE_H", "OUT")

    def __post_init__(self):
        if self.idle not in IDLES:
            raise ValueError(f"idle: {self.idle!r} is not one of {', '.join(IDLES)}")
        device = kit.device(NMOS)
        for name in ("pull", "enable", "cross", "hold"):
            _length(f"{name}_w", getattr(self, f"{name}_w"), device.w_min)
            _length(f"{name}_l", getattr(self, f"{name}_l"), device.l_min)
        for name in ("out_wn", "out_wp"):
            _length(name, getattr(self, name), device.w_min)
        _length("out_l", self.out_l, device.l_min)
        _count("pull_fingers", self.pull_fingers, 1)
        _count("enable_fingers", self.enable_fingers, 1)

    @property
    def ports(self):
        return self.PORTS

    def devices(self):
        found = [
            Instance("crossa", PMOS, "A", "B", "VDDIO", "VDDIO", self.cross_w, self.cross_l),
            Instance("crossb", PMOS, "B", "A", "VDDIO", "VDDIO", self.cross_w, self.cross_l),
        ]

        # pull-downs, each under its ENABLE_H series device
        for side, gate in (("A", "IN"), ("B", "INB")):
            foot = f"{side}F"
            found += [Instance(f"pd{side.lower()}f{index}", NMOS, side, gate, foot, "VSS", self.pull_w, self.pull_l)
                      for index in range(self.pull_fingers)]
            found += [Instance(f"en{side.lower()}f{index}", NMOS, foot, "ENABLE_H", "VSS", "VSS",
                               self.enable_w, self.enable_l) for index in range(self.enable_fingers)]

        # ENABLE_H low: B low gives A high and OUT low, A low gives OUT high
        found += [
            Instance("ebarp", PMOS, "ENB", "ENABLE_H", "VDDIO", "VDDIO", self.hold_w, self.hold_l),
            Instance("ebarn", NMOS, "ENB", "ENABLE_H", "VSS", "VSS", self.hold_w, self.hold_l),
            Instance("hold", NMOS, "B" if self.idle == "low" else "A", "ENB", "VSS", "VSS", self.hold_w, self.hold_l),
        ]

        found += [
            Instance("outp", PMOS, "OUT", "A", "VDDIO", "VDDIO", self.out_wp, self.out_l),
            Instance("outn", NMOS, "OUT", "A", "VSS", "VSS", self.out_wn, self.out_l),
        ]
        return found


LEVEL_SHIFT = ShifterParams()
