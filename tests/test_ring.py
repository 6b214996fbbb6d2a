import json

import pytest

import drawn

from tumbleslew.layout import magic, pair, ring, ringcheck
from tumbleslew.params import COMPARATOR_PAIR, RING2_PFET, RING_NFET, RingedDevice, RingParams


@pytest.mark.parametrize("pitch", [0.8, 1.0, 1.37, 2.0])
@pytest.mark.parametrize("size", [(7330, 12110), (1330, 1340), (2330, 2120)])
def test_contacts_no_further_apart_than_pitch(pitch, size):
    drawn = ring.Ring("inner", "p", "VSS", (0, 0, *size), 530)
    points = ring.contacts(drawn, round(pitch * 1000))
    x0, y0, x1, y1 = drawn.centreline
    for x, y in points:
        assert x % magic.GRID == 0 and y % magic.GRID == 0
        assert x in (x0, x1) or y in (y0, y1)
    for corner in ((x0, y0), (x0, y1), (x1, y0), (x1, y1)):
        assert corner in points
    bottom = sorted(x for x, y in points if y == y0)
    left = sorted(y for x, y in points if x == x0)
    gaps = [b - a for a, b in zip(bottom, bottom[1:])] + [b - a for a, b in zip(left, left[1:])]
    assert max(gaps) <= pitch * 1000
    # mcon spacing (0.19 um) is the tighter of the two contacts
    assert min(gaps) >= 360


def test_double_ring_lies_outside_the_single():
    box = (0, 0, 4000, 6000)
    single = ring.layout(box, RingParams(kind="single"))
    double = ring.layout(box, RingParams(kind="double", net="VSS", supply="VDDIO"))
    assert [(one.name, one.tap, one.net) for one in double] == [("inner", "p", "VSS"), ("outer", "n", "VDDIO")]
    assert single[0] == double[0]
    inner, outer = double
    gap = inner.box[0] - outer.box[0] - outer.width
    assert gap == ring.WELL_SPACE + ring.WELL_ENCLOSURE
    assert single[0].box == (-1530, -1530, 5530, 7530)


@pytest.mark.parametrize("fields, parameter", [
    ({"kind": "triple"}, "kind"),
    ({"width": 0.4}, "width"),
    ({"pitch": 2.01}, "pitch"),
    ({"pitch": 0.79}, "pitch"),
    ({"space": 0.2}, "space"),
    ({"net": "V SS"}, "net"),
    ({"kind": "double", "supply": "VSS"}, "supply"),
])
def test_bad_ring_parameter_is_named(fields, parameter):
    with pytest.raises(ValueError, match=f"^{parameter}:"):
        RingParams(**fields)


@pytest.mark.parametrize("fields, parameter", [
    ({"device": "nokit"}, "device"),
    ({"fingers": 0}, "fingers"),
    ({"l": 0.3}, "l"),
    ({"ring": "single"}, "ring"),
])
def test_bad_ringed_device_is_named(fields, parameter):
    with pytest.raises(ValueError, match=f"^{parameter}:"):
        RingedDevice(**fields)


def test_off_grid_width_is_named():
    with pytest.raises(ValueError, match="^width:"):
        ring.layout((0, 0, 1000, 1000), RingParams(width=0.535))


@pytest.mark.parametrize("params, ports", [
    (RING_NFET, ("D", "G", "S", "VSS")),
    (RING2_PFET, ("D", "G", "S", "B", "VSS", "VDDIO")),
])
def test_ringed_device_nets(params, ports):
    assert params.ports == ports
    for device in params.devices():
        assert {device.drain, device.source} == {"D", "S"}
        assert device.bulk == ("VSS" if params.polarity == "n" else "B")


@pytest.mark.parametrize("params, cell", [(RING_NFET, "ring_nfet"), (RING2_PFET, "ring2_pfet")])
def test_drawn_rings_pass_the_ring_check(params, cell, tmp_path):
    gds = tmp_path / f"{cell}.gds"
    ring.build_device(params, cell, tmp_path / "magic", gds)
    written = json.loads(ring.rings_path(gds).read_text())
    assert written["cell"] == cell
    assert [entry["net"] for entry in written["rings"]] == list(params.ring.nets)
    assert ringcheck.check(gds) == []

    found = drawn.read(gds, cell)
    assert found.labels == set(params.ports)
    assert found.gates == [(params.l, params.w)] * params.fingers


def test_ring_around_the_pair(tmp_path):
    # any block of the library can be ringed: here the comparator pair with its own taps, whose
    # p+ ring must sit on BULK, because the pair's taps and the ring share the substrate
    script = pair.script(COMPARATOR_PAIR, "pair_ringed")
    params = RingParams(kind="double", pitch=2.0, net="BULK", supply="VDDIO")
    drawn = ring.surround(script, script.extent, params, len(COMPARATOR_PAIR.ports) + 1)
    gds = tmp_path / "pair_ringed.gds"
    magic.run(script, tmp_path / "magic", gds)
    ring.write_rings(ring.rings_path(gds), "pair_ringed", drawn)
    assert ringcheck.check(gds) == []
