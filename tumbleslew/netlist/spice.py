"""Template netlister, used where Hdl21 does not import."""

from pathlib import Path

import jinja2

from tumbleslew import kit

_ENVIRONMENT = jinja2.Environment(
    loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
    undefined=jinja2.StrictUndefined,
    trim_blocks=True,
    lstrip_blocks=True,
    keep_trailing_newline=True,
)


def number(value):
    """A size as vlsirtools writes it: whole numbers without a point, others in shortest form."""
    value = float(value)
    return str(int(value)) if value.is_integer() else repr(value)


def text(params, cell):
    # The template's parameter line follows what the Hdl21 backend writes on every MOS instance,
    # so both backends give the same netlist.
    return _ENVIRONMENT.get_template("cell.spice.j2").render(
        cell=cell,
        ports=params.ports,
        devices=params.devices(),
        model=kit.model,
        resistor_model=kit.resistor_model,
        diffusion=kit.diffusion,
        number=number,
    )


def write(params, stream, cell):
    stream.write(text(params, cell))
