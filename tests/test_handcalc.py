import math
import re
from pathlib import Path

import pytest

from tumbleslew.sim import handcalc

CASES = Path(__file__).parent / "cases"
BINS = CASES / "handcalc_bins.spice"
LIBRARY = CASES / "handcalc.lib.spice"
DEVICE = "pfet_g5v0d10v5"


# bin pick

@pytest.mark.parametrize("case", ["handcalc_bins.spice", "handcalc_bins_reversed.spice"])
@pytest.mark.parametrize("w, l, chosen", [
    (4.0, 1.0, "short_model.1"),
    (4.0, 1.5, "short_model.1"),
    (4.0, 2.0, "short_model.2"),
    (3.0, 3.9, "short_model.2"),
])
def test_bin_follows_size_not_order(case, w, l, chosen):
    assert handcalc.bin_card(CASES / case, DEVICE, w, l).name == chosen


@pytest.mark.parametrize("w, l", [(4.0, 0.5), (4.0, 4.0), (2.0, 1.5), (7.0, 1.5)])
def test_size_outside_every_bin_fails(w, l):
    with pytest.raises(handcalc.CardError, match="no bin"):
        handcalc.bin_card(BINS, DEVICE, w, l)


def test_overlapping_bins_fail():
    assert handcalc.bin_card(CASES / "handcalc_overlap.spice", "nfet_g5v0d10v5", 4.0, 1.2).name == "wide_model.1"
    with pytest.raises(handcalc.CardError, match="wide_model.1, wide_model.2 .* all hold"):
        handcalc.bin_card(CASES / "handcalc_overlap.spice", "nfet_g5v0d10v5", 4.0, 1.8)


# reading

def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        handcalc.bin_card(tmp_path / "models_fet.spice", DEVICE, 4.0, 2.0)
    with pytest.raises(FileNotFoundError):
        handcalc.model_file(DEVICE, library=tmp_path / "sky130.lib.spice")


def test_missing_subcircuit_fails():
    with pytest.raises(handcalc.CardError, match="no subcircuit sky130_fd_pr__nfet_g5v0d10v5"):
        handcalc.model_cards(BINS, "nfet_g5v0d10v5")


def test_missing_parameter_fails():
    card = handcalc.bin_card(BINS, DEVICE, 4.0, 1.5)
    with pytest.raises(handcalc.CardError, match="short_model.1 .* has no nfactor"):
        card.number("nfactor")
    with pytest.raises(handcalc.CardError, match="has no nfactor"):
        card.binned("nfactor", 4.0, 1.5)


@pytest.mark.parametrize("key, text", [("k1", "0.6.1"), ("k2", "{0.02+sw_k2}")])
def test_garbled_value_fails(key, text):
    card = handcalc.bin_card(BINS, DEVICE, 4.0, 3.0)
    with pytest.raises(handcalc.CardError, match=re.escape(f"{key} = {text} ")):
        card.number(key)


def test_file_is_found_from_section():
    assert handcalc.model_file(DEVICE, library=LIBRARY) == BINS
    assert handcalc.model_file("nfet_g5v0d10v5", library=LIBRARY) == CASES / "handcalc_overlap.spice"
    with pytest.raises(handcalc.CardError, match="in 2 files"):
        handcalc.model_file(DEVICE, "twice", library=LIBRARY)
    with pytest.raises(handcalc.CardError, match="in 0 files"):
        handcalc.model_file(DEVICE, "none", library=LIBRARY)


# values

def test_binned_in_metres_with_lint():
    card = handcalc.bin_card(BINS, DEVICE, 4.0, 1.5)
    assert card.effective(4.0, 1.5) == pytest.approx((4e-6, 1.4e-6))
    assert card.binned("vth0", 4.0, 1.5) == pytest.approx(-1.1 + 1e-7 / 1.4e-6)
    shifted = {"sw_polycd": 1e-8, "sw_activecd": 0.0}
    assert card.binned("vth0", 4.0, 1.5, shifted) == pytest.approx(-1.1 + 1e-7 / 1.42e-6)


def test_binned_in_microns_by_default():
    card = handcalc.bin_card(BINS, DEVICE, 4.0, 3.0)
    assert card.binned("vth0", 4.0, 3.0) == pytest.approx(-0.9 - 0.2 / 3.0)
    assert handcalc.threshold(card, 4.0, 3.0) == pytest.approx(0.9 + 0.2 / 3.0)


def test_square_law_overdrive():
    card = handcalc.bin_card(BINS, DEVICE, 4.0, 1.5)
    capacitance = 3.9 * 8.8541878128e-12 / 1.2e-8
    assert handcalc.oxide_capacitance(card) == pytest.approx(capacitance)
    assert handcalc.overdrive(card, 4.0, 1.5, 1e-6) == pytest.approx(math.sqrt(2e-6 / (2e-2 * capacitance * 4 / 1.4)))
