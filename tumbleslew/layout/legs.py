"""Layout of the interdigitated finger array."""

from tumbleslew.layout import magic, rows
from tumbleslew.params import FingerArray


def script(params: FingerArray, cell="legs_pfet"):
    """The Magic script of an array: one row between its tap strips, a drain and a gate bus a leg."""
    spec = rows.FingerRow(params.w, params.l, tuple(finger.gate for finger in params.fingers()), params.strips())
    drawn = rows.draw(cell, params.device, [spec], params.ports, bulk="B", taps=True, order=params.ports)
    return drawn.script


def build(params, cell, folder, gds):
    """Draw a finger array into GDS. Returns Magic's output."""
    return magic.run(script(params, cell), folder, gds)
