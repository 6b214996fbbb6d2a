"""Rows of fingers from the kit's generator, wired by metal1 stubs to metal2 buses and metal1 columns."""

from dataclasses import dataclass, field

from tumbleslew import kit
from tumbleslew.layout import magic

# Stubs, buses and columns, nm
STUB = 300
BUS = 500
BUS_PITCH = 1000
COLUMN = 500
COLUMN_PITCH = 1000
TAP_HEIGHT = 530
CLEAR = 700
WELL_GROW = 400

# The generator draws a PMOS row's own n-well 0.18 um past its diffusion and poly, and Magic places a
# cell by the corner of all that it holds, so a PMOS row goes down and left by that much.
ROW_WELL = 180


@dataclass(frozen=True)
class Row:
    """Where the kit's generator puts things in a row of nf fingers drawn with guard 0, topc 1, botc 0.

    The generator centres the row's bounding box on the origin. Fingers are l + 0.29 um apart, and
    the box reaches 0.13 um of poly below the diffusion and 0.44 um of gate contact above it, so
    the diffusion's centre sits 0.155 um below the origin.
    """
    w: int
    l: int
    nf: int

    @property
    def pitch(self):
        return self.l + 290

    @property
    def half_width(self):
        return ((self.nf - 1) * self.pitch + self.l + 580) // 2

    @property
    def height(self):
        return self.w + 570

    @property
    def diffusion_y(self):
        return -155

    @property
    def gate_contact_y(self):
        return self.diffusion_y + self.w // 2 + 275

    def gate_x(self, finger):
        return -self.half_width + self.l // 2 + 290 + finger * self.pitch

    def strip_x(self, strip):
        return self.gate_x(0) - self.pitch // 2 + strip * self.pitch


@dataclass(frozen=True)
class FingerRow:
    """One row to draw: finger size in um, each finger's gate, and the net of every diffusion strip."""
    w: float
    l: float
    gates: tuple
    strips: tuple

    def __post_init__(self):
        if len(self.strips) != len(self.gates) + 1:
            raise ValueError(f"strips: {len(self.strips)} strips for {len(self.gates)} fingers; "
                             "a row has one strip more than it has fingers")


@dataclass
class Drawn:
    """A drawn block: its script, its extent in nm, the x and y span of each net's metal1 column, and its n-well."""
    script: magic.Script
    extent: tuple
    columns: dict = field(default_factory=dict)
    spans: dict = field(default_factory=dict)
    well: tuple = None


def draw_row(device, cell, row):
    """Tcl that draws one row of fingers with the kit's own generator, into its own cell."""
    return [
        f"load {cell} -silent",
        "box values 0 0 0 0",
        f"set params [sky130::sky130_fd_pr__{device}_defaults]",
        f"dict set params w {row.w / 1000}",
        f"dict set params l {row.l / 1000}",
        f"dict set params nf {row.nf}",
        "dict set params guard 0",
        "dict set params topc 1",
        "dict set params botc 0",
        f"sky130::sky130_fd_pr__{device}_draw $params",
        f"save {cell}",
    ]


def _ordered(nets):
    seen = []
    for net in nets:
        if net not in seen:
            seen.append(net)
    return seen


def draw(cell, device, rows, ports, bulk="BULK", taps=True, order=()):
    """Rows bottom to top, each between its source and drain buses below and its gate buses above.

    Every net gets a metal1 column right of the rows, and the bulk a column at the left that the
    tap strips (below, between and above the rows) tie to. With taps off the rows are left without
    taps, for a guard ring to tie the bulk. Columns run left to right in `order`, then in the order
    that the nets first appear. Ports are labelled on their columns, numbered in the order given.
    """
    chosen = kit.device(device)
    polarity = chosen.polarity
    out = magic.Script(cell)
    drawn = []
    for index, spec in enumerate(rows):
        row = Row(magic.nm("w", spec.w), magic.nm("l", spec.l), len(spec.gates))
        name = f"{cell}_row{index}"
        out.add(*draw_row(chosen.name, name, row))
        drawn.append((name, row, spec))
    out.add(f"load {cell}_hier -silent")

    nets = _ordered([*order] + [net for _, _, spec in drawn for net in (*spec.strips, *spec.gates)])
    if taps and bulk not in nets:
        nets.append(bulk)
    half = max(row.half_width for _, row, _ in drawn)
    right = [net for net in nets if not (taps and net == bulk)]
    column_x = {net: half + 1000 + COLUMN // 2 + index * COLUMN_PITCH for index, net in enumerate(right)}
    if taps:
        column_x[bulk] = -half - 1000 - COLUMN // 2
    tap_x0 = column_x[bulk] - COLUMN // 2 if taps else -half
    tap_x1 = half + 500
    buses = {net: [] for net in column_x}

    y = 0
    tap_ys = []
    for name, row, spec in drawn:
        if taps:
            tap_ys.append(y + TAP_HEIGHT // 2)
            y += TAP_HEIGHT + CLEAR
        y += BUS // 2
        strip_bus = {}
        for net in _ordered(spec.strips):
            strip_bus[net] = y
            buses[net].append(y)
            y += BUS_PITCH
        y += -BUS_PITCH + BUS // 2 + CLEAR
        margin = ROW_WELL if polarity == "p" else 0
        out.place(name, -row.half_width - margin, y - margin, 2 * (row.half_width + margin), row.height + 2 * margin)
        centre = y + row.height // 2
        y += row.height + CLEAR + BUS // 2
        gate_bus = {}
        for net in _ordered(spec.gates):
            gate_bus[net] = y
            buses[net].append(y)
            y += BUS_PITCH
        y += -BUS_PITCH + BUS // 2 + CLEAR

        # gate stubs up to their buses
        contact = centre + row.gate_contact_y
        for finger, net in enumerate(spec.gates):
            x = row.gate_x(finger)
            out.wire("m1", x, contact, x, gate_bus[net], STUB)
            out.via1(x, gate_bus[net])

        # source and drain stubs down to theirs
        middle = centre + row.diffusion_y
        for strip, net in enumerate(spec.strips):
            x = row.strip_x(strip)
            out.wire("m1", x, middle, x, strip_bus[net], STUB)
            out.via1(x, strip_bus[net])
    if taps:
        tap_ys.append(y + TAP_HEIGHT // 2)
        y += TAP_HEIGHT
    else:
        y -= CLEAR

    for tap in tap_ys:
        out.tap_strip("p" if polarity == "n" else "n", tap_x0, tap_x1, tap)
    well = None
    if polarity == "p":
        well = (tap_x0 - WELL_GROW, -WELL_GROW, tap_x1 + WELL_GROW, y + WELL_GROW)
        out.rect("nwell", *well)

    # buses out to the columns, and the columns
    left = min(row.strip_x(0) for _, row, _ in drawn) - STUB
    right_end = -left
    for net, heights in buses.items():
        x = column_x[net]
        for height in heights:
            out.wire("m2", min(x, left), height, max(x, right_end), height, BUS)
            out.via1(x, height)
    for net in ports:
        if net not in column_x:
            raise ValueError(f"ports: {net} is on no drawn finger or tap")
    spans = {}
    for net, x in column_x.items():
        low, high = (tap_ys[0], tap_ys[-1]) if taps and net == bulk else (min(buses[net]), max(buses[net]) + 600)
        out.wire("m1", x, low, x, high, COLUMN)
        spans[net] = (low, high)
        if net in ports:
            out.port(net, "metal1", x, low + 400, ports.index(net) + 1)

    return Drawn(out, out.extent, column_x, spans, well)
