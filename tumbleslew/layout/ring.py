"""Guard rings drawn around any block of the library, and the cells of a device inside a ring."""

import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

from tumbleslew.layout import magic, rows
from tumbleslew.params import RingedDevice, RingParams

CONTACT = 170
LI_WIDTH = 170
M1_WIDTH = 290
LI_END = 80

# n+ ring of a double ring: clearance from the p+ ring to its n-well, and the well's enclosure of the tap
WELL_SPACE = 1000
WELL_ENCLOSURE = 500


@dataclass(frozen=True)
class Ring:
    """One drawn ring as the ring check reads it: outer edge of its tap in nm, tap width, kind and net."""
    name: str
    tap: str
    net: str
    box: tuple
    width: int

    @property
    def centreline(self):
        half = self.width // 2
        x0, y0, x1, y1 = self.box
        return (x0 + half, y0 + half, x1 - half, y1 - half)

    def record(self):
        """The ring in microns, as written beside the GDS."""
        return {**asdict(self), "box": [value / 1000 for value in self.box], "width": self.width / 1000}


def grow(box, amount):
    x0, y0, x1, y1 = box
    return (x0 - amount, y0 - amount, x1 + amount, y1 + amount)


def layout(box, params: RingParams):
    """The rings of a guard around an enclosed box (nm), inner first."""
    width = magic.nm("width", params.width)
    inner = grow(box, magic.nm("space", params.space) + width)
    found = [Ring("inner", "p", params.net, inner, width)]
    if params.kind == "double":
        outer = grow(inner, WELL_SPACE + WELL_ENCLOSURE + width)
        found.append(Ring("outer", "n", params.supply, outer, width))
    return found


def sides(ring):
    """The four tap segments of a ring: bottom and top whole, left and right between them."""
    x0, y0, x1, y1 = ring.box
    width = ring.width
    return [
        (x0, y0, x1, y0 + width),
        (x0, y1 - width, x1, y1),
        (x0, y0 + width, x0 + width, y1 - width),
        (x1 - width, y0 + width, x1, y1 - width),
    ]


def spread(low, high, pitch):
    """Points from low to high, both ends included, no further apart than pitch, on the 5 nm grid."""
    count = max(1, math.ceil((high - low) / (pitch - 2 * magic.GRID)))
    return [low + (high - low) * index // count // magic.GRID * magic.GRID for index in range(count)] + [high]


def contacts(ring, pitch):
    """Contact centres along the ring's centreline, a corner each and no more than pitch apart."""
    x0, y0, x1, y1 = ring.centreline
    points = []
    for x in spread(x0, x1, pitch):
        points += [(x, y0), (x, y1)]
    for y in spread(y0, y1, pitch)[1:-1]:
        points += [(x0, y), (x1, y)]
    return points


def draw(script, ring, pitch):
    """Tap, contacts, li1 and metal1 of one ring."""
    diffusion, contact = {"p": ("mvpsd", "mvpsc"), "n": ("mvnsd", "mvnsc")}[ring.tap]
    cx0, cy0, cx1, cy1 = ring.centreline
    for segment in sides(ring):
        script.rect(diffusion, *segment)
    # li1 runs on past the corners, so the corner contacts keep their end enclosure (li.5)
    for layer, width, past in (("li", LI_WIDTH, LI_END), ("m1", M1_WIDTH, 0)):
        script.wire(layer, cx0 - past, cy0, cx1 + past, cy0, width)
        script.wire(layer, cx0 - past, cy1, cx1 + past, cy1, width)
        script.wire(layer, cx0, cy0, cx0, cy1, width)
        script.wire(layer, cx1, cy0, cx1, cy1, width)
    half = CONTACT // 2
    for x, y in contacts(ring, pitch):
        script.rect(contact, x - half, y - half, x + half, y + half)
        script.box(x - half, y - half, x + half, y + half)
        script.add("sky130::mcon_draw")
    if ring.tap == "n":
        well = Ring(ring.name, ring.tap, ring.net, grow(ring.box, WELL_ENCLOSURE), ring.width + 2 * WELL_ENCLOSURE)
        for segment in sides(well):
            script.rect("nwell", *segment)


def surround(script, box, params: RingParams, first_port):
    """Draw the guard rings of params around box, label each ring's net as a port, and return the rings."""
    drawn = layout(box, params)
    pitch = magic.nm("pitch", params.pitch)
    for index, ring in enumerate(drawn):
        draw(script, ring, pitch)
        x0, y0, x1, _ = ring.centreline
        script.port(ring.net, "metal1", (x0 + x1) // 2 // magic.GRID * magic.GRID, y0, first_port + index)
    return drawn


def write_rings(path, cell, drawn):
    Path(path).write_text(json.dumps({"cell": cell, "rings": [ring.record() for ring in drawn]}, indent=1) + "\n")


def rings_path(gds):
    gds = Path(gds)
    return gds.with_name(gds.stem + ".rings.json")


def device_script(params: RingedDevice, cell):
    """A device of alternating source and drain strips, its taps (PMOS only) and its guard rings."""
    own = [port for port in params.ports if port not in params.ring.nets]
    spec = rows.FingerRow(params.w, params.l, ("G",) * params.fingers, params.strips())
    drawn = rows.draw(cell, params.device, [spec], own, bulk=params.bulk,
                      taps=params.polarity == "p", order=("S", "D", "G"))
    found = surround(drawn.script, drawn.script.extent, params.ring, len(own) + 1)
    return drawn.script, found


def build_device(params, cell, folder, gds):
    """Draw a ringed device into GDS, with its rings beside it for the ring check. Returns Magic's output."""
    script, found = device_script(params, cell)
    output = magic.run(script, folder, gds)
    write_rings(rings_path(gds), cell, found)
    return output
