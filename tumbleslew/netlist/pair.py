"""Hdl21 generator of the common-centroid differential pair."""

import hdl21 as h
import sky130_hdl21

from tumbleslew import kit
from tumbleslew.params import PairParams


def pair_module(params, cell="pair_cmp"):
    """The pair as an Hdl21 module with one device a finger."""
    module = h.Module(name=cell)
    for port in PairParams.PORTS:
        module.add(h.Port(), name=port)

    # Sizes go in as plain microns, because sky130-hdl21 7.0.0 writes a prefixed size (5*µ)
    # unscaled and the models would read 5u on a micron scale. Every finger is its own
    # instance, because the kit draws one Vth per instance and m= would not average it.
    primitive = getattr(sky130_hdl21.primitives, kit.device(params.device).hdl21)
    for name, finger in params.instances():
        device = primitive(w=params.w, l=params.l)
        module.add(device(d=module.get(finger.drain), g=module.get(finger.gate),
                          s=module.get(finger.source), b=module.get("BULK")), name=name)
    return module


def write(params, stream, cell="pair_cmp"):
    module = pair_module(params, cell)
    sky130_hdl21.compile(module)
    h.netlist(module, stream, fmt="spice")
