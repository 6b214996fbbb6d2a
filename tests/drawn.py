"""Reading a drawn cell back from its GDS, for the layout tests."""

import re
from dataclasses import dataclass

import klayout.db as db

from tumbleslew import kit
from tumbleslew.sim.ngspice import cards

POLY, DIFF, MET1_LABEL, MET1_PIN = (66, 20), (65, 20), (68, 5), (68, 16)


@dataclass
class Drawn:
    gates: list
    labels: set


def read(gds, cell):
    """Every gate as (l, w) in um, sorted, and the metal1 port labels of the top cell."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    assert top is not None, f"{gds} has no cell {cell}"

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer)))

    gates = (region(POLY) & region(DIFF)).merged()
    sizes = sorted((round(polygon.bbox().width() * layout.dbu, 3), round(polygon.bbox().height() * layout.dbu, 3))
                   for polygon in gates.each())
    labels = {shape.text.string for layer in (MET1_LABEL, MET1_PIN)
              for shape in top.shapes(layout.layer(*layer)).each() if shape.is_text()}
    return Drawn(sizes, labels)


def parse(text):
    """Subckt line and {instance: (nodes, model, params)} of a one-subckt netlist."""
    subckt, instances, others = None, {}, []
    for card in cards(text):
        head = card.split()[0].lower()
        if head == ".subckt":
            assert subckt is None, "more than one .subckt"
            subckt = card.split()
        elif head.startswith("x"):
            positional = card.split("=")[0].split()[:-1] if "=" in card else card.split()
            name, *nodes, model = positional
            params = dict(re.findall(r"(\w+)=('[^']*'|\S+)", card))
            assert name not in instances, f"{name} twice"
            instances[name] = (tuple(nodes), model, params)
        elif head != ".ends":
            others.append(card)
    assert not others, f"cards outside the subcircuit: {others}"
    return subckt, instances


def both_backends(params, cell, folder):
    """The parsed netlist of a cell, once written by each backend; the two must be the same."""
    from tumbleslew.netlist import write_cell

    parsed = {}
    for backend in ("hdl21", "jinja2"):
        assert write_cell(params, folder / f"{backend}.spice", cell, backend=backend) == backend
        parsed[backend] = parse((folder / f"{backend}.spice").read_text())
    assert parsed["hdl21"] == parsed["jinja2"]
    return parsed["hdl21"]


def finger(instances, device):
    """w, l, nrd and nrs of a finger on PAD of the given device, as the netlist writes them."""
    given = next(values for nodes, model, values in instances.values()
                 if nodes[0] == "PAD" and model == kit.model(device))
    return {key: given[key].strip("'") for key in ("w", "l", "nrd", "nrs")}
