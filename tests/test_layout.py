import klayout.db as db
import pytest

import drawn

from tumbleslew.layout import magic, pair, rows
from tumbleslew.params import COMPARATOR_PAIR, PairParams

VARIANTS = {
    "pair_cmp": COMPARATOR_PAIR,
    "pair_p": PairParams(device="pfet_g5v0d10v5", w=3, l=1, fingers=4, rows=1, dummies=2),
    "pair_small": PairParams(device="nfet_g5v0d10v5", w=1, l=0.5, fingers=4, rows=2, dummies=0),
}


@pytest.mark.parametrize("cell", VARIANTS)
def test_drawn_fingers_and_ports(cell, tmp_path):
    params = VARIANTS[cell]
    gds = tmp_path / f"{cell}.gds"
    pair.build(params, cell, tmp_path / "magic", gds)
    found = drawn.read(gds, cell)
    assert len(found.gates) == 2 * params.fingers + 2 * params.dummies * params.rows
    assert set(found.gates) == {(params.l, params.w)}
    assert found.labels == set(PairParams.PORTS)


def test_pair_takes_any_cell_name():
    drawn_script = pair.script(COMPARATOR_PAIR, cell="cmp_pair")
    assert drawn_script.cell == "cmp_pair"
    assert "load cmp_pair_row0 -silent" in drawn_script.lines


def test_length_off_the_grid():
    with pytest.raises(ValueError, match="^l:"):
        pair.script(PairParams(w=5, l=2.005), cell="pair_x")


def test_magic_fails_loudly(tmp_path):
    script = magic.Script("pair_bad")
    script.add("no_such_command 1 2")
    with pytest.raises(RuntimeError, match="magic failed"):
        magic.run(script, tmp_path, tmp_path / "pair_bad.gds")


def test_wire_must_be_straight():
    with pytest.raises(ValueError, match="not straight"):
        magic.Script("pair_x").wire("m1", 0, 0, 100, 100, 300)


# The generator's own n-well makes a PMOS row's cell larger than its fingers, and the row must
# still land with its gates where the stubs are drawn.
@pytest.mark.parametrize("device", ["nfet_g5v0d10v5", "pfet_g5v0d10v5"])
def test_gates_land_under_their_stubs(device, tmp_path):
    spec = rows.FingerRow(2.0, 0.5, ("G",) * 3, ("S", "D", "S", "D"))
    built = rows.draw("rowcheck", device, [spec], ("G", "S", "D", "B"), bulk="B")
    gds = tmp_path / "rowcheck.gds"
    magic.run(built.script, tmp_path / "magic", gds)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("rowcheck")
    poly = db.Region(top.begin_shapes_rec(layout.layer(66, 20)))
    diffusion = db.Region(top.begin_shapes_rec(layout.layer(65, 20)))
    centres = sorted(gate.bbox().center().x for gate in (poly & diffusion).merged().each())
    row = rows.Row(2000, 500, 3)
    assert centres == [row.gate_x(finger) for finger in range(3)]
