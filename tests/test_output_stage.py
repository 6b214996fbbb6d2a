import dataclasses
from pathlib import Path

import numpy
import pytest

import drawn

from tumbleslew import kit
from tumbleslew.driver.output import OUT_STAGE, OutputStageParams
from tumbleslew.driver.predriver import PRE_DRIVER
from tumbleslew.netlist import write_cell
from tumbleslew.params import FingerArray
from tumbleslew.sim import handcalc, measure, ngspice, slewfit

BENCH = Path(__file__).resolve().parents[1] / "benches" / "code_sweep.sp"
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
    assert [OUT_STAGE.width("up", leg) for leg in "abc0"] == [16, 32, 64, 64]
    assert [OUT_STAGE.width("down", leg) for leg in "abc0"] == [7, 14, 28, 28]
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


# the code sweep at tt, 27 C, 3.3 V on the schematics

@pytest.fixture(scope="module")
def swept(tmp_path_factory):
    folder = tmp_path_factory.mktemp("code_sweep")
    write_cell(PRE_DRIVER, folder / "pre_driver.spice", "pre_driver")
    write_cell(OUT_STAGE, folder / "out_stage.spice", "out_stage")
    cells = folder / "cells.spice"
    cells.write_text((folder / "pre_driver.spice").read_text() + (folder / "out_stage.spice").read_text())
    head = ngspice.header(cells, "tt", temp=27, vdd=1.8, params={"vddio": VDDIO})
    log = ngspice.run(ngspice.deck(BENCH.read_text(), head), folder / "run")
    names = [f"{edge}_slew_{code}" for edge in ("rise", "fall") for code in range(8)]
    _, stage = drawn.parse((folder / "out_stage.spice").read_text())
    return measure.figures(log, names), folder / "run" / "code_sweep.raw", stage


@pytest.mark.parametrize("edge, code, window", [
    pytest.param("rise", 0, (0, 50e-9), marks=pytest.mark.xfail(
        strict=True, reason="listed miss: the base leg's rise bends in its band, and the fit reads 0.391 V/ns "
                            "against the bench's 0.381 (it was within 2 % before the pre-driver's gate capacitors)")),
    ("fall", 7, (750e-9, 800e-9)),
    pytest.param("rise", 7, (700e-9, 750e-9), marks=pytest.mark.xfail(
        strict=True, reason="listed miss: the pull-up legs leave saturation as the pad rises, so the rise bends "
                            "in its band, and the fit reads 1.074 V/ns against the bench's 1.043")),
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
    pads = numpy.linspace(0.2 * VDDIO, 0.8 * VDDIO, 61)
    for edge, array, vds in (("rise", OUT_STAGE.pull_up, VDDIO - pads), ("fall", OUT_STAGE.pull_down, pads)):
        # one leg finger's size and diffusion as the netlist writes them
        given = next(values for nodes, model, values in stage.values()
                     if nodes[0] == "PAD" and model == kit.model(array.device))
        device = handcalc.transistor(array.device, {key: given[key].strip("'") for key in ("w", "l", "nrd", "nrs")},
                                     section, "tt", 27)
        fingers = 2 * sum(array.weights)
        current = numpy.array([fingers * handcalc.drain_current(device, VDDIO, value) for value in vds])
        estimate = 0.6 * VDDIO / numpy.trapezoid(LOAD / current, pads) * 1e-9
        assert figures[f"{edge}_slew_7"] == pytest.approx(estimate, rel=0.25)
