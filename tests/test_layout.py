import klayout.db as db
import pytest

from tumbleslew.layout import magic, pair
from tumbleslew.params import COMPARATOR_PAIR, PairParams

POLY, DIFF, MET1_LABEL, MET1_PIN = (66, 20), (65, 20), (68, 5), (68, 16)

VARIANTS = {
    "pair_cmp": COMPARATOR_PAIR,
    "pair_p": PairParams(device="pfet_g5v0d10v5", w=3, l=1, fingers=4, rows=1, dummies=2),
    "pair_small": PairParams(device="nfet_g5v0d10v5", w=1, l=0.5, fingers=4, rows=2, dummies=0),
}


def region(layout, cell, pair_):
    return db.Region(cell.begin_shapes_rec(layout.layer(*pair_)))


@pytest.mark.parametrize("cell", VARIANTS)
def test_drawn_fingers_and_ports(cell, tmp_path):
    params = VARIANTS[cell]
    gds = tmp_path / f"{cell}.gds"
    pair.build(params, cell, tmp_path / "magic", gds)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    assert top is not None

    gates = (region(layout, top, POLY) & region(layout, top, DIFF)).merged()
    assert gates.count() == 2 * params.fingers + 2 * params.dummies * params.rows
    widths = {round(polygon.bbox().width() * layout.dbu, 3) for polygon in gates.each()}
    assert widths == {params.l}
    heights = {round(polygon.bbox().height() * layout.dbu, 3) for polygon in gates.each()}
    assert heights == {params.w}

    labels = set()
    for layer in (MET1_LABEL, MET1_PIN):
        for shape in top.shapes(layout.layer(*layer)).each():
            if shape.is_text():
                labels.add(shape.text.string)
    assert labels == set(PairParams.PORTS)


def test_cell_name_must_start_with_pair():
    with pytest.raises(ValueError, match="^cell:"):
        pair.script(COMPARATOR_PAIR, cell="cmp_pair")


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
