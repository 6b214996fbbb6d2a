import dataclasses

import pytest

import drawn

from tumbleslew.driver.output import OUT_STAGE, OutputStageParams
from tumbleslew.params import FingerArray

NO_BASE = OutputStageParams(
    pull_up=FingerArray(device="pfet_g5v0d10v5", w=4.5, l=0.5, weights=(4, 8, 12), dummies=1),
    pull_down=FingerArray(device="nfet_g5v0d10v5", w=2.0, l=0.5, weights=(4, 8, 12), dummies=1),
    base=False)


@pytest.mark.parametrize("fields, parameter", [
    ({"base": 1}, "base"),
    ({"pull_up": OUT_STAGE.pull_down}, "pull_up"),
    ({"pull_down": OUT_STAGE.pull_up}, "pull_down"),
    ({"pull_up": NO_BASE.pull_up}, "pull_up"),
    ({"base": False}, "pull_up"),
    ({"pull_down": None}, "pull_down"),
])
def test_bad_parameter_is_named(fields, parameter):
    with pytest.raises(ValueError, match=f"^{parameter}:"):
        dataclasses.replace(OUT_STAGE, **fields)


def test_leg_widths():
    assert [OUT_STAGE.width("up", leg) for leg in "abc0"] == [16, 32, 48, 64]
    assert [OUT_STAGE.width("down", leg) for leg in "abc0"] == [7, 14, 21, 28]
    # the enabled widths span the plan's 68 to 157 um pull-up and 29 to 65 um pull-down
    assert OUT_STAGE.width("up", "0") <= 68 and sum(OUT_STAGE.width("up", leg) for leg in "abc0") >= 157
    assert OUT_STAGE.width("down", "0") <= 29 and sum(OUT_STAGE.width("down", leg) for leg in "abc0") >= 65


@pytest.mark.parametrize("params, gates", [
    (OUT_STAGE, ["PGa", "PGb", "PGc", "PG0", "NGa", "NGb", "NGc", "NG0"]),
    (NO_BASE, ["PGa", "PGb", "PGc", "NGa", "NGb", "NGc"]),
])
def test_every_leg_drives_the_pad(params, gates, tmp_path):
    subckt, instances = drawn.both_backends(params, "out_stage", tmp_path)
    assert subckt[2:] == ["VDDIO", "VSS", "PAD", *gates]
    widths = {}
    for name, (nodes, model, values) in instances.items():
        drain, gate, source, bulk = nodes
        rail = "VDDIO" if "pfet" in model else "VSS"
        assert (source, bulk) == (rail, rail), name
        if gate == rail:
            assert drain == rail, f"{name} is a dummy with its drain off the rail"
            continue
        assert drain == "PAD" and gate in gates, name
        assert float(values["l"].strip("'")) == 0.5
        widths[gate] = widths.get(gate, 0) + float(values["w"].strip("'"))
    side = {"P": "up", "N": "down"}
    assert widths == {gate: params.width(side[gate[0]], gate[2:]) for gate in gates}
