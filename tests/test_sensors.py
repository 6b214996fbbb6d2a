import dataclasses
from pathlib import Path

import pytest

import drawn

from tumbleslew import kit
from tumbleslew.driver.bias import BIAS_GEN
from tumbleslew.driver.sensors import SENSOR_N, SENSOR_P, SENSOR_VT, SensorParams
from tumbleslew.netlist import write_cell
from tumbleslew.sim import handcalc, measure, ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "bias_sensors.sp"
CASES = Path(__file__).parent / "cases"
SENSORS = {"sensor_p": SENSOR_P, "sensor_vt": SENSOR_VT, "sensor_n": SENSOR_N}
VDDIO = 3.3

# reset port, reset device and the rail it pulls to
RESETS = {"sensor_p": ("RSTB", "pfet_g5v0d10v5", "VDDIO"),
          "sensor_vt": ("RSTB", "pfet_g5v0d10v5", "VDDIO"),
          "sensor_n": ("RST", "nfet_g5v0d10v5", "VSS")}


@pytest.mark.parametrize("fields, parameter", [
    ({"reset_w": 0.41}, "reset_w"),
    ({"reset_l": 0.49}, "reset_l"),
    ({"reset_fingers": 0}, "reset_fingers"),
    ({"chain": None}, "chain"),
    ({"chain": SENSOR_P}, "chain"),
])
def test_bad_parameter_is_named(fields, parameter):
    with pytest.raises(ValueError, match=f"^{parameter}:"):
        dataclasses.replace(SENSOR_P, **fields)


@pytest.mark.parametrize("fields, parameter", [
    ({"polarity": "x"}, "polarity"),
    ({"bulk": "well"}, "bulk"),
    ({"source_fingers": 0}, "source_fingers"),
])
def test_bad_chain_is_named(fields, parameter):
    with pytest.raises(ValueError, match=f"^{parameter}:"):
        SensorParams(chain=dataclasses.replace(SENSOR_P.chain, **fields))


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    return {cell: drawn.both_backends(params, cell, tmp_path_factory.mktemp(cell)) for cell, params in SENSORS.items()}


@pytest.mark.parametrize("cell", SENSORS)
def test_ports(netlists, cell):
    reset = RESETS[cell][0]
    assert SENSORS[cell].ports == ("VDDIO", "VSS", "BIAS", reset, "OUT")
    assert netlists[cell][0] == [".SUBCKT", cell, *SENSORS[cell].ports]


@pytest.mark.parametrize("cell", SENSORS)
def test_input_sits_on_the_drain_rail(netlists, cell):
    params = SENSORS[cell]
    drain = params.chain.rails[1]
    _, instances = netlists[cell]
    assert all("IN" not in nodes for nodes, _, _ in instances.values())
    assert all("IN" not in (device.drain, device.gate, device.source, device.bulk) for device in params.devices())

    first = [nodes for nodes, _, _ in instances.values() if nodes[2] == "s1" and nodes[0] == drain]
    assert len(first) == params.chain.fingers
    assert {nodes[1] for nodes in first} == {drain}


@pytest.mark.parametrize("cell", SENSORS)
def test_every_stage_has_its_resets(netlists, cell):
    params = SENSORS[cell]
    reset, device, rail = RESETS[cell]
    _, instances = netlists[cell]
    switches = [(nodes, model, values) for nodes, model, values in instances.values() if reset in nodes]
    assert len(switches) == params.reset_fingers * params.chain.stages
    for output in params.chain.outputs():
        own = [switch for switch in switches if switch[0] == (output, reset, rail, rail)]
        assert len(own) == params.reset_fingers, output
    assert {model for _, model, _ in switches} == {kit.model(device)}
    sizes = {(float(values["w"].strip("'")), float(values["l"].strip("'"))) for _, _, values in switches}
    assert sizes == {(params.reset_w, params.reset_l)}


@pytest.mark.parametrize("cell", SENSORS)
def test_every_finger_is_its_own_instance(netlists, cell):
    params = SENSORS[cell]
    chain = params.chain
    devices = params.devices()
    assert len({device.name for device in devices}) == len(devices)
    assert len(devices) == (chain.stages * (chain.fingers + chain.source_fingers + params.reset_fingers)
                            + chain.reference_fingers)

    _, instances = netlists[cell]
    assert len(instances) == len(devices)
    assert all(values.get(key, "1").strip("'") == "1" for _, _, values in instances.values() for key in ("m", "mult"))


@pytest.mark.parametrize("cell, bulk", [("sensor_p", "source"), ("sensor_vt", "VDDIO"), ("sensor_n", "source")])
def test_follower_bulks(netlists, cell, bulk):
    chain = SENSORS[cell].chain
    _, instances = netlists[cell]
    followers = [nodes for nodes, _, _ in instances.values() if nodes[0] == chain.rails[1]]
    assert len(followers) == chain.stages * chain.fingers
    assert all(nodes[3] == (nodes[2] if bulk == "source" else bulk) for nodes in followers)


def test_n_chain_runs_sixteen_times_its_bias(netlists):
    chain = SENSOR_N.chain
    assert chain.ratio == 16
    _, instances = netlists["sensor_n"]
    mirror = [nodes for nodes, _, _ in instances.values() if nodes[1] == "BIAS"]
    assert sum(nodes[0] == "BIAS" for nodes in mirror) == chain.reference_fingers
    for output in chain.outputs():
        assert sum(nodes == (output, "BIAS", "VSS", "VSS") for nodes in mirror) == 16 * chain.reference_fingers


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("typical")
    for cell, params in (("bias_gen", BIAS_GEN), *SENSORS.items()):
        write_cell(params, folder / f"{cell}.spice", cell)
    cells = folder / "cells.spice"
    cells.write_text("".join((folder / f"{cell}.spice").read_text() for cell in ("bias_gen", *SENSORS)))
    head = ngspice.header(cells, "tt", temp=27, vdd=1.8, params={"vddio": VDDIO})

    bench = ngspice.run(ngspice.deck(BENCH.read_text(), head), folder / "bench")
    return measure.figures(bench, ["pout_v", "nout_v", "biasp_ua", "bias_ua"])


def stage_voltage(params, bias_ua):
    """Threshold plus square-law overdrive of one follower finger at its share of the chain current."""
    chain = params.chain
    card = handcalc.bin_card(handcalc.model_file(chain.device), chain.device, chain.w, chain.l)
    current = abs(bias_ua) * 1e-6 * chain.ratio / chain.fingers
    return handcalc.threshold(card, chain.w, chain.l) + handcalc.overdrive(card, chain.w, chain.l, current)


# The P followers carry 61 nA a finger, an inversion coefficient near 0.25, so they sit in weak
# inversion some 50 mV a stage below Vth + Vov (8 % low). The N followers carry 3.9 uA a finger, an
# inversion coefficient near 1.7, where the square law is close (2 %). Both stay within 10 % because
# the threshold is most of each stage, so the check shows a lost stage, a wrong bin or a bulk off its
# source far better than a wrong current.
@pytest.mark.parametrize("params, output, current", [
    (SENSOR_P, "pout_v", "biasp_ua"),
    (SENSOR_N, "nout_v", "bias_ua"),
], ids=["p", "n"])
def test_output_matches_hand_calculation(typical, params, output, current):
    drop = params.chain.stages * stage_voltage(params, typical[current])
    estimate = drop if params.chain.polarity == "p" else VDDIO - drop
    assert typical[output] == pytest.approx(estimate, rel=0.10)
