import dataclasses
from pathlib import Path

import pytest

import drawn

from tumbleslew.driver.shifters import LEVEL_SHIFT, ShifterParams
from tumbleslew.netlist import write_cell
from tumbleslew.sim import measure, ngspice

CASES = Path(__file__).parent / "cases"
VDD = 1.8


@pytest.mark.parametrize("fields, parameter", [
    ({"idle": "middle"}, "idle"),
    ({"pull_w": 0.41}, "pull_w"),
    ({"pull_l": 0.505}, "pull_l"),
    ({"cross_l": 0.49}, "cross_l"),
    ({"out_wp": 0.3}, "out_wp"),
    ({"pull_fingers": 0}, "pull_fingers"),
    ({"enable_fingers": 1.5}, "enable_fingers"),
])
def test_bad_parameter_is_named(fields, parameter):
    with pytest.raises(ValueError, match=f"^{parameter}:"):
        dataclasses.replace(LEVEL_SHIFT, **fields)


@pytest.mark.parametrize("idle, held", [("low", "B"), ("high", "A")])
def test_hold_device_sits_on_the_idle_side(idle, held, tmp_path):
    subckt, instances = drawn.both_backends(ShifterParams(idle=idle), "level_shift", tmp_path)
    assert subckt[2:] == list(ShifterParams.PORTS)
    assert instances["xhold"][0] == (held, "ENB", "VSS", "VSS")
    # every pull-down reaches VSS only through an ENABLE_H device
    for name, (nodes, _, _) in instances.items():
        if name.startswith("xpd"):
            assert nodes[2] in ("AF", "BF")
        if name.startswith("xen"):
            assert nodes[1:3] == ("ENABLE_H", "VSS")


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("shifters")
    write_cell(LEVEL_SHIFT, folder / "low.spice", "level_shift")
    write_cell(ShifterParams(idle="high"), folder / "high.spice", "level_shift_high")
    combined = folder / "cells.spice"
    combined.write_text((folder / "low.spice").read_text() + (folder / "high.spice").read_text())
    return combined


def operating_point(cells, folder, corner, temp, vddio, vin, vinb, enable):
    head = ngspice.header(cells, corner, temp=temp, vdd=VDD, params={"vddio": vddio})
    deck = (CASES / "shifter_op.sp").read_text()
    deck = deck.replace("{vin}", str(vin)).replace("{vinb}", str(vinb)).replace("{venable}", str(enable))
    return measure.figures(ngspice.run(ngspice.deck(deck, head), folder), ["out_v", "outh_v", "idle_na"])


@pytest.mark.parametrize("vin, vinb, out", [(VDD, 0, 3.3), (0, VDD, 0)])
def test_shifts_up_when_enabled(cells, tmp_path, vin, vinb, out):
    found = operating_point(cells, tmp_path, "tt", 27, 3.3, vin, vinb, 3.3)
    assert found["out_v"] == pytest.approx(out, abs=1e-3)
    assert found["outh_v"] == pytest.approx(out, abs=1e-3)


@pytest.mark.parametrize("vin, vinb", [(0, 0), (VDD, 0), (0, VDD), (VDD, VDD)])
def test_enable_low_holds_the_idle_level(cells, tmp_path, vin, vinb):
    """Whatever VDD and the core drive, ENABLE_H low gives each cell its idle output and no current."""
    found = operating_point(cells, tmp_path, "tt", 27, 3.3, vin, vinb, 0)
    assert found["out_v"] == pytest.approx(0, abs=1e-3)
    assert found["outh_v"] == pytest.approx(3.3, abs=1e-3)
    assert 0 <= found["idle_na"] < 1


def test_pull_down_outdrives_the_cross_pair_at_fs_cold(cells, tmp_path):
    """At fs, -40 C, 3.63 V a pull-down on VDD must sink twice the current of the cross-coupled PMOS."""
    head = ngspice.header(cells, "fs", temp=-40, vdd=VDD, params={"vddio": 3.63})
    log = ngspice.run(ngspice.deck((CASES / "shifter_ratio.sp").read_text(), head), tmp_path)
    found = measure.figures(log, ["pull_ua", "cross_ua", "ratio"])
    assert found["ratio"] == pytest.approx(found["pull_ua"] / found["cross_ua"], rel=1e-4)
    assert found["ratio"] >= 2


def test_edges_at_fs_cold(cells, tmp_path):
    """Both edges into 20 fF at fs, -40 C, 3.63 V, then ENABLE_H low holds both idle levels as IN rises."""
    head = ngspice.header(cells, "fs", temp=-40, vdd=VDD, params={"vddio": 3.63})
    log = ngspice.run(ngspice.deck((CASES / "shifter_edges.sp").read_text(), head), tmp_path)
    found = measure.figures(log, ["rise_ns", "fall_ns", "out_end", "outh_end"])
    assert 0 < found["rise_ns"] < 2
    assert 0 < found["fall_ns"] < 2
    assert found["out_end"] == pytest.approx(0, abs=1e-3)
    assert found["outh_end"] == pytest.approx(3.63, abs=1e-3)
