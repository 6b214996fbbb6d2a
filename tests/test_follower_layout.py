import klayout.db as db
import pytest

import drawn

from tumbleslew.layout import follower
from tumbleslew.params import FOLLOWER_P, FollowerChain

DNWELL, NWELL = (64, 18), (64, 20)

N_CHAIN = dict(polarity="n", stages=2, w=8, l=1, fingers=4, source_w=2, source_l=8, source_fingers=4,
               reference_fingers=1)

VARIANTS = {
    "follower_p": FOLLOWER_P,
    "follower_p_rail": FollowerChain(polarity="p", bulk="rail"),
    "follower_n": FollowerChain(bulk="source", **N_CHAIN),
    "follower_n_rail": FollowerChain(bulk="rail", **N_CHAIN),
}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("follower")
    done = {}

    def build(cell):
        if cell not in done:
            done[cell] = folder / f"{cell}.gds"
            follower.build(VARIANTS[cell], cell, folder / "magic", done[cell])
        return done[cell]
    return build


def polygons(gds, cell, layer):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged().count()


@pytest.mark.parametrize("cell", VARIANTS)
def test_drawn_devices_and_ports(cell, built):
    params = VARIANTS[cell]
    found = drawn.read(built(cell), cell)
    assert found.gates == sorted((device.l, device.w) for device in params.devices())
    assert found.labels == set(FollowerChain.PORTS)


@pytest.mark.parametrize("cell, layer, count", [
    ("follower_p", NWELL, FOLLOWER_P.stages + 1),
    ("follower_n", DNWELL, N_CHAIN["stages"]),
    ("follower_p_rail", NWELL, 1),
    ("follower_n_rail", DNWELL, 0),
])
def test_wells(cell, layer, count, built):
    assert polygons(built(cell), cell, layer) == count
