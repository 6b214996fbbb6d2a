"""Layout of the cascoded current mirror."""

from tumbleslew.layout import magic, rows
from tumbleslew.params import MirrorParams


def script(params: MirrorParams, cell="mirror_bias"):
    """The Magic script of a mirror: mirror, cascode and bias rows bottom to top in one n-well, tapped to VDD."""
    specs = [rows.FingerRow(w, l, tuple(finger.gate for finger in fingers), tuple(strips))
             for w, l, (fingers, strips) in params.rows()]
    drawn = rows.draw(cell, params.device, specs, MirrorParams.PORTS, bulk="VDD", taps=True,
                      order=("n1", "n2", "IN", "CAS", "OUT"))
    return drawn.script


def build(params, cell, folder, gds):
    """Draw a mirror into GDS. Returns Magic's output."""
    return magic.run(script(params, cell), folder, gds)
