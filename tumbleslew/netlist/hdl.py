"""Hdl21 netlists of the primitives."""

import hdl21 as h
import sky130_hdl21

from tumbleslew import kit
from tumbleslew.params import Resistor


@h.paramclass
class ResistorParams:
    l = h.Param(dtype=h.Scalar, desc="body length in um", default=1)
    mult = h.Param(dtype=h.Scalar, desc="parallel devices", default=1)


_RESISTORS = {}


def resistor_module(model):
    """The kit's fixed-width resistor subcircuit as an external module, one a model."""
    if model not in _RESISTORS:
        _RESISTORS[model] = h.ExternalModule(name=model, paramtype=ResistorParams,
                                             port_list=[h.Port(name="r0"), h.Port(name="r1"), h.Port(name="sub")])
    return _RESISTORS[model]


def module(params, cell):
    """A primitive as an Hdl21 module with one kit device an instance."""
    result = h.Module(name=cell)
    for port in params.ports:
        result.add(h.Port(), name=port)
    inner = {}

    def net(name):
        if name in params.ports:
            return result.get(name)
        if name not in inner:
            inner[name] = result.add(h.Signal(), name=name)
        return inner[name]

    # Sizes go in as plain microns, because sky130-hdl21 7.0.0 writes a prefixed size (5*µ)
    # unscaled and the models would read 5u on a micron scale. Every finger is its own
    # instance, because the kit draws one Vth per instance and m= would not average it.
    for device in params.devices():
        if isinstance(device, Resistor):
            resistor = resistor_module(kit.resistor_model(device.device, device.w))
            result.add(resistor(ResistorParams(l=device.l))(r0=net(device.end0), r1=net(device.end1),
                                                            sub=net(device.bulk)),
                       name=device.name)
            continue
        primitive = getattr(sky130_hdl21.primitives, kit.netlisted(device.device).hdl21)
        diffusion = kit.diffusion(device.w)
        diffusion["As"] = diffusion.pop("as")
        result.add(primitive(w=device.w, l=device.l, **diffusion)(d=net(device.drain), g=net(device.gate),
                                                     s=net(device.source), b=net(device.bulk)),
                   name=device.name)
    return result


def write(params, stream, cell):
    top = module(params, cell)
    sky130_hdl21.compile(top)
    h.netlist(top, stream, fmt="spice")
