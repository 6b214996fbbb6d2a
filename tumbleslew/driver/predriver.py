"""The pre-driver: leg enables from DOUT and the codes with break-before-make, shifted up to the leg gates."""

import dataclasses
from dataclasses import dataclass

from tumbleslew import kit
from tumbleslew.driver.shifters import ShifterParams
from tumbleslew.params import Instance, _length

LOGIC_N, LOGIC_P = "nfet_01v8", "pfet_01v8"
HV_N, HV_P = "nfet_g5v0d10v5", "pfet_g5v0d10v5"
LEGS = ("a", "b", "c")


def inverter(name, out, gate, supply, wn, wp, l, devices=(LOGIC_N, LOGIC_P)):
    nmos, pmos = devices
    return [Instance(f"{name}p", pmos, out, gate, supply, supply, wp, l),
            Instance(f"{name}n", nmos, out, gate, "VSS", "VSS", wn, l)]


def nand(name, out, gates, supply, wn, wp, l, devices=(LOGIC_N, LOGIC_P), inner=None):
    """PMOS in parallel, NMOS in series from OUT down to VSS; `inner` (w, l) adds a gate capacitor on each
    node inside the stack."""
    nmos, pmos = devices
    found = [Instance(f"{name}p{index}", pmos, out, gate, supply, supply, wp, l) for index, gate in enumerate(gates)]
    upper = out
    for index, gate in enumerate(gates):
        lower = "VSS" if index == len(gates) - 1 else f"{name}_s{index}"
        found.append(Instance(f"{name}n{index}", nmos, upper, gate, lower, "VSS", wn, l))
        if inner and lower != "VSS":
            found.append(Instance(f"{name}c{index}", nmos, "VSS", lower, "VSS", "VSS", *inner))
        upper = lower
    return found


def nor(name, out, gates, supply, wn, wp, l, devices=(LOGIC_N, LOGIC_P)):
    """PMOS in series from the supply down to OUT, NMOS in parallel."""
    nmos, pmos = devices
    found = [Instance(f"{name}n{index}", nmos, out, gate, "VSS", "VSS", wn, l) for index, gate in enumerate(gates)]
    upper = supply
    for index, gate in enumerate(gates):
        lower = out if index == len(gates) - 1 else f"{name}_s{index}"
        found.append(Instance(f"{name}p{index}", pmos, lower, gate, upper, supply, wp, l))
        upper = lower
    return found


@dataclass(frozen=True)
class PreDriverParams:
    """Each leg's gate from DOUT and its code bit, with break-before-make over all legs together.

    UP lets the pull-up legs on, and only once every pull-down gate is low; DN lets the pull-down
    legs on, and only once every pull-up gate is high. Both conditions are read back from the leg
    gates themselves on VDDIO, through a NOR or NAND of 5 V devices and a 5 V inverter on VDD.
    A leg's enable (UP or DN with its code bit, or UP or DN alone for a base leg) goes through a
    level shifter to a VDDIO inverter that drives its gate. While ENABLE_H is low the shifters
    hold every pull-up gate at VDDIO and every pull-down gate at VSS.
    """
    base: bool = True
    logic_wn: float = 0.42
    logic_wp: float = 0.84
    logic_l: float = 0.15
    feedback_wn: float = 1.0
    feedback_wp: float = 2.0
    feedback_l: float = 0.5
    buffer_wn: float = 4.0
    buffer_wp: float = 8.0
    buffer_l: float = 0.5
    cap_w: float = 4.0
    cap_l: float = 2.0
    inner_w: float = 0.42
    inner_l: float = 1.0
    shifter: ShifterParams = ShifterParams()

    def __post_init__(self):
        if not isinstance(self.base, bool):
            raise ValueError(f"base: {self.base!r} is not true or false")
        if not isinstance(self.shifter, ShifterParams):
            raise ValueError(f"shifter: {self.shifter!r} is not a ShifterParams")
        logic = kit.CORE_DEVICES[LOGIC_N]
        for name in ("logic_wn", "logic_wp", "cap_w", "inner_w"):
            _length(name, getattr(self, name), logic.w_min)
        for name in ("logic_l", "cap_l", "inner_l"):
            _length(name, getattr(self, name), logic.l_min)
        device = kit.device(HV_N)
        for name in ("feedback", "buffer"):
            for suffix in ("wn", "wp"):
                _length(f"{name}_{suffix}", getattr(self, f"{name}_{suffix}"), device.w_min)
            _length(f"{name}_l", getattr(self, f"{name}_l"), device.l_min)

    @property
    def legs(self):
        return (*LEGS, "0") if self.base else LEGS

    @property
    def ports(self):
        return ("VDD", "VDDIO", "VSS", "DOUT", "PCODE1", "PCODE2", "PCODE3", "NCODE1", "NCODE2", "NCODE3",
                "ENABLE_H", *(f"PG{leg}" for leg in self.legs), *(f"NG{leg}" for leg in self.legs))

    def devices(self):
        logic = dict(supply="VDD", wn=self.logic_wn, wp=self.logic_wp, l=self.logic_l)
        # An input edge that arrives while both NMOS of a NAND are off couples the node between them
        # below VSS (-0.28 V with DOUT falling), which put 2.08 V across a 1.8 V device above it.
        stacked = dict(logic, inner=(self.inner_w, self.inner_l))
        found = inverter("doutb", "DOUTB", "DOUT", **logic)

        # UP and DN, each waiting for the other side's gates to be off
        found += nand("upb", "UPB", ("DOUT", "NOFF"), **stacked) + inverter("up", "UP", "UPB", **logic)
        found += nand("dnb", "DNB", ("DOUTB", "POFF"), **stacked) + inverter("dn", "DN", "DNB", **logic)

        # leg enables; a pull-down's shifter takes the enable inverted, so both sides end in one inverter
        for side, gate, code in (("p", "PG", "PCODE"), ("n", "NG", "NCODE")):
            timing = "UP" if side == "p" else "DN"
            for index, leg in enumerate(self.legs, 1):
                enable, disable = f"{side}en{leg}", f"{side}dis{leg}"
                if leg == "0":
                    found += inverter(f"{side}inv0", disable, timing, **logic)
                    found += inverter(f"{side}buf0", enable, disable, **logic)
                else:
                    found += nand(f"{side}nand{leg}", disable, (timing, f"{code}{index}"), **stacked)
                    found += inverter(f"{side}inv{leg}", enable, disable, **logic)
                shifter_in = (enable, disable) if side == "p" else (disable, enable)
                idle = "low" if side == "p" else "high"
                found += self._shifter(f"{side}sh{leg}", *shifter_in, f"{side}up{leg}", idle)
                found += inverter(f"{side}drv{leg}", f"{gate}{leg}", f"{side}up{leg}", "VDDIO",
                                  self.buffer_wn, self.buffer_wp, self.buffer_l, (HV_N, HV_P))

        # read back: all pull-down gates low, all pull-up gates high
        feedback = dict(wn=self.feedback_wn, wp=self.feedback_wp, l=self.feedback_l, devices=(HV_N, HV_P))
        found += nor("nlow", "NLOW", tuple(f"NG{leg}" for leg in self.legs), "VDDIO", **feedback)
        found += inverter("nany", "NANY", "NLOW", "VDD", **feedback)
        found += inverter("noff", "NOFF", "NANY", **logic)
        found += nand("phigh", "PHIGHB", tuple(f"PG{leg}" for leg in self.legs), "VDDIO", **feedback)
        found += inverter("poff", "POFF", "PHIGHB", "VDD", **feedback)

        # The down-shifting inverters' inputs swing the whole VDDIO, and their gate-drain capacitance
        # alone threw NANY to 2.03 V and -0.39 V, which put 2.2 V across a 1.8 V device downstream.
        # A gate capacitor on each output, and on NOFF, UP and DN, whose fast edges did the same
        # one gate further on, keeps every 1.8 V device under 1.98 V as DOUT and the codes switch.
        found += [Instance(f"cap{node.lower()}", LOGIC_N, "VSS", node, "VSS", "VSS", self.cap_w, self.cap_l)
                  for node in ("NANY", "NOFF", "POFF", "UP", "DN")]
        return found

    def _shifter(self, name, on, off, out, idle):
        cell = dataclasses.replace(self.shifter, idle=idle)
        nets = {"VDDIO": "VDDIO", "VSS": "VSS", "IN": on, "INB": off, "ENABLE_H": "ENABLE_H", "OUT": out}
        return [Instance(f"{name}_{device.name}", device.device,
                         *(nets.get(net, f"{name}_{net}") for net in (device.drain, device.gate, device.source,
                                                                      device.bulk)),
                         device.w, device.l)
                for device in cell.devices()]


PRE_DRIVER = PreDriverParams()
