import dataclasses

import pytest

import drawn

from tumbleslew.driver.comparators import CMP_N, CMP_P, ComparatorParams
from tumbleslew.params import PairParams


@pytest.mark.parametrize("fields, parameter", [
    ({"polarity": "x"}, "polarity"),
    ({"pair": CMP_P.pair}, "pair"),
    ({"pair": "pair_cmp"}, "pair"),
    ({"load_w": 0.5}, "load_w"),
    ({"load_l": 0.49}, "load_l"),
    ({"load_units": 0}, "load_units"),
    ({"tail_fingers": 1.5}, "tail_fingers"),
    ({"reference_w": 0.41}, "reference_w"),
    ({"inverter_wn": 0.41}, "inverter_wn"),
    ({"reset_l": 0.49}, "reset_l"),
    ({"buffer_lp": 0.505}, "buffer_lp"),
])
def test_bad_parameter_is_named(fields, parameter):
    with pytest.raises(ValueError, match=f"^{parameter}:"):
        dataclasses.replace(CMP_N, **fields)


def test_least_widths_are_taken():
    assert dataclasses.replace(CMP_P, inverter_wn=0.42, reference_w=0.42).inverter_wn == 0.42


def test_pair_of_the_other_polarity_is_refused():
    with pytest.raises(ValueError, match="^pair:"):
        ComparatorParams(polarity="p", pair=PairParams())


def test_tail_ratio_follows_the_widths():
    assert CMP_N.tail_ratio == CMP_P.tail_ratio == 20
    assert dataclasses.replace(CMP_N, reference_w=8.0).tail_ratio == 10


@pytest.mark.parametrize("params, cell", [(CMP_N, "cmp_n"), (CMP_P, "cmp_p")])
def test_both_netlisters_write_the_ports_and_every_device(params, cell, tmp_path):
    subckt, instances = drawn.both_backends(params, cell, tmp_path)
    assert subckt[2:] == list(ComparatorParams.PORTS)
    assert len(instances) == len(params.devices())


def test_clock_inverter_only_in_the_pmos_comparator():
    names = {device.name for device in CMP_P.devices()}
    assert {"clkp", "clkn"} <= names
    assert not {"clkp", "clkn"} & {device.name for device in CMP_N.devices()}
    clkn = next(device for device in CMP_P.devices() if device.name == "clkn")
    assert (clkn.w, clkn.l) == (CMP_P.inverter_wn, CMP_P.clock_l)
