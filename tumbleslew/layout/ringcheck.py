"""Guard ring check: every ring of a cell's rings sidecar is closed, contacted and tied to its net."""

import argparse
import json
import math
import numbers
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

TAP = (65, 44)
IMPLANTS = {"p": (94, 20), "n": (93, 44)}
LICON, LI1, MCON, MET1, VIA1, MET2 = (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
LABELS = {LI1: [(67, 5)], MET1: [(68, 5), (68, 16)], MET2: [(69, 5), (69, 16)]}

PITCH_UM = 2.0
ROUNDING_UM = 0.001
GDS_HEADER = b"\x00\x06\x00\x02"
SIDECAR_KEYS = ("name", "tap", "net", "box", "width")


class SetupError(Exception):
    """A file fault that keeps the check from running."""


@dataclass(frozen=True)
class Ring:
    name: str
    tap: str
    net: str
    box: tuple
    width: float

    @classmethod
    def from_entry(cls, entry, index):
        if not isinstance(entry, dict):
            raise ValueError(f"ring {index} is not an object")
        for key in SIDECAR_KEYS:
            if key not in entry:
                raise ValueError(f"ring {index} has no key '{key}'")
        name = entry["name"]
        if not isinstance(name, str) or not name:
            raise ValueError(f"ring {index}: name {name!r} is not a string")
        for key in ("tap", "net"):
            if not isinstance(entry[key], str) or not entry[key]:
                raise ValueError(f"ring {name}: {key} {entry[key]!r} is not a string")
        if entry["tap"] not in IMPLANTS:
            raise ValueError(f"ring {name}: tap kind {entry['tap']!r} is neither 'p' nor 'n'")

        box, width = entry["box"], entry["width"]
        if not isinstance(box, list) or len(box) != 4 or not all(_number(value) for value in box):
            raise ValueError(f"ring {name}: box {json.dumps(box)} is not four numbers")
        if not _number(width) or width <= 0:
            raise ValueError(f"ring {name}: width {json.dumps(width)} is not a positive number")
        x0, y0, x1, y1 = box
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"ring {name}: box {json.dumps(box)} is inverted")
        if min(x1 - x0, y1 - y0) <= 2 * width:
            raise ValueError(f"ring {name}: box {json.dumps(box)} leaves no room inside a ring {width} um wide")
        return cls(name, entry["tap"], entry["net"], tuple(float(value) for value in box), float(width))

    def scaled(self, dbu):
        """Box and width in database units."""
        return tuple(round(value / dbu) for value in self.box), round(self.width / dbu)


def _number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


@dataclass
class Report:
    gds: str
    cell: str = ""
    faults: list = field(default_factory=list)
    rings: int = 0
    failed: int = 0
    largest_gap: float = 0.0
    checked: bool = False

    def summary(self):
        if not self.checked:
            return f"{self.gds}: not checked"
        if self.faults:
            return f"{self.cell}: {self.failed} of {self.rings} ring(s) failed, {len(self.faults)} fault(s)"
        return (f"{self.cell}: {self.rings} ring(s) closed, contacted and tied "
                f"(largest contact gap {self.largest_gap:.3f} um)")


def read_sidecar(path):
    """The cell name and rings of a CELL.rings.json."""
    path = Path(path)
    if not path.is_file():
        raise SetupError(f"{path}: rings sidecar missing")
    try:
        data = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise SetupError(f"{path}: rings sidecar is not JSON ({error})") from None

    if not isinstance(data, dict):
        raise SetupError(f"{path}: rings sidecar is not a JSON object")
    for key in ("cell", "rings"):
        if key not in data:
            raise SetupError(f"{path}: rings sidecar has no key '{key}'")
    if not isinstance(data["cell"], str) or not data["cell"]:
        raise SetupError(f"{path}: cell {data['cell']!r} is not a string")
    if not isinstance(data["rings"], list):
        raise SetupError(f"{path}: rings is not a list")
    if not data["rings"]:
        raise SetupError(f"{path}: lists no rings")

    rings = []
    for index, entry in enumerate(data["rings"], 1):
        try:
            rings.append(Ring.from_entry(entry, index))
        except ValueError as error:
            raise SetupError(f"{path}: {error}") from None
    names = [ring.name for ring in rings]
    for name in names:
        if names.count(name) > 1:
            raise SetupError(f"{path}: ring {name} is listed {names.count(name)} times")
    return data["cell"], rings


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise SetupError(f"{path}: GDS missing")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise SetupError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = (str(error).strip().splitlines() or ["no reason given"])[0].split(", in file:")[0]
        raise SetupError(f"{path}: GDS unreadable ({reason})") from None
    return layout


def top_cell(layout, name, path):
    cell = layout.cell(name)
    if cell is None or not cell.is_top():
        tops = ", ".join(sorted(top.name for top in layout.top_cells())) or "none"
        raise SetupError(f"{path}: no top cell {name} (top cells: {tops})")
    return cell


class Loop:
    """A ring's centreline in database units, walked anticlockwise from its lower left corner."""

    def __init__(self, ring, dbu):
        (x0, y0, x1, y1), width = ring.scaled(dbu)
        half = width // 2
        self.corners = [(x0 + half, y0 + half), (x1 - half, y0 + half), (x1 - half, y1 - half), (x0 + half, y1 - half)]
        self.sides = list(zip(self.corners, self.corners[1:] + self.corners[:1]))
        self.lengths = [abs(bx - ax) + abs(by - ay) for (ax, ay), (bx, by) in self.sides]
        self.starts = [sum(self.lengths[:index]) for index in range(4)]
        self.length = sum(self.lengths)

    def edges(self):
        return [db.Edge(db.Point(*a), db.Point(*b)) for a, b in self.sides]

    def point(self, arc):
        arc %= self.length
        index = max(side for side in range(4) if self.starts[side] <= arc)
        (ax, ay), (bx, by) = self.sides[index]
        fraction = (arc - self.starts[index]) / self.lengths[index]
        return ax + fraction * (bx - ax), ay + fraction * (by - ay)

    def project(self, x, y):
        """Arc position of the point of the loop nearest to (x, y)."""
        best = None
        for ((ax, ay), (bx, by)), start, length in zip(self.sides, self.starts, self.lengths):
            fraction = ((x - ax) * (bx - ax) + (y - ay) * (by - ay)) / length ** 2
            fraction = min(max(fraction, 0.0), 1.0)
            px, py = ax + fraction * (bx - ax), ay + fraction * (by - ay)
            distance = (px - x) ** 2 + (py - y) ** 2
            if best is None or distance < best[0]:
                best = (distance, (start + fraction * length) % self.length)
        return best[1]


def largest_gap(places, length):
    """The largest arc gap between neighbouring places, wrap-around included, as (gap, from, to)."""
    ordered = sorted(places)
    if len(ordered) == 1:
        return length, ordered[0][1], ordered[0][1]
    gaps = [((following - arc) % length, point, point_after)
            for (arc, point), (following, point_after) in zip(ordered, ordered[1:] + ordered[:1])]
    return max(gaps, key=lambda gap: gap[0])


def centre(polygon):
    box = polygon.bbox()
    return (box.left + box.right) / 2, (box.bottom + box.top) / 2


def inner_point(polygon):
    """A point inside a polygon: the mean of the corners of its first trapezoid."""
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    return sum(point.x for point in points) / len(points), sum(point.y for point in points) / len(points)


class Connectivity:
    """Nets of tap, licon, li1, mcon, met1, via1 and met2, named by their labels."""

    def __init__(self, layout, cell):
        self.dbu = layout.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        tap = self.l2n.make_polygon_layer(layout.layer(*TAP), "tap")
        self.taps = {}
        for kind, implant in IMPLANTS.items():
            self.taps[kind] = tap & self.l2n.make_polygon_layer(layout.layer(*implant), f"implant_{kind}")
            self.l2n.register(self.taps[kind], f"tap_{kind}")

        # conductors bottom up
        metals = {pair: self.l2n.make_polygon_layer(layout.layer(*pair), f"layer_{pair[0]}_{pair[1]}")
                  for pair in (LICON, LI1, MCON, MET1, VIA1, MET2)}
        stack = [metals[pair] for pair in (LICON, LI1, MCON, MET1, VIA1, MET2)]
        for region in list(self.taps.values()) + stack:
            self.l2n.connect(region)
        for tap_region in self.taps.values():
            self.l2n.connect(tap_region, metals[LICON])
        for lower, upper in zip(stack, stack[1:]):
            self.l2n.connect(lower, upper)

        self.labels = []
        for metal, pairs in LABELS.items():
            for pair in pairs:
                texts = self.l2n.make_text_layer(layout.layer(*pair), f"label_{pair[0]}_{pair[1]}")
                self.l2n.connect(metals[metal], texts)
                self.labels.append(texts)
        self.l2n.extract_netlist()

    def net_labels(self, kind, polygon):
        """Cluster id and label strings of the net of one tap polygon."""
        x, y = inner_point(polygon)
        net = self.l2n.probe_net(self.taps[kind], db.DPoint(x * self.dbu, y * self.dbu))
        if net is None:
            return None, set()
        strings = set()
        for texts in self.labels:
            for text in self.l2n.texts_of_net(net, self.l2n.layer_of(texts), True).each():
                strings.add(text.string)
        return net.cluster_id, strings


class Drawing:
    """The flattened top cell, split into the layers the check reads."""

    def __init__(self, layout, cell):
        cell.flatten(True)
        self.dbu = layout.dbu

        def region(pair):
            return db.Region(cell.begin_shapes_rec(layout.layer(*pair))).merged()

        tap = region(TAP)
        self.taps = {kind: (tap & region(implant)).merged() for kind, implant in IMPLANTS.items()}
        self.licon, self.li1, self.mcon, self.met1 = (region(pair) for pair in (LICON, LI1, MCON, MET1))
        self.connectivity = Connectivity(layout, cell)

    def place(self, x, y):
        return f"({_um(x * self.dbu)}, {_um(y * self.dbu)})"

    def closure(self, ring, loop):
        """Stretches of the centreline off the tap, then whether the tap encloses the box centre."""
        tap = self.taps[ring.tap]
        stretches = []
        for edge, start in zip(loop.edges(), loop.starts):
            for piece in (db.Edges([edge]) - tap).each():
                ends = sorted(start + edge.p1.distance(point) for point in (piece.p1, piece.p2))
                if ends[1] > ends[0]:
                    stretches.append(ends)
        stretches.sort()

        merged = []
        for begin, end in stretches:
            if merged and begin <= merged[-1][1]:
                merged[-1][1] = max(merged[-1][1], end)
            else:
                merged.append([begin, end])
        if len(merged) > 1 and merged[0][0] == 0 and merged[-1][1] == loop.length:
            merged[-1][1] = merged.pop(0)[1] + loop.length

        if merged and merged[0][1] - merged[0][0] >= loop.length:
            return ["no tap diffusion on the centreline"]
        faults = [f"tap diffusion open from {self.place(*loop.point(begin))} to {self.place(*loop.point(end))}"
                  for begin, end in merged]
        if faults:
            return faults

        (x0, y0, x1, y1), _ = ring.scaled(self.dbu)
        middle = db.Point((x0 + x1) // 2, (y0 + y1) // 2)
        pieces = list(tap.interacting(db.Edges(loop.edges())).each())
        holes = [db.SimplePolygon(list(pieces[0].each_point_hole(index))) for index in range(pieces[0].holes())] \
            if len(pieces) == 1 else []
        if not any(hole.inside(middle) for hole in holes):
            return [f"tap diffusion does not enclose the box centre {self.place(middle.x, middle.y)}"]
        return []

    def footprint(self, ring):
        (x0, y0, x1, y1), width = ring.scaled(self.dbu)
        outer = db.Box(x0, y0, x1, y1)
        return db.Region(outer) - db.Region(outer.enlarged(-width, -width))

    def contacts(self, ring, loop):
        """Largest licon and mcon gaps along the centreline; faults and the largest gap in um."""
        footprint = self.footprint(ring)
        licons = self.licon.inside(self.taps[ring.tap] & footprint).inside(self.li1)
        li1 = self.li1.interacting(licons) & footprint
        mcons = self.mcon.inside(li1).inside(self.met1)

        faults, largest = [], 0.0
        for kind, region in (("licon", licons), ("mcon", mcons)):
            places = [(loop.project(*centre(polygon)), centre(polygon)) for polygon in region.each()]
            if not places:
                faults.append(f"no {kind} on the ring")
                continue
            gap, start, end = largest_gap(places, loop.length)
            gap_um = gap * self.dbu
            largest = max(largest, gap_um)
            if gap_um > PITCH_UM + ROUNDING_UM + 1e-9:
                faults.append(f"{kind} gap of {gap_um:.3f} um along the ring from {self.place(*start)} "
                              f"to {self.place(*end)}")
        return faults, largest

    def tie(self, ring):
        nets = {}
        for polygon in (self.taps[ring.tap] & self.footprint(ring)).each():
            cluster, labels = self.connectivity.net_labels(ring.tap, polygon)
            nets[cluster] = labels

        faults = []
        for labels in nets.values():
            if not labels:
                fault = "its net has no label"
            elif ring.net not in labels:
                fault = f"tied to {', '.join(sorted(labels))}, not {ring.net}"
            elif len(labels) > 1:
                fault = f"its net carries {', '.join(sorted(labels - {ring.net}))} as well as {ring.net}"
            else:
                continue
            if fault not in faults:
                faults.append(fault)
        return faults


def _um(value):
    return f"{round(value, 3) + 0.0:.3f}"


def review(gds_path, rings_path=None):
    """Check every ring of one GDS against its sidecar (CELL.rings.json beside it by default)."""
    gds_path = Path(gds_path)
    rings_path = Path(rings_path) if rings_path is not None else gds_path.with_suffix(".rings.json")
    report = Report(str(gds_path))

    layout = rings = None
    try:
        layout = read_layout(gds_path)
    except SetupError as error:
        report.faults.append(str(error))
    try:
        report.cell, rings = read_sidecar(rings_path)
    except SetupError as error:
        report.faults.append(str(error))
    if report.faults:
        return report
    try:
        cell = top_cell(layout, report.cell, gds_path)
    except SetupError as error:
        report.faults.append(str(error))
        return report

    drawing = Drawing(layout, cell)
    report.checked, report.rings = True, len(rings)
    for ring in rings:
        loop = Loop(ring, drawing.dbu)
        contact_faults, largest = drawing.contacts(ring, loop)
        faults = drawing.closure(ring, loop) + contact_faults + drawing.tie(ring)
        report.largest_gap = max(report.largest_gap, largest)
        report.failed += bool(faults)
        report.faults += [f"{report.cell}: ring {ring.name} ({ring.net}): {fault}" for fault in faults]
    return report


def check(gds_path, rings_path=None):
    """Fault lines of one GDS; an empty list means every ring passed."""
    return review(gds_path, rings_path).faults


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tumbleslew.layout.ringcheck",
                                     description="Check the guard rings listed in CELL.rings.json beside each GDS")
    parser.add_argument("gds", type=Path, nargs="+")
    args = parser.parse_args(argv)

    reports = [review(path) for path in args.gds]
    for report in reports:
        for fault in report.faults:
            print(fault)
    for report in reports:
        print(report.summary())
    return 0 if all(report.checked and not report.faults for report in reports) else 1


if __name__ == "__main__":
    sys.exit(main())
