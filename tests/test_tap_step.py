"""The P taps seen by a comparator's input after the select steps from the upper to the lower tap."""

from pathlib import Path

import pytest

from tumbleslew.driver.ladder import REF_LADDER
from tumbleslew.netlist import write_cell
from tumbleslew.params import COMPARATOR_PAIR
from tumbleslew.sim import measure, ngspice

CASE = Path(__file__).parent / "cases" / "tap_step.sp"
FIGURES = ["kick_mv", "next_cycle_mv", "after_50ns_mv", "after_150ns_mv", "settled_mv"]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tap_step")
    write_cell(REF_LADDER, folder / "ladder.spice", "ref_ladder")
    write_cell(COMPARATOR_PAIR, folder / "pair.spice", "pair_cmp")
    cells = folder / "cells.spice"
    cells.write_text((folder / "ladder.spice").read_text() + (folder / "pair.spice").read_text())
    head = ngspice.header(cells, "tt", temp=27, vdd=1.8, params={"vddio": 3.3})
    return measure.figures(ngspice.run(ngspice.deck(CASE.read_text(), head), folder / "run"), FIGURES)


def test_the_step_is_seen_and_settles(built):
    # the input's charge lifts the lower tap, and the ladder recovers it
    assert built["kick_mv"] > 20
    assert abs(built["settled_mv"]) < 0.1
    assert abs(built["after_150ns_mv"]) < abs(built["after_50ns_mv"]) < abs(built["next_cycle_mv"])


# The 200 kOhm ladder left 9.1 mV here, which is row C3 of doc/design_review.rst.
def test_tap_settles_for_the_next_compare(built):
    assert abs(built["next_cycle_mv"]) < 1.0
