import pytest

import drawn

from tumbleslew.cells import CELLS, chosen, settings, value
from tumbleslew.layout.__main__ import main as layout_main
from tumbleslew.netlist.__main__ import main as netlist_main
from tumbleslew.params import LEGS_PFET, RING2_PFET


@pytest.mark.parametrize("text, expected", [
    ("5", 5), ("0.5", 0.5), ("2,3,4", (2, 3, 4)), ("4,", (4,)), ("double", "double"), ("1e-1", 0.1),
])
def test_value(text, expected):
    assert value(text) == expected


def test_signed_off_cell_unchanged():
    assert chosen("legs_pfet") == (LEGS_PFET, "legs_pfet")


def test_variant_of_a_variant_field():
    params, name = chosen("ring2_pfet", "ring_x", ["fingers=4", "ring.pitch=2", "ring.kind=single"])
    assert name == "ring_x"
    assert params.fingers == 4
    assert params.ring.pitch == 2 and params.ring.kind == "single"
    assert params.ring.space == RING2_PFET.ring.space


@pytest.mark.parametrize("texts, parameter", [
    (["weight=2,4"], "weight"),
    (["weights=3,5"], "weights"),
    (["w=wide"], "w"),
    (["w"], "set"),
    (["=5"], "set"),
    (["ring.pitch=2"], "ring"),
])
def test_bad_setting_is_named(texts, parameter):
    with pytest.raises(ValueError, match=f"^{parameter}:"):
        chosen("legs_pfet", None, texts)


def test_bad_cell_name():
    with pytest.raises(ValueError, match="^name:"):
        chosen("legs_pfet", "legs x")


def test_settings_keep_order_free():
    assert settings(["w=5", "l=1"]) == settings(["l=1", "w=5"]) == {"w": 5, "l": 1}


def test_command_lines_draw_a_variant(tmp_path, capsys):
    options = ["--name", "legs_x", "--set", "w=5", "--set", "weights=2,4,4"]
    layout_main(["legs_pfet", str(tmp_path / "legs_x.gds"), *options])
    netlist_main(["legs_pfet", str(tmp_path / "legs_x.spice"), *options])
    found = drawn.read(tmp_path / "legs_x.gds", "legs_x")
    assert found.gates == [(0.5, 5.0)] * (2 * 10 + 2)
    subckt, instances = drawn.parse((tmp_path / "legs_x.spice").read_text())
    assert subckt[1] == "legs_x" and len(instances) == 22


def test_command_line_refuses_a_bad_setting(tmp_path, capsys):
    with pytest.raises(SystemExit):
        layout_main(["legs_pfet", str(tmp_path / "x.gds"), "--set", "weights=3,5"])
    assert "weights: legs 1, 2 have odd weights" in capsys.readouterr().err


def test_every_cell_listed():
    assert set(CELLS) == {"pair_cmp", "ring_nfet", "ring2_pfet", "mirror_bias", "legs_pfet", "follower_p",
                          "bias_gen", "ref_ladder", "sensor_p", "sensor_vt", "sensor_n", "level_shift", "out_stage", "pre_driver",
                          "ctrl_shift", "tap_gate", "cmp_n", "cmp_p"}
    assert [name for name, cell in CELLS.items() if cell.build is None] == [
        "bias_gen", "ref_ladder", "sensor_p", "sensor_vt", "sensor_n", "level_shift", "out_stage", "pre_driver",
        "ctrl_shift", "tap_gate", "cmp_n", "cmp_p"]


def test_schematic_cell_has_no_layout(tmp_path, capsys):
    with pytest.raises(SystemExit):
        layout_main(["bias_gen", str(tmp_path / "bias_gen.gds")])
    assert "bias_gen has no layout yet" in capsys.readouterr().err


def test_driver_variant_from_the_command_line(tmp_path):
    netlist_main(["bias_gen", str(tmp_path / "bias_k4.spice"), "--name", "bias_k4", "--set", "ratio=4",
                  "--set", "sinks=1,2,3"])
    subckt, instances = drawn.parse((tmp_path / "bias_k4.spice").read_text())
    assert subckt[1] == "bias_k4" and subckt[-6:] == ["BIASP1", "BIASP2", "BIASP3", "BIASN1", "BIASN2", "BIASN3"]
    assert sum(nodes[:2] == ("PG", "NG") for nodes, _, _ in instances.values()) == 16


def test_sensor_variant_from_the_command_line(tmp_path):
    netlist_main(["sensor_p", str(tmp_path / "sensor_x.spice"), "--name", "sensor_x", "--set", "chain.fingers=8",
                  "--set", "reset_fingers=3"])
    subckt, instances = drawn.parse((tmp_path / "sensor_x.spice").read_text())
    assert subckt[1:] == ["sensor_x", "VDDIO", "VSS", "BIAS", "RSTB", "OUT"]
    assert sum(name.startswith("xfs") for name in instances) == 16
    assert sum(name.startswith("xrs") for name in instances) == 6


def test_sensor_variant_refuses_a_bad_chain(tmp_path, capsys):
    with pytest.raises(SystemExit):
        netlist_main(["sensor_n", str(tmp_path / "x.spice"), "--set", "chain.polarity=q"])
    assert "polarity: 'q' is not one of" in capsys.readouterr().err
