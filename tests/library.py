"""The schematic netlists of the library's cells, written for the tests' own decks."""

from tumbleslew.cells import CELLS
from tumbleslew.netlist import write_cell


def cells_netlist(folder, names):
    """One file holding each named cell's netlist, as signoff gives a bench its cells; returns its path."""
    texts = []
    for name in names:
        path = folder / f"{name}.spice"
        write_cell(CELLS[name].params, path, name)
        texts.append(path.read_text())
    combined = folder / "cells.spice"
    combined.write_text("".join(texts))
    return combined
