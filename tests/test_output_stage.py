import dataclasses
from pathlib import Path

import pytest

import drawn

from tumbleslew.driver import code_table
from tumbleslew.driver.output import OUT_STAGE, OutputStageParams
from tumbleslew.params import FingerArray
from tumbleslew.sim import handcalc, measure, slewfit

CASES = Path(__file__).parent / "cases"
VDDIO = 3.3
LOAD = 20e-12

# the code sweep at tt that these tests read is shared with tests/test_code_study.py on one worker
pytestmark = pytest.mark.xdist_group("code_sweep_tt")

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
    names = [f"{edge}_slew_{code}" for edge in ("rise", "fall") for code in range(8)] + ["p1b_share"]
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


def p1b_share(netlist):
    """(W_b + W_0) / W_0 of the pull-up legs in a netlist of the stage."""
    widths = code_table.leg_widths(netlist)
    missing = [gate for gate in ("PGb", "PG0") if gate not in widths]
    if missing:
        raise code_table.TableError(f"{netlist}: no pull-up leg on {' or '.join(missing)}")
    return (widths["PGb"] + widths["PG0"]) / widths["PG0"]


def test_p1b_share_against_the_leg_widths(swept, code_sweep):
    """Every finger is the same device, so code 2 over code 0 is the ratio of their pull-up widths.

    The tolerance is a fifth of the step from the drawn legs (1.20) to P1b at half width (1.10).
    """
    figures, _, _ = swept
    _, _, folder = code_sweep("tt", 27.0, VDDIO)
    hand = p1b_share(folder / "out_stage.spice")
    assert hand == pytest.approx((OUT_STAGE.width("up", "b") + OUT_STAGE.width("up", "0")) / OUT_STAGE.width("up", "0"))
    simulated = figures["rise_slew_2"] / figures["rise_slew_0"]
    assert figures["p1b_share"] == pytest.approx(simulated, rel=1e-6)
    assert simulated == pytest.approx(hand, abs=0.02)


def test_p1b_share_of_a_netlist():
    assert p1b_share(CASES / "code_table" / "stage_binary.spice") == pytest.approx(1.5)


@pytest.mark.parametrize("name, gate", [("stage_no_pgb", "PGb"), ("stage_no_pg0", "PG0")])
def test_p1b_share_needs_both_legs(name, gate):
    with pytest.raises(code_table.TableError, match=f"no pull-up leg on {gate}$"):
        p1b_share(CASES / f"{name}.spice")
