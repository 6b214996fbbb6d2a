import dataclasses
from pathlib import Path

import pytest

import drawn

from tumbleslew import kit
from tumbleslew.cells import chosen
from tumbleslew.driver.control import CTRL_SHIFT, TAP_GATE, ControlShifterParams, TapGateParams
from tumbleslew.driver.shifters import ShifterParams
from tumbleslew.netlist import write_cell
from tumbleslew.sim import measure, ngspice

CASES = Path(__file__).parent / "cases"
VDD = 1.8

# Design targets. The control shifter's delays and 10-90 % edges into 100 fF hold at ss, 125 C,
# 2.97 V, and its pull-downs outdrive the cross-coupled PMOS at fs, -40 C, 3.63 V. The tap gate's
# on-resistance holds from 0.2 to 0.8 of VDDIO, and its off side leaks little enough that the
# ladder's and the gate's 30 kOhm or so turn it into well under 0.1 mV.
EDGE_NS = 2.0
LEAST_RATIO = 2.0
ON_KOHM = 15.0
OFF_NA = 1.0

EDGES = ["ratio", "pull_ua", "cross_ua", "rise_ns", "fall_ns", "outb_rise_ns", "outb_fall_ns", "rise_edge_ns",
         "fall_edge_ns", "outb_rise_edge_ns", "outb_fall_edge_ns", "idle_out_max", "idle_outb_min"]
DELAYS = ["rise_ns", "fall_ns", "outb_rise_ns", "outb_fall_ns"]
TRANSITIONS = ["rise_edge_ns", "fall_edge_ns", "outb_rise_edge_ns", "outb_fall_edge_ns"]
SWEEP = ["upper_kohm", "lower_kohm", "upper_off_na", "lower_off_na"]


def run(netlist, case, folder, corner, temp, vddio, names, vdd=VDD, values=None):
    head = ngspice.header(netlist, corner, temp=temp, vdd=vdd, params={"vddio": vddio})
    deck = (CASES / case).read_text()
    for name, value in (values or {}).items():
        deck = deck.replace(f"{{{name}}}", str(value))
    return measure.figures(ngspice.run(ngspice.deck(deck, head), folder), names)


def netlist(params, folder, cell):
    path = folder / f"{cell}.spice"
    write_cell(params, path, cell)
    return path


@pytest.fixture(scope="module")
def shifter(tmp_path_factory):
    return netlist(CTRL_SHIFT, tmp_path_factory.mktemp("ctrl_shift"), "ctrl_shift")


@pytest.fixture(scope="module")
def gate(tmp_path_factory):
    return netlist(TAP_GATE, tmp_path_factory.mktemp("tap_gate"), "tap_gate")


# parameters

@pytest.mark.parametrize("fields, parameter", [
    ({"input_wn": 0.41}, "input_wn"),
    ({"input_wp": 0.845}, "input_wp"),
    ({"input_l": 0.14}, "input_l"),
    ({"shifter": "level_shift"}, "shifter"),
    ({"shifter": ShifterParams(idle="high")}, "shifter.idle"),
])
def test_bad_shifter_parameter_is_named(fields, parameter):
    with pytest.raises(ValueError, match=f"^{parameter}:"):
        dataclasses.replace(CTRL_SHIFT, **fields)


@pytest.mark.parametrize("fields, parameter", [
    ({"nmos_w": 0.41}, "nmos_w"),
    ({"nmos_l": "long"}, "nmos_l"),
    ({"pmos_w": 2.005}, "pmos_w"),
    ({"pmos_l": 0.49}, "pmos_l"),
    ({"fingers": 0}, "fingers"),
    ({"fingers": 1.5}, "fingers"),
])
def test_bad_gate_parameter_is_named(fields, parameter):
    with pytest.raises(ValueError, match=f"^{parameter}:"):
        dataclasses.replace(TAP_GATE, **fields)


@pytest.mark.parametrize("texts, parameter", [
    (["shifter.idle=high"], "shifter.idle"),
    (["shifter.cross_w=0.805"], "shifter.cross_w"),
    (["shifter.width=1"], "shifter.width"),
])
def test_bad_setting_of_the_inner_shifter_is_named(texts, parameter):
    with pytest.raises(ValueError, match=f"^{parameter}:"):
        chosen("ctrl_shift", None, texts)


# netlists

def test_shifter_is_the_leg_shifter_with_its_own_inverters(tmp_path):
    subckt, instances = drawn.both_backends(CTRL_SHIFT, "ctrl_shift", tmp_path)
    assert subckt[2:] == ["VDD", "VDDIO", "VSS", "IN", "ENABLE_H", "OUT", "OUTB"]
    leg = {f"x{device.name}": (device.drain, device.gate, device.source, device.bulk)
           for device in CTRL_SHIFT.shifter.devices()}
    assert {name: instances[name][0] for name in leg} == leg
    assert len(instances) == len(leg) + 4

    logic = {name: nodes for name, (nodes, model, _) in instances.items() if model.endswith("01v8")}
    assert logic == {"xinbp": ("INB", "IN", "VDD", "VDD"), "xinbn": ("INB", "IN", "VSS", "VSS")}
    assert instances["xoutbp"][0] == ("OUTB", "B", "VDDIO", "VDDIO")
    assert instances["xoutbn"][0] == ("OUTB", "B", "VSS", "VSS")
    assert instances["xhold"][0] == ("B", "ENB", "VSS", "VSS")
    for name, (nodes, model, _) in instances.items():
        if name not in logic:
            assert model in (kit.model("nfet_g5v0d10v5"), kit.model("pfet_g5v0d10v5")), name


def test_gate_nets_and_bulks(tmp_path):
    subckt, instances = drawn.both_backends(TAP_GATE, "tap_gate", tmp_path)
    assert subckt[2:] == ["VDDIO", "VSS", "SEL", "SELB", "UPPER", "LOWER", "OUT"]
    n, p = kit.model("nfet_g5v0d10v5"), kit.model("pfet_g5v0d10v5")
    assert {name: (nodes, model) for name, (nodes, model, _) in instances.items()} == {
        "xupnf0": (("OUT", "SEL", "UPPER", "VSS"), n),
        "xuppf0": (("OUT", "SELB", "UPPER", "VDDIO"), p),
        "xlownf0": (("OUT", "SELB", "LOWER", "VSS"), n),
        "xlowpf0": (("OUT", "SEL", "LOWER", "VDDIO"), p),
    }
    for _, _, values in instances.values():
        assert (values["w"], values["l"]) == ("'2'", "'0.5'")


def test_gate_fingers_are_instances():
    names = [device.name for device in TapGateParams(fingers=3).devices()]
    assert len(names) == len(set(names)) == 12


# control up-shifter

def operating_point(shifter, folder, vdd, vin, enable):
    return run(shifter, "ctrl_shift_op.sp", folder, "tt", 27, 3.3, ["out_v", "outb_v", "idle_na", "core_na"],
               vdd=vdd, values={"vin": vin, "venable": enable})


@pytest.mark.parametrize("vin, out, outb", [(VDD, 3.3, 0), (0, 0, 3.3)])
def test_shifts_up_both_ways(shifter, tmp_path, vin, out, outb):
    found = operating_point(shifter, tmp_path, VDD, vin, 3.3)
    assert found["out_v"] == pytest.approx(out, abs=1e-3)
    assert found["outb_v"] == pytest.approx(outb, abs=1e-3)


@pytest.mark.parametrize("vdd, vin", [(0, 0), (0, VDD), (VDD, 0), (VDD, VDD)])
def test_enable_low_holds_the_idle_levels(shifter, tmp_path, vdd, vin):
    """IN at 1.8 V with VDD at 0 V stands for a core input that outlives its supply."""
    found = operating_point(shifter, tmp_path, vdd, vin, 0)
    assert found["out_v"] == pytest.approx(0, abs=1e-3)
    assert found["outb_v"] == pytest.approx(3.3, abs=1e-3)
    assert 0 <= found["idle_na"] < 1


def edges(shifter, folder, corner, temp, vddio):
    return run(shifter, "ctrl_shift_edges.sp", folder, corner, temp, vddio, EDGES)


def test_margin_at_fs_cold(shifter, tmp_path):
    """The pull-down's least overdrive against the fastest PMOS, and the delays of a 20 MHz clock into 100 fF."""
    found = edges(shifter, tmp_path, "fs", -40, 3.63)
    assert found["ratio"] == pytest.approx(found["pull_ua"] / found["cross_ua"], rel=1e-4)
    assert found["ratio"] >= LEAST_RATIO, found
    for name in DELAYS + TRANSITIONS:
        assert 0 < found[name] < EDGE_NS, (name, found)
    assert found["idle_out_max"] < 0.01
    assert found["idle_outb_min"] > 3.63 - 0.01


def test_a_wider_cross_pair_misses_the_ratio(tmp_path):
    """At 1.5 um the cross-coupled PMOS leave the pull-downs just under twice their current."""
    wide = ControlShifterParams(shifter=dataclasses.replace(CTRL_SHIFT.shifter, cross_w=1.5))
    found = edges(netlist(wide, tmp_path, "ctrl_shift"), tmp_path / "run", "fs", -40, 3.63)
    assert 1.8 < found["ratio"] < LEAST_RATIO


def test_edges_at_ss_hot(shifter, tmp_path):
    found = edges(shifter, tmp_path, "ss", 125, 2.97)
    for name in DELAYS + TRANSITIONS:
        assert 0 < found[name] < EDGE_NS, (name, found)
    assert found["idle_out_max"] < 0.01
    assert found["idle_outb_min"] > 2.97 - 0.01


def test_the_leg_shifters_cross_pair_is_too_slow_at_ss_hot(tmp_path):
    """With the leg shifter's 0.5 um cross-coupled PMOS, node A rises too slowly for 100 fF behind it."""
    narrow = ControlShifterParams(shifter=dataclasses.replace(CTRL_SHIFT.shifter, cross_w=0.5))
    found = edges(netlist(narrow, tmp_path, "ctrl_shift"), tmp_path / "run", "ss", 125, 2.97)
    assert found["fall_ns"] > EDGE_NS


# tap gate

def sweep(gate, folder, corner, temp, vddio):
    return run(gate, "tap_gate_sweep.sp", folder, corner, temp, vddio, SWEEP)


@pytest.mark.parametrize("corner", ["ss", "sf", "fs"])
def test_gate_conducts_over_every_tap(gate, tmp_path, corner):
    found = sweep(gate, tmp_path, corner, -40, 2.97)
    assert 0 < found["upper_kohm"] < ON_KOHM, found
    assert 0 < found["lower_kohm"] < ON_KOHM, found
    assert found["upper_off_na"] < OFF_NA and found["lower_off_na"] < OFF_NA


def test_a_narrower_gate_misses_at_ss_cold(tmp_path):
    narrow = TapGateParams(nmos_w=1.8, pmos_w=1.8)
    found = sweep(netlist(narrow, tmp_path, "tap_gate"), tmp_path / "run", "ss", -40, 2.97)
    assert ON_KOHM < found["upper_kohm"] < 1.1 * ON_KOHM


def test_off_gate_leaks_little_at_ff_hot(gate, tmp_path):
    found = sweep(gate, tmp_path, "ff", 125, 3.63)
    assert 0 < found["upper_off_na"] < OFF_NA
    assert 0 < found["lower_off_na"] < OFF_NA
