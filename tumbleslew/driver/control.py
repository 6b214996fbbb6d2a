"""The sensing's controls on VDDIO: the control up-shifter and the comparators' tap gate."""

from dataclasses import dataclass

from tumbleslew import kit
from tumbleslew.driver.predriver import HV_N, HV_P, LOGIC_N, inverter
from tumbleslew.driver.shifters import ShifterParams
from tumbleslew.params import Instance, _count, _length


@dataclass(frozen=True)
class ControlShifterParams:
    """The leg shifter with its own input inverter on VDD and a second output inverter, for OUTB.

    A 1.8 V inverter makes INB from IN. OUT is driven from node A, as in the leg shifter, and
    OUTB from node B by an inverter of the same size, so each side of the pair carries the same
    load. With ENABLE_H low the hold device keeps B low, so OUT is low and OUTB high whatever IN
    and VDD do.
    """
    # The cross-coupled PMOS are wider than the leg shifter's 0.5 um, because the fall into a
    # comparator's clock took 2.2 ns at ss, 125 C with them. The pull-downs keep 3.5 times their
    # current at fs, -40 C, 3.63 V.
    shifter: ShifterParams = ShifterParams(cross_w=0.8)
    input_wn: float = 0.42
    input_wp: float = 0.84
    input_l: float = 0.15

    PORTS = ("VDD", "VDDIO", "VSS", "IN", "ENABLE_H", "OUT", "OUTB")

    def __post_init__(self):
        if not isinstance(self.shifter, ShifterParams):
            raise ValueError(f"shifter: {self.shifter!r} is not a ShifterParams")
        if self.shifter.idle != "low":
            raise ValueError(f"shifter.idle: {self.shifter.idle!r} is not low, and ENABLE_H low must leave "
                             "OUT low and OUTB high")
        logic = kit.CORE_DEVICES[LOGIC_N]
        for name in ("input_wn", "input_wp"):
            _length(name, getattr(self, name), logic.w_min)
        _length("input_l", self.input_l, logic.l_min)

    @property
    def ports(self):
        return self.PORTS

    def devices(self):
        found = inverter("inb", "INB", "IN", "VDD", self.input_wn, self.input_wp, self.input_l)
        found += self.shifter.devices()
        found += inverter("outb", "OUTB", "B", "VDDIO", self.shifter.out_wn, self.shifter.out_wp,
                          self.shifter.out_l, (HV_N, HV_P))
        return found


@dataclass(frozen=True)
class TapGateParams:
    """Two 5 V transmission gates onto OUT: UPPER while SEL is high, LOWER while it is low."""
    nmos_w: float = 2.0
    nmos_l: float = 0.5
    pmos_w: float = 2.0
    pmos_l: float = 0.5
    fingers: int = 1

    PORTS = ("VDDIO", "VSS", "SEL", "SELB", "UPPER", "LOWER", "OUT")

    def __post_init__(self):
        device = kit.device(HV_N)
        for name in ("nmos_w", "pmos_w"):
            _length(name, getattr(self, name), device.w_min)
        for name in ("nmos_l", "pmos_l"):
            _length(name, getattr(self, name), device.l_min)
        _count("fingers", self.fingers, 1)

    @property
    def ports(self):
        return self.PORTS

    def devices(self):
        found = []
        for side, tap, on, off in (("up", "UPPER", "SEL", "SELB"), ("low", "LOWER", "SELB", "SEL")):
            for finger in range(self.fingers):
                found += [
                    Instance(f"{side}nf{finger}", HV_N, "OUT", on, tap, "VSS", self.nmos_w, self.nmos_l),
                    Instance(f"{side}pf{finger}", HV_P, "OUT", off, tap, "VDDIO", self.pmos_w, self.pmos_l),
                ]
        return found


CTRL_SHIFT = ControlShifterParams()
TAP_GATE = TapGateParams()
