import dataclasses

import pytest

import drawn

from tumbleslew.driver.output import OUT_STAGE, OutputStageParams
from tumbleslew.params import FingerArray
from tumbleslew.sim import handcalc, measure, slewfit

VDDIO = 3.3
LOAD = 20e-12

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
    assert [OUT_STAGE.width("up", leg) for leg in "abc0"] == [8, 16, 32, 80]
    assert [OUT_STAGE.width("down", leg) for leg in "abc0"] == [3.5, 7, 14, 35]
    # super-increasing switched legs, so every step of the code adds width
    for side in ("up", "down"):
        a, b, c = (OUT_STAGE.width(side, leg) for leg in "abc")
        assert a < b and a + b < c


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


# the code sweep at tt, 27 C, 3.3 V on the schematics

@pytest.fixture(scope="module")
def swept(code_sweep):
    log, raw, folder = code_sweep("tt", 27.0, VDDIO)
    names = [f"{edge}_slew_{code}" for edge in ("rise", "fall") for code in range(8)]
    _, stage = drawn.parse((folder / "out_stage.spice").read_text())
    return measure.figures(log, names), raw, stage


@pytest.mark.parametrize("edge, code, window", [
    ("rise", 0, (0, 50e-9)),
    ("fall", 7, (750e-9, 800e-9)),
    ("rise", 7, (700e-9, 750e-9)),
    ("fall", 0, (50e-9, 100e-9)),
])
def test_slew_fit_agrees_with_the_bench(swept, edge, code, window):
    figures, raw, _ = swept
    fitted = slewfit.fit(raw, "pad", 0, VDDIO, edge, *window)
    assert fitted.slew == pytest.approx(figures[f"{edge}_slew_{code}"], rel=0.02)


def test_all_legs_against_the_cards(swept):
    """Every leg on: 20 pF over the legs' current from the kit's cards, taken across the 20-80 % band."""
    figures, _, stage = swept
    section = handcalc.section_parameters("tt")
    for edge, array in (("rise", OUT_STAGE.pull_up), ("fall", OUT_STAGE.pull_down)):
        device = handcalc.transistor(array.device, drawn.finger(stage, array.device), section, "tt", 27)
        estimate = handcalc.band_slew(device, 2 * sum(array.weights), VDDIO, edge, LOAD)
        assert figures[f"{edge}_slew_7"] == pytest.approx(estimate, rel=0.25)
