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


def device(name):
    """The kit device of a short name such as nfet_g5v0d10v5."""
    if name not in DEVICES:
        raise ValueError(f"device: {name!r} is not a device of sky130A that the library draws "
                         f"(one of {', '.join(sorted(DEVICES))})")
    return DEVICES[name]


def model(name):
    return f"sky130_fd_pr__{device(name).name}"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "sky130A").is_dir():
        raise RuntimeError(f"PDK_ROOT ({root!r}) holds no sky130A")
    return Path(root)
