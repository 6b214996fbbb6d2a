"""Layout of the source-follower chain."""

from dataclasses import dataclass

from tumbleslew.layout import magic, ring, rows
from tumbleslew.params import FollowerChain

# Blocks and the channel of metal2 tracks between the followers and the current sources, nm
BLOCK_SPACE = 1000
CHANNEL_CLEAR = 700
TRACK = 500
TRACK_PITCH = 1000
SHIFT_STEP = 500

# Least spacing of HV n-wells (nwell.8) and of deep n-wells (dnwell.3), nm
WELL_SPACE = {"nwell": 2000, "dnwell": 6300}

# A follower's p-well over deep n-well: clearance to the n-well ring, and the ring's tap and contacts, nm
POCKET_SPACE = 500
RING_TAP = 530
RING_PITCH = 1000
# The deep n-well's edge sits this far in from the n-well ring's outer edge, so the ring overlaps it by
# 0.45 um outside and 1.08 um inside, against the 0.4 and 1.03 um of nwell.5a.
DNWELL_INSET = 450


@dataclass
class Block:
    """A drawn block of the chain, its wells by layer (local nm) and where its origin is placed."""
    drawn: rows.Drawn
    wells: dict
    x: int = 0
    y: int = 0

    @property
    def extent(self):
        # the script's, which takes in a pocket's rings as well as the rows
        return _moved(self.drawn.script.extent, self.x, self.y)

    def well(self, layer):
        return _moved(self.wells[layer], self.x, self.y)

    def column(self, net):
        """The x, low y and high y of a net's metal1 column."""
        low, high = self.drawn.spans[net]
        return self.drawn.columns[net] + self.x, low + self.y, high + self.y


def _moved(box, x, y):
    x0, y0, x1, y1 = box
    return (x0 + x, y0 + y, x1 + x, y1 + y)


def _strips(first, second, fingers):
    return tuple(first if index % 2 == 0 else second for index in range(fingers + 1))


def follower_row(params: FollowerChain, stage):
    """The row of one follower (stage from 0), its output and drain strips alternating from the left."""
    _, drain = params.rails
    outputs = params.outputs()
    gate = outputs[stage - 1] if stage else "IN"
    strips = _strips(outputs[stage], drain, params.fingers)
    return rows.FingerRow(params.w, params.l, (gate,) * params.fingers, strips)


def source_rows(params: FollowerChain):
    """A row for each stage's current source, with the reference in the middle of them."""
    supply, _ = params.rails
    sources = [rows.FingerRow(params.source_w, params.source_l, ("BIAS",) * params.source_fingers,
                              _strips(supply, output, params.source_fingers))
               for output in params.outputs()]
    reference = rows.FingerRow(params.source_w, params.source_l, ("BIAS",) * params.reference_fingers,
                               _strips(supply, "BIAS", params.reference_fingers))
    middle = len(sources) // 2
    return sources[:middle] + [reference] + sources[middle:]


def pocket(drawn, supply):
    """Put a block of NMOS in its own p-well: deep n-well under it, inside an n-well ring tapped to supply.

    The ring's tap is wired in li1 only, so that the block's columns can leave over it in metal1.
    The supply's column runs down onto the ring and ties it with one mcon.
    """
    script = drawn.script
    tap = ring.Ring("pocket", "n", supply, ring.grow(drawn.extent, POCKET_SPACE + ring.WELL_ENCLOSURE + RING_TAP),
                    RING_TAP)
    for segment in ring.sides(tap):
        script.rect("mvnsd", *segment)
    x0, y0, x1, y1 = tap.centreline
    script.wire("li", x0 - ring.LI_END, y0, x1 + ring.LI_END, y0, ring.LI_WIDTH)
    script.wire("li", x0 - ring.LI_END, y1, x1 + ring.LI_END, y1, ring.LI_WIDTH)
    script.wire("li", x0, y0, x0, y1, ring.LI_WIDTH)
    script.wire("li", x1, y0, x1, y1, ring.LI_WIDTH)

    # Contacts, one of them right under the tie. A licon that the mcon only partly overlapped would
    # be cut badly, so the nearest ones give way to it.
    tie = drawn.columns[supply]
    points = [(x, y) for x, y in ring.contacts(tap, RING_PITCH) if y != y0 or abs(x - tie) >= RING_PITCH // 2]
    half = ring.CONTACT // 2
    for x, y in points + [(tie, y0)]:
        script.rect("mvnsc", x - half, y - half, x + half, y + half)
    script.wire("m1", tie, y0, tie, drawn.spans[supply][0], rows.COLUMN)
    script.box(tie - half, y0 - half, tie + half, y0 + half)
    script.add("sky130::mcon_draw")

    well = ring.grow(tap.box, ring.WELL_ENCLOSURE)
    for segment in ring.sides(ring.Ring("well", "n", supply, well, RING_TAP + 2 * ring.WELL_ENCLOSURE)):
        script.rect("nwell", *segment)
    deep = ring.grow(well, -DNWELL_INSET)
    script.rect("dnwell", *deep)
    return Block(drawn, {"nwell": well, "dnwell": deep})


def _beside(left, right):
    """The x of right's origin that puts it beside left, clear of its metal and of its wells."""
    x = left.extent[2] + BLOCK_SPACE - right.drawn.script.extent[0]
    for layer in left.wells.keys() & right.wells.keys():
        x = max(x, left.well(layer)[2] + WELL_SPACE[layer] - right.wells[layer][0])
    return x


def _collide(followers, sources, tracks):
    for block in followers:
        for net in block.drawn.columns.keys() & tracks.keys():
            down, _, _ = block.column(net)
            for other in sources.drawn.columns.keys() & tracks.keys() - {net}:
                up, _, _ = sources.column(other)
                if abs(down - up) < rows.COLUMN_PITCH and tracks[net] <= tracks[other]:
                    return True
    return False


def blocks(params: FollowerChain, cell):
    """The followers, each its own block, and the block of current sources and the reference."""
    supply, drain = params.rails
    followers = []
    for stage, output in enumerate(params.outputs()):
        row = follower_row(params, stage)
        bulk = output if params.bulk == "source" else supply
        drawn = rows.draw(f"{cell}_stage{stage + 1}", params.device, [row], (), bulk=bulk,
                          order=(row.gates[0], output, drain))
        if params.polarity == "n" and params.bulk == "source":
            followers.append(pocket(drawn, drain))
        else:
            followers.append(Block(drawn, {"nwell": drawn.well} if drawn.well else {}))
    drawn = rows.draw(f"{cell}_sources", params.device, source_rows(params), (), bulk=supply,
                      order=(*params.outputs(), "BIAS"))
    return followers, Block(drawn, {"nwell": drawn.well} if drawn.well else {})


def place(followers, sources):
    """Put the followers in a row above the current sources, and return the y of each net's track between them.

    Every net that two blocks share gets a metal2 track, those of the followers alone at the top.
    The row starts at the left and moves right until no follower's column, run down to its track,
    meets a current source's column run up to another.
    """
    nets = []
    for block in followers + [sources]:
        nets += [net for net in block.drawn.columns if net not in nets]
    shared = [net for net in nets if sum(net in block.drawn.columns for block in followers + [sources]) > 1]
    shared.sort(key=lambda net: net in sources.drawn.columns)
    bottom = sources.extent[3] + CHANNEL_CLEAR + TRACK // 2
    tracks = {net: bottom + (len(shared) - 1 - index) * TRACK_PITCH for index, net in enumerate(shared)}

    top = bottom + (len(shared) - 1) * TRACK_PITCH + TRACK // 2 + CHANNEL_CLEAR
    for block in followers:
        block.y = top - block.drawn.script.extent[1]
        for layer in block.wells.keys() & sources.wells.keys():
            block.y = max(block.y, sources.well(layer)[3] + WELL_SPACE[layer] - block.wells[layer][1])
    shift = 0
    while True:
        followers[0].x = sources.extent[0] - followers[0].drawn.script.extent[0] + shift
        for left, right in zip(followers, followers[1:]):
            right.x = _beside(left, right)
        if not _collide(followers, sources, tracks):
            return tracks
        shift += SHIFT_STEP


def script(params: FollowerChain, cell="follower_p"):
    """The Magic script of a follower chain: followers in a row above their current sources, wired across a channel.

    A P chain with bulks on the rail gets one n-well over everything, so that its followers share
    the current sources' well.
    """
    followers, sources = blocks(params, cell)
    tracks = place(followers, sources)

    out = magic.Script(cell)
    for block in followers + [sources]:
        out.subcell(block.drawn.script, block.x, block.y)
    if params.polarity == "p" and params.bulk == "rail":
        wells = [block.well("nwell") for block in followers + [sources]]
        out.rect("nwell", min(box[0] for box in wells), min(box[1] for box in wells),
                 max(box[2] for box in wells), max(box[3] for box in wells))

    # columns onto their tracks
    for net, y in tracks.items():
        ends = []
        for block in followers + [sources]:
            if net not in block.drawn.columns:
                continue
            x, low, high = block.column(net)
            out.wire("m1", x, y, x, high if block is sources else low, rows.COLUMN)
            out.via1(x, y)
            ends.append(x)
        out.wire("m2", min(ends), y, max(ends), y, TRACK)

    # Ports on the first column of their net. Magic moves a label to space unless the top cell itself
    # has metal1 under it, so each gets a patch of the column drawn again.
    for index, port in enumerate(FollowerChain.PORTS, 1):
        block = next(block for block in followers + [sources] if port in block.drawn.columns)
        x, low, _ = block.column(port)
        out.wire("m1", x, low, x, low + 800, rows.COLUMN)
        out.port(port, "metal1", x, low + 400, index)
    return out


def build(params, cell, folder, gds):
    """Draw a follower chain into GDS. Returns Magic's output."""
    return magic.run(script(params, cell), folder, gds)
