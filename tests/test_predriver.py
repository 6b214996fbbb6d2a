import dataclasses

import pytest

import drawn

from tumbleslew import kit
from tumbleslew.driver.predriver import PRE_DRIVER, PreDriverParams

LOGIC = {kit.model("nfet_01v8"), kit.model("pfet_01v8")}


@pytest.mark.parametrize("fields, parameter", [
    ({"base": "yes"}, "base"),
    ({"logic_l": 0.14}, "logic_l"),
    ({"logic_wn": 0.425}, "logic_wn"),
    ({"cap_l": 2.005}, "cap_l"),
    ({"buffer_l": 0.49}, "buffer_l"),
    ({"shifter": None}, "shifter"),
])
def test_bad_parameter_is_named(fields, parameter):
    with pytest.raises(ValueError, match=f"^{parameter}:"):
        dataclasses.replace(PRE_DRIVER, **fields)


def test_logic_device_is_not_a_primitive_device():
    with pytest.raises(ValueError, match="^device:"):
        kit.device("nfet_01v8")
    assert kit.model("nfet_01v8") == "sky130_fd_pr__nfet_01v8"


@pytest.fixture(scope="module", params=[True, False], ids=["base", "no_base"])
def netlist(request, tmp_path_factory):
    params = dataclasses.replace(PRE_DRIVER, base=request.param)
    return params, drawn.both_backends(params, "pre_driver", tmp_path_factory.mktemp("pre_driver"))


def test_ports(netlist):
    params, (subckt, _) = netlist
    legs = ["a", "b", "c", "0"] if params.base else ["a", "b", "c"]
    assert subckt[2:] == ["VDD", "VDDIO", "VSS", "DOUT", "PCODE1", "PCODE2", "PCODE3", "NCODE1", "NCODE2",
                          "NCODE3", "ENABLE_H", *(f"PG{leg}" for leg in legs), *(f"NG{leg}" for leg in legs)]


def test_logic_devices_sit_on_vdd_only(netlist):
    """No 1.8 V device has a terminal on VDDIO, on a leg gate or on a shifter's VDDIO side."""
    _, (_, instances) = netlist
    logic = [(name, nodes) for name, (nodes, model, _) in instances.items() if model in LOGIC]
    assert len(logic) > 20
    for name, nodes in logic:
        assert "VDDIO" not in nodes, name
        assert not any(node.startswith(("PG", "NG")) for node in nodes), name
        assert nodes[3] in ("VDD", "VSS"), name


def test_every_gate_has_a_vddio_inverter(netlist):
    params, (_, instances) = netlist
    for side in ("PG", "NG"):
        for leg in params.legs:
            drivers = {model: nodes for name, (nodes, model, _) in instances.items() if nodes[0] == f"{side}{leg}"}
            assert drivers[kit.model("pfet_g5v0d10v5")][2:] == ("VDDIO", "VDDIO")
            assert drivers[kit.model("nfet_g5v0d10v5")][2:] == ("VSS", "VSS")


def test_shifters_idle_with_every_leg_off(netlist):
    """A pull-up shifter idles low, so its gate idles at VDDIO, and a pull-down shifter idles high."""
    params, (_, instances) = netlist
    for leg in params.legs:
        assert instances[f"xpsh{leg}_hold"][0][0] == f"psh{leg}_B"
        assert instances[f"xnsh{leg}_hold"][0][0] == f"nsh{leg}_A"
