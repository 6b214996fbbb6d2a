import pytest

from tumbleslew.params import COMPARATOR_PAIR, PairParams


def test_comparator_pair_builds():
    pair = PairParams(device="nfet_g5v0d10v5", w=5.0, l=2.0, fingers=8, rows=2, dummies=1)
    assert pair == COMPARATOR_PAIR
    assert pair.gate_area == pytest.approx(80.0)
    for row in range(pair.rows):
        roles = [finger.role for finger in pair.row(row)]
        assert len(roles) == 10
        assert roles.count("a") == roles.count("b") == 4
        assert len(pair.diffusions(row)) == 11


@pytest.mark.parametrize("fields, parameter", [
    ({"w": -5.0}, "w"),
    ({"w": 0.2}, "w"),
    ({"l": 0.15}, "l"),
    ({"w": "5"}, "w"),
    ({"fingers": 7, "rows": 1}, "fingers"),
    ({"fingers": 8, "rows": 3}, "fingers"),
    ({"fingers": 6, "rows": 1}, "rows"),
    ({"device": "nokit"}, "device"),
    ({"fingers": 8.0}, "fingers"),
    ({"rows": 2.5}, "rows"),
    ({"dummies": True}, "dummies"),
    ({"dummies": -1}, "dummies"),
])
def test_bad_parameter_is_named(fields, parameter):
    with pytest.raises(ValueError, match=f"^{parameter}:"):
        PairParams(**fields)
