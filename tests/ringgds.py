"""Guard ring test layouts, drawn from the case descriptions in tests/cases/rings."""

import json
import math
from pathlib import Path

import klayout.db as db

CASES = Path(__file__).parent / "cases" / "rings"

TAP, DIFF = (65, 44), (65, 20)
PSDM, NSDM, NWELL = (94, 20), (93, 44), (64, 20)
LICON, LI1, MCON, MET1, MET1_LABEL = (66, 44), (67, 20), (67, 44), (68, 20), (68, 5)
IMPLANTS = {"p": PSDM, "n": NSDM}
SIDECAR_KEYS = ("name", "tap", "net", "box", "width")

CONTACT = 170
IMPLANT_MARGIN = 125
NWELL_MARGIN = 180


def load(name):
    return json.loads((CASES / f"{name}.json").read_text())


def nm(value):
    return round(value * 1000)


class Loop:
    """The centreline of a ring in nm, walked anticlockwise from its lower left corner."""

    def __init__(self, box, width):
        x0, y0, x1, y1 = (nm(value) for value in box)
        half = nm(width) // 2
        self.corners = [(x0 + half, y0 + half), (x1 - half, y0 + half), (x1 - half, y1 - half), (x0 + half, y1 - half)]
        self.sides = [abs(b[0] - a[0]) + abs(b[1] - a[1])
                      for a, b in zip(self.corners, self.corners[1:] + self.corners[:1])]
        self.length = sum(self.sides)

    def point(self, arc):
        arc %= self.length
        for index, side in enumerate(self.sides):
            if arc <= side:
                (ax, ay), (bx, by) = self.corners[index], self.corners[(index + 1) % 4]
                return (ax + arc * ((bx > ax) - (bx < ax)), ay + arc * ((by > ay) - (by < ay)))
            arc -= side
        raise AssertionError("arc beyond the loop")


def positions(length, pitch, gaps):
    """Arc positions in nm, no further apart than pitch except across the given gaps."""
    pitch = nm(pitch)
    if not gaps:
        count = math.ceil(length / pitch)
        return [round(index * length / count) for index in range(count)]

    gaps = sorted((nm(at), nm(size)) for at, size in gaps)
    arcs = []
    for index, (at, size) in enumerate(gaps):
        start = at + size
        end = gaps[(index + 1) % len(gaps)][0]
        if end <= start:
            end += length
        count = math.ceil((end - start) / pitch)
        arcs += [round(start + step * (end - start) / count) % length for step in range(count + 1)]
    return sorted(set(arcs))


def squares(loop, arcs):
    half = CONTACT // 2
    return [db.Box(x - half, y - half, x + half, y + half) for x, y in (loop.point(arc) for arc in arcs)]


def draw_ring(layout, cell, ring):
    def insert(pair, shapes):
        layer = layout.layer(*pair)
        for shape in shapes:
            cell.shapes(layer).insert(shape)

    x0, y0, x1, y1 = (nm(value) for value in ring["box"])
    width = nm(ring["width"])
    outer = db.Box(x0, y0, x1, y1)
    inner = outer.enlarged(-width, -width)
    footprint = db.Region(outer) - db.Region(inner)

    # tap as four rectangles, top and bottom running the full width
    left_top = y1 - width - nm(ring.get("corner_gap", 0))
    sides = {
        "bottom": db.Box(x0, y0, x1, y0 + width),
        "top": db.Box(x0, y1 - width, x1, y1),
        "left": db.Box(x0, y0 + width, x0 + width, left_top),
        "right": db.Box(x1 - width, y0 + width, x1, y1 - width),
    }
    open_sides = ring.get("open_side", [])
    open_sides = [open_sides] if isinstance(open_sides, str) else open_sides
    insert(TAP, [box for side, box in sides.items() if side not in open_sides])

    # implant and well
    insert(IMPLANTS[ring["tap"]], (db.Region(outer.enlarged(IMPLANT_MARGIN, IMPLANT_MARGIN))
                                   - db.Region(inner.enlarged(-IMPLANT_MARGIN, -IMPLANT_MARGIN))).each())
    if ring["tap"] == "n":
        insert(NWELL, (db.Region(outer.enlarged(NWELL_MARGIN, NWELL_MARGIN))
                       - db.Region(inner.enlarged(-NWELL_MARGIN, -NWELL_MARGIN))).each())

    # contacts and metal
    loop = Loop(ring["box"], ring["width"])
    for pair, kind in ((LICON, "licon"), (MCON, "mcon")):
        spacing = ring[kind]
        if "at" in spacing:
            arcs = [nm(at) for at in spacing["at"]]
        else:
            arcs = positions(loop.length, spacing["pitch"], spacing.get("gaps", []))
        insert(pair, squares(loop, arcs))
    insert(LI1, footprint.each())
    insert(MET1, footprint.each())

    label = ring.get("label", ring["net"])
    if label is not None:
        (ax, ay), (bx, _) = loop.corners[0], loop.corners[1]
        insert(MET1_LABEL, [db.Text(label, db.Trans(db.Point((ax + bx) // 2, ay)))])


def build(case, folder):
    """Write CELL.gds and CELL.rings.json of a case into folder; returns both paths."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(case["cell"])
    for ring in case["rings"]:
        draw_ring(layout, cell, ring)

    # device diffusion inside the innermost ring
    innermost = min(case["rings"], key=lambda ring: ring["box"][2] - ring["box"][0])
    margin = nm(innermost["width"] + 1.0)
    contents = db.Box(*(nm(value) for value in innermost["box"])).enlarged(-margin, -margin)
    cell.shapes(layout.layer(*DIFF)).insert(contents)
    cell.shapes(layout.layer(*NSDM)).insert(contents.enlarged(IMPLANT_MARGIN, IMPLANT_MARGIN))

    gds = folder / f"{case['cell']}.gds"
    layout.write(str(gds))
    rings = folder / f"{case['cell']}.rings.json"
    sidecar = {"cell": case["cell"],
               "rings": [{key: ring[key] for key in SIDECAR_KEYS} for ring in case["rings"]]}
    rings.write_text(json.dumps(sidecar, indent=1) + "\n")
    return gds, rings
