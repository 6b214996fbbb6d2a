"""Layout of the common-centroid differential pair."""

from dataclasses import dataclass

from tumbleslew import kit
from tumbleslew.layout import magic
from tumbleslew.params import PairParams

# Stubs, buses and columns, nm
STUB = 300
BUS = 500
BUS_PITCH = 1000
COLUMN = 500
COLUMN_PITCH = 1000
TAP_HEIGHT = 530
CLEAR = 700


def nm(name, microns):
    value = round(microns * 1000)
    if abs(value - microns * 1000) > 1e-6 or value % 10:
        raise ValueError(f"{name}: {microns} um is not on the 10 nm grid that the drawn rows need")
    return value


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


def draw_row(params, cell, row):
    """Tcl that draws one row of fingers with the kit's own generator, into its own cell."""
    device = kit.device(params.device)
    return [
        f"load {cell} -silent",
        "box values 0 0 0 0",
        f"set params [sky130::sky130_fd_pr__{device.name}_defaults]",
        f"dict set params w {row.w / 1000}",
        f"dict set params l {row.l / 1000}",
        f"dict set params nf {row.nf}",
        "dict set params guard 0",
        "dict set params topc 1",
        "dict set params botc 0",
        f"sky130::sky130_fd_pr__{device.name}_draw $params",
        f"save {cell}",
    ]


def script(params: PairParams, cell="pair_cmp"):
    """The Magic script of a pair: rows of fingers, stubs to metal2 buses, and metal1 columns with the ports."""
    if not cell.startswith("pair"):
        raise ValueError(f"cell: {cell!r} must start with 'pair'")
    polarity = kit.device(params.device).polarity
    fingers = len(params.row(0))
    row = Row(nm("w", params.w), nm("l", params.l), fingers)
    out = magic.Script(cell)
    out.add(*draw_row(params, f"{cell}_row", row), f"load {cell}_hier -silent")

    gate_nets = (["BULK"] if params.dummies else []) + ["INP", "INN"]
    strip_nets = ["DN", "DP", "TAIL"]
    right_nets = ["TAIL", "DP", "DN", "INP", "INN"]
    half = row.half_width
    column_x = {net: half + 1000 + COLUMN // 2 + index * COLUMN_PITCH for index, net in enumerate(right_nets)}
    column_x["BULK"] = -half - 1000 - COLUMN // 2
    tap_x0, tap_x1 = column_x["BULK"] - COLUMN // 2, half + 500
    buses = {net: [] for net in column_x}

    # Blocks bottom to top: tap, source and drain buses, the row, gate buses
    y = 0
    taps = []
    for index in range(params.rows):
        taps.append(y + TAP_HEIGHT // 2)
        y += TAP_HEIGHT + CLEAR + BUS // 2
        strip_bus = {}
        for net in strip_nets:
            strip_bus[net] = y
            buses[net].append(y)
            y += BUS_PITCH
        y += -BUS_PITCH + BUS // 2 + CLEAR
        out.place(f"{cell}_row", -half, y)
        centre = y + row.height // 2
        y += row.height + CLEAR + BUS // 2
        gate_bus = {}
        for net in gate_nets:
            gate_bus[net] = y
            buses[net].append(y)
            y += BUS_PITCH
        y += -BUS_PITCH + BUS // 2 + CLEAR

        # Gate stubs up to their buses
        contact = centre + row.gate_contact_y
        for finger, spec in enumerate(params.row(index)):
            x = row.gate_x(finger)
            top = gate_bus[spec.gate]
            out.wire("m1", x, contact, x, top, STUB)
            out.via1(x, top)

        # Source and drain stubs down to theirs
        middle = centre + row.diffusion_y
        for strip, net in enumerate(params.diffusions(index)):
            x = row.strip_x(strip)
            bottom = strip_bus[net]
            out.wire("m1", x, middle, x, bottom, STUB)
            out.via1(x, bottom)
    taps.append(y + TAP_HEIGHT // 2)
    y += TAP_HEIGHT

    # Taps, tied to the BULK column
    for tap in taps:
        out.tap_strip("p" if polarity == "n" else "n", tap_x0, tap_x1, tap)
    if polarity == "p":
        out.rect("nwell", tap_x0 - 400, -400, tap_x1 + 400, y + 400)

    # Buses out to the columns, and the columns
    left = row.strip_x(0) - STUB
    right = row.strip_x(fingers) + STUB
    for net, heights in buses.items():
        x = column_x[net]
        for height in heights:
            out.wire("m2", min(x, left), height, max(x, right), height, BUS)
            out.via1(x, height)
    for index, net in enumerate(PairParams.PORTS):
        x = column_x[net]
        low, high = (taps[0], taps[-1]) if net == "BULK" else (min(buses[net]), max(buses[net]) + 600)
        out.wire("m1", x, low, x, high, COLUMN)
        out.port(net, "metal1", x, low + 400, index + 1)
    return out


def build(params, cell, folder, gds):
    """Draw a pair into GDS. Returns Magic's output."""
    return magic.run(script(params, cell), folder, gds)
