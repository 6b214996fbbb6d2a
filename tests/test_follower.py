from pathlib import Path

import pytest

from tumbleslew.netlist import write_cell
from tumbleslew.params import FOLLOWER_P
from tumbleslew.sim import handcalc, measure, ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "follower.sp"
FIGURES = ["out_v", "out_op_v", "settle_mv", "s1_v", "headroom_v"]
BIAS_CURRENT = 1e-6


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("follower")
    netlist = folder / "follower_p.spice"
    write_cell(FOLLOWER_P, netlist, "follower_p")
    head = ngspice.header(netlist, "tt", temp=27, vdd=3.3)
    return measure.figures(ngspice.run(ngspice.deck(BENCH.read_text(), head), folder / "run"), FIGURES)


@pytest.fixture(scope="module")
def card():
    return handcalc.bin_card(handcalc.model_file(FOLLOWER_P.device), FOLLOWER_P.device, FOLLOWER_P.w, FOLLOWER_P.l)


def test_bench_settles(typical):
    assert abs(typical["settle_mv"]) < 0.1
    assert typical["out_v"] == pytest.approx(typical["out_op_v"], abs=1e-4)
    assert typical["headroom_v"] == pytest.approx(3.3 - typical["out_v"], abs=1e-6)
    assert typical["s1_v"] == pytest.approx(typical["out_v"] / FOLLOWER_P.stages, rel=0.02)


def test_output_matches_hand_calculation(typical, card):
    w, l = FOLLOWER_P.w, FOLLOWER_P.l
    current = BIAS_CURRENT * FOLLOWER_P.ratio / FOLLOWER_P.fingers

    # At 1 uA a 4/2 follower runs at an inversion coefficient near 4, on the strong side of
    # moderate inversion, so the square law is the closer of the two simple forms.
    stage = handcalc.threshold(card, w, l) + handcalc.overdrive(card, w, l, current)
    assert typical["out_v"] == pytest.approx(FOLLOWER_P.stages * stage, rel=0.10)


# ngspice takes the bin below a length on a bin edge, phv_model.25 for the followers' 2 um, where
# the half-open rule takes phv_model.24. The continuous models meet at the edge, so either serves.
def test_bins_meet_at_follower_length(card):
    below = handcalc.bin_card(card.path, FOLLOWER_P.device, FOLLOWER_P.w, FOLLOWER_P.l * (1 - 1e-6))
    assert below.name != card.name
    for key in ("vth0", "u0"):
        assert below.binned(key, FOLLOWER_P.w, FOLLOWER_P.l) == pytest.approx(
            card.binned(key, FOLLOWER_P.w, FOLLOWER_P.l), rel=1e-3)
