"""The output stage: pull-up and pull-down legs on PAD, each side one finger array primitive."""

from dataclasses import dataclass

from tumbleslew.params import FingerArray, Instance

LEG_NAMES = ("a", "b", "c")


@dataclass(frozen=True)
class OutputStageParams:
    """Legs P1a to P1c of 5 V PMOS from VDDIO to PAD and N1a to N1c of 5 V NMOS from PAD to VSS.

    Each side is one interdigitated finger array, so its legs share one centroid. The arrays'
    weights list the switched legs a, b and c, then, when `base` is set, an always-on base leg
    whose gate the pre-driver drives from DOUT alone. A leg's gate is PGa, PGb, PGc (and PG0) on
    the pull-up side and NGa, NGb, NGc (and NG0) on the pull-down side.
    """
    pull_up: FingerArray = FingerArray(device="pfet_g5v0d10v5", w=4.0, l=0.5, weights=(1, 2, 4, 10), dummies=1)
    pull_down: FingerArray = FingerArray(device="nfet_g5v0d10v5", w=1.75, l=0.5, weights=(1, 2, 4, 10), dummies=1)
    base: bool = True

    def __post_init__(self):
        if not isinstance(self.base, bool):
            raise ValueError(f"base: {self.base!r} is not true or false")
        legs = len(LEG_NAMES) + self.base
        for name, polarity in (("pull_up", "p"), ("pull_down", "n")):
            array = getattr(self, name)
            if not isinstance(array, FingerArray):
                raise ValueError(f"{name}: {array!r} is not a FingerArray")
            if not array.device.startswith(f"{polarity}fet_g5v0d10v5"):
                raise ValueError(f"{name}: {array.device} is not the 5 V {'PMOS' if polarity == 'p' else 'NMOS'}")
            if array.legs != legs:
                raise ValueError(f"{name}: {array.legs} legs in the array, and the stage has {legs}"
                                 f" ({'a, b, c and the base' if self.base else 'a, b and c'})")

    @property
    def gates(self):
        names = [*LEG_NAMES, "0"] if self.base else list(LEG_NAMES)
        return tuple(f"PG{name}" for name in names), tuple(f"NG{name}" for name in names)

    @property
    def ports(self):
        up, down = self.gates
        return ("VDDIO", "VSS", "PAD", *up, *down)

    def devices(self):
        found = []
        up, down = self.gates
        for prefix, array, rail, gates in (("p", self.pull_up, "VDDIO", up), ("n", self.pull_down, "VSS", down)):
            nets = {"S": rail, "B": rail}
            nets.update({f"D{leg}": "PAD" for leg in range(1, array.legs + 1)})
            nets.update({f"G{leg}": gate for leg, gate in enumerate(gates, 1)})
            for device in array.devices():
                found.append(Instance(f"{prefix}{device.name}", device.device, nets[device.drain], nets[device.gate],
                                      nets[device.source], nets[device.bulk], device.w, device.l))
        return found

    def width(self, side, leg):
        """Total gate width of one leg ('a', 'b', 'c' or '0') of the pull-up or pull-down side, um."""
        array = self.pull_up if side == "up" else self.pull_down
        up, _ = self.gates
        return array.width([gate[2:] for gate in up].index(leg) + 1)


# The legs of the code study (doc/code_study.md): 80 to 136 um up and 35 to 59.5 um down, with the
# switched legs binary, so the code is the drive order.
OUT_STAGE = OutputStageParams()
