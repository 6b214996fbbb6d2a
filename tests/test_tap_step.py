"""The P taps seen by a comparator's input after the select steps from the upper to the lower tap."""

import dataclasses
from pathlib import Path

import pytest

from tumbleslew.driver.ladder import REF_LADDER
from tumbleslew.netlist import write_cell
from tumbleslew.params import COMPARATOR_PAIR
from tumbleslew.sim import measure, ngspice

CASE = Path(__file__).parent / "cases" / "tap_step.sp"
FIGURES = ["kick_mv", "next_cycle_mv", "after_50ns_mv", "after_150ns_mv", "settled_mv"]

# the same segments and area at a quarter of the resistance, with a switch four times as wide
LOW_LADDER = dataclasses.replace(REF_LADDER, w=2.85, total=50e3, switch_fingers=40, switch_resistance=18.0)


def step(ladder, folder):
    write_cell(ladder, folder / "ladder.spice", "ref_ladder")
    write_cell(COMPARATOR_PAIR, folder / "pair.spice", "pair_cmp")
    cells = folder / "cells.spice"
    cells.write_text((folder / "ladder.spice").read_text() + (folder / "pair.spice").read_text())
    head = ngspice.header(cells, "tt", temp=27, vdd=1.8, params={"vddio": 3.3})
    return measure.figures(ngspice.run(ngspice.deck(CASE.read_text(), head), folder / "run"), FIGURES)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return step(REF_LADDER, tmp_path_factory.mktemp("tap_step"))


def test_the_step_is_seen_and_settles(built):
    # the input's charge lifts the lower tap, and the ladder recovers it
    assert built["kick_mv"] > 20
    assert abs(built["settled_mv"]) < 0.1
    assert abs(built["after_150ns_mv"]) < abs(built["after_50ns_mv"]) < abs(built["next_cycle_mv"])


@pytest.mark.xfail(strict=True, reason="listed miss: with the 200 kOhm ladder the lower P tap is still 9.1 mV "
                                       "high 25 ns after the select step at tt (2.7 mV after 50 ns), so a compare "
                                       "in the next 20 MHz cycle reads it wrong; see doc/design_review.rst, row C3")
def test_tap_settles_for_the_next_compare(built):
    assert abs(built["next_cycle_mv"]) < 1.0


def test_a_quarter_of_the_resistance_settles_for_the_next_compare(tmp_path):
    """The fix that row C3 proposes, measured on the same case."""
    assert sum(LOW_LADDER.areas()) == pytest.approx(sum(REF_LADDER.areas()), rel=0.02)
    found = step(LOW_LADDER, tmp_path)
    assert found["kick_mv"] > 20
    assert abs(found["next_cycle_mv"]) < 1.0
