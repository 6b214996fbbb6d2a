from pathlib import Path

import numpy
import pytest

import drawn

from tumbleslew import kit
from tumbleslew.driver.bias import BIAS_GEN, BiasParams
from tumbleslew.netlist import write_cell
from tumbleslew.sim import handcalc, measure, ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    path = tmp_path_factory.mktemp("bias") / "bias_gen.spice"
    write_cell(BIAS_GEN, path, "bias_gen")
    return path


@pytest.fixture(scope="module")
def typical(netlist):
    head = ngspice.header(netlist, "tt", temp=27, vdd=1.8, params={"vddio": 3.3})
    log = ngspice.run(ngspice.deck((CASES / "bias_ptat.sp").read_text(), head), netlist.parent / "ptat")
    return measure.figures(log, ["ptat_v", "bias_ua", "ng_v", "nr_v"])


@pytest.mark.parametrize("fields, parameter", [
    ({"ratio": 1}, "ratio"),
    ({"ratio": 2.5}, "ratio"),
    ({"device": "nokit"}, "device"),
    ({"device": "pfet_g5v0d10v5"}, "device"),
    ({"resistor": "nokit"}, "device"),
    ({"res_w": 1.0}, "res_w"),
    ({"res_l": 0.2}, "res_l"),
    ({"core_fingers": 0}, "core_fingers"),
    ({"core_l": 0.3}, "core_l"),
    ({"sinks": ()}, "sinks"),
    ({"sinks": [1, 1]}, "sinks"),
    ({"sources": (0,)}, "sources"),
    ({"mirror": None}, "mirror"),
    ({"r1_units": 3}, "r2_units"),
    ({"foot_fingers": 0}, "foot_fingers"),
])
def test_bad_parameter_is_named(fields, parameter):
    with pytest.raises(ValueError, match=f"^{parameter}:"):
        BiasParams(**fields)


def test_ports_follow_the_outputs():
    assert BIAS_GEN.ports == ("VDDIO", "VSS", "PD", "PTAT", "BIASP1", "BIASP2", "BIASP3", "BIASP4",
                              "BIASN1", "BIASN2", "BIASN3")
    assert BiasParams(sinks=(1,), sources=(2, 4)).ports == (
        "VDDIO", "VSS", "PD", "PTAT", "BIASP1", "BIASN1", "BIASN2")


def test_backends_agree(tmp_path):
    subckt, instances = drawn.both_backends(BIAS_GEN, "bias_gen", tmp_path)
    assert subckt == [".SUBCKT", "bias_gen", *BIAS_GEN.ports]
    assert len(instances) == len(BIAS_GEN.devices())


def test_every_finger_and_unit_is_its_own_instance(netlist):
    _, instances = drawn.parse(netlist.read_text())
    core = kit.model("nfet_g5v0d10v5")
    m1 = [nodes for nodes, model, _ in instances.values() if model == core and nodes[:3] == ("NG", "NG", "VSS")]
    m2 = [nodes for nodes, model, _ in instances.values() if model == core and nodes[0] == "PG" and nodes[1] == "NG"]
    assert len(m1) == BIAS_GEN.core_fingers
    assert len(m2) == BIAS_GEN.ratio * BIAS_GEN.core_fingers
    assert all(nodes == ("PG", "NG", "NR", "NR") for nodes in m2)

    unit = kit.resistor_model("res_high_po", BIAS_GEN.res_w)
    resistors = [(name, nodes) for name, (nodes, model, _) in instances.items() if model == unit]
    assert sum(name.startswith("xr1") for name, _ in resistors) == BIAS_GEN.r1_units * BIAS_GEN.r1_parallel
    assert sum(name.startswith("xr2") for name, _ in resistors) == BIAS_GEN.r2_units
    assert all(nodes[2] == "VSS" for _, nodes in resistors)


def test_feet_keep_the_resistor_ratio(netlist):
    _, instances = drawn.parse(netlist.read_text())
    strings = [nodes for nodes, _, _ in instances.values() if nodes[1] in ("R1F", "R2F")]
    assert sum(nodes[1] == "R1F" for nodes in strings) == BIAS_GEN.r1_parallel
    assert sum(nodes[1] == "R2F" for nodes in strings) == 1
    footing = [nodes for nodes, _, _ in instances.values() if nodes[1] == "PDB" and nodes[0] in ("R1F", "R2F")]
    assert sum(nodes[0] == "R1F" for nodes in footing) == BIAS_GEN.r2_over_r1 * BIAS_GEN.foot_fingers
    assert sum(nodes[0] == "R2F" for nodes in footing) == BIAS_GEN.foot_fingers


def test_copy_ratios():
    assert BIAS_GEN.ptat_copy() == 1.0
    assert BIAS_GEN.source_ratios() == (0.5, 0.125, 0.125)
    assert BIAS_GEN.sink_ratios() == (0.125, 0.125, 0.125, 0.125)
    assert BIAS_GEN.r2_over_r1 == 8


# The loop sets n (kT/q) ln(K) across R1, and R2 carries a copy of the same current, so the PTAT
# voltage is that times R2/R1 and the copy ratio. n is taken from a sweep of one core finger where
# it carries M1's share of the loop current, so a swapped resistor, a wrong K or a copy ratio off
# by 2 all fall far outside 10 %.
def test_ptat_matches_hand_calculation(typical, tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no cell\n")
    head = ngspice.header(empty, "tt", temp=27, vdd=1.8, params={"core_w": BIAS_GEN.core_w, "core_l": BIAS_GEN.core_l})
    ngspice.run(ngspice.deck((CASES / "core_sweep.sp").read_text(), head), tmp_path / "sweep")
    sweep = numpy.loadtxt(tmp_path / "sweep" / "sweep.txt")
    gates, currents = sweep[:, 0], -sweep[:, 1]

    loop = typical["bias_ua"] * 1e-6 / BIAS_GEN.source_ratios()[0]
    slope = handcalc.slope_factor(gates, currents, loop / BIAS_GEN.core_fingers, 27)
    assert 1.8 < slope < 2.6

    estimate = BIAS_GEN.ptat_estimate(slope, handcalc.thermal_voltage(27))
    assert typical["ptat_v"] == pytest.approx(estimate, rel=0.10)
    assert typical["nr_v"] == pytest.approx(estimate / (BIAS_GEN.r2_over_r1 * BIAS_GEN.ptat_copy()), rel=0.10)


def test_core_gate_in_the_planned_range(typical):
    assert 0.35 < typical["ng_v"] < 0.9


@pytest.mark.parametrize("slope", [1.0, 2.2])
def test_slope_factor_of_an_exponential(slope):
    thermal = handcalc.thermal_voltage(27)
    gates = numpy.linspace(0.2, 0.8, 301)
    currents = 1e-9 * numpy.exp((gates - 0.2) / (slope * thermal))
    assert handcalc.slope_factor(gates, currents, 1e-6, 27) == pytest.approx(slope, rel=1e-6)


@pytest.mark.parametrize("gates, currents, current", [
    ([0.1, 0.2, 0.3], [1e-9, 1e-8, 1e-7], 1e-6),
    ([0.1, 0.2, 0.3], [1e-9, 1e-8, 1e-7], 1e-10),
    ([0.1, 0.2, 0.3], [1e-9, float("nan"), 1e-7], 1e-8),
    ([0.1, 0.2, 0.3], [1e-9, 1e-10, 1e-7], 1e-8),
    ([0.1, 0.2], [1e-9, 1e-8], 5e-9),
    ([0.1, 0.2, 0.3], [1e-9, 1e-8], 5e-9),
])
def test_slope_factor_refuses_a_bad_sweep(gates, currents, current):
    with pytest.raises(ValueError):
        handcalc.slope_factor(gates, currents, current, 27)
