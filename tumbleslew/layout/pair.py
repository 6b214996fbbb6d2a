"""Layout of the common-centroid differential pair."""

from tumbleslew.layout import magic, rows
from tumbleslew.params import PairParams


def script(params: PairParams, cell="pair_cmp"):
    """The Magic script of a pair: rows of fingers, stubs to metal2 buses, and metal1 columns with the ports."""
    specs = [rows.FingerRow(params.w, params.l, tuple(finger.gate for finger in params.row(index)),
                            tuple(params.diffusions(index)))
             for index in range(params.rows)]
    drawn = rows.draw(cell, params.device, specs, PairParams.PORTS, bulk="BULK",
                      order=("TAIL", "DP", "DN", "INP", "INN"))
    return drawn.script


def build(params, cell, folder, gds):
    """Draw a pair into GDS. Returns Magic's output."""
    return magic.run(script(params, cell), folder, gds)
