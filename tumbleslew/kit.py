"""Devices of the sky130A PDK that the library draws."""

import os
from dataclasses import dataclass
from pathlib import Path


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    hdl21: str
    w_min: float
    l_min: float


DEVICES = {
    device.name: device
    for device in (
        Device("nfet_g5v0d10v5", "n", "NMOS_5p5V_D10_STD", 0.42, 0.5),
        Device("pfet_g5v0d10v5", "p", "PMOS_5p5V_D10_STD", 0.42, 0.5),
    )
}


# 1.8 V devices for the logic on VDD. The primitives draw 5 V devices only, so these are netlisted
# in the driver's own cells and are not a device that a primitive's parameter set accepts.
CORE_DEVICES = {
    device.name: device
    for device in (
        Device("nfet_01v8", "n", "NMOS_1p8V_STD", 0.42, 0.15),
        Device("pfet_01v8", "p", "PMOS_1p8V_STD", 0.42, 0.15),
    )
}


@dataclass(frozen=True)
class ResistorDevice:
    name: str
    widths: tuple
    l_min: float


# Magic extracts high_po only at the kit's five drawn widths, as one subcircuit each.
RESISTORS = {
    resistor.name: resistor
    for resistor in (
        ResistorDevice("res_high_po", (0.35, 0.69, 1.41, 2.85, 5.73), 0.5),
    )
}


def device(name):
    """The kit device of a short name such as nfet_g5v0d10v5."""
    if name not in DEVICES:
        raise ValueError(f"device: {name!r} is not a device of sky130A that the library draws "
                         f"(one of {', '.join(sorted(DEVICES))})")
    return DEVICES[name]


def netlisted(name):
    """A device that a netlist may hold: one of the primitives' 5 V devices or a 1.8 V logic device."""
    if name in CORE_DEVICES:
        return CORE_DEVICES[name]
    return device(name)


def model(name):
    return f"sky130_fd_pr__{netlisted(name).name}"


def resistor(name):
    """The kit resistor of a short name such as res_high_po."""
    if name not in RESISTORS:
        raise ValueError(f"device: {name!r} is not a resistor of sky130A that the library draws "
                         f"(one of {', '.join(sorted(RESISTORS))})")
    return RESISTORS[name]


def resistor_width(name, w, parameter="w"):
    """The kit resistor of a short name, once w is one of its drawn widths; parameter names w in the error."""
    chosen = resistor(name)
    if w not in chosen.widths:
        raise ValueError(f"{parameter}: {w} um is not a width of {name} "
                         f"(one of {', '.join(map(str, chosen.widths))})")
    return chosen


def resistor_model(name, w):
    """The kit's subcircuit of one resistor width, such as sky130_fd_pr__res_high_po_1p41."""
    resistor_width(name, w)
    return f"sky130_fd_pr__{name}_{w:.2f}".replace(".", "p")


# The kit's netlists give a finger 0.29 um of diffusion on each side of its gate.
DIFFUSION_LENGTH = 0.29


def diffusion(w):
    """Source and drain area, perimeter and squares of one finger of width w um, as numbers.

    These are sky130-hdl21's default expressions for nf = 1, worked out here, because ngspice
    would otherwise evaluate each expression for every instance as it reads the netlist.
    """
    def rounded(value):
        return float(f"{value:.10g}")

    area = rounded(w * DIFFUSION_LENGTH)
    perimeter = rounded(2 * (w + DIFFUSION_LENGTH))
    squares = rounded(DIFFUSION_LENGTH / w)
    return {"ad": area, "as": area, "pd": perimeter, "ps": perimeter, "nrd": squares, "nrs": squares}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "sky130A").is_dir():
        raise RuntimeError(f"PDK_ROOT ({root!r}) holds no sky130A")
    return Path(root)
