from pathlib import Path

import pytest

import drawn

from tumbleslew import kit
from tumbleslew.layout import legs
from tumbleslew.params import LEGS_PFET, FingerArray
from tumbleslew.sim import measure, ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "legs.sp"
CASES = Path(__file__).parent / "cases"
WEIGHTS = (2, 3, 4)


@pytest.mark.parametrize("weights", [(2, 3, 4), (1, 2), (4, 4, 8, 3), (6, 2)])
def test_every_leg_is_centred(weights):
    array = FingerArray(weights=weights, dummies=2)
    middle = (len(array.fingers()) - 1) / 2
    for leg in range(1, len(weights) + 1):
        assert array.centroid(leg) == pytest.approx(middle)
        assert sum(finger.role == f"leg{leg}" for finger in array.fingers()) == 2 * weights[leg - 1]


def test_placeholder_array():
    assert LEGS_PFET.order() == [3, 1, 2, 3, 2, 3, 2, 1, 3]
    assert LEGS_PFET.strips()[:4] == ("S", "S", "D3", "S")
    assert [LEGS_PFET.width(leg) for leg in (1, 2, 3)] == [16.0, 24.0, 32.0]
    assert LEGS_PFET.ports == ("S", "D1", "D2", "D3", "G1", "G2", "G3", "B")


def test_units_share_their_drain():
    array = FingerArray(weights=(2, 1))
    strips = array.strips()
    for index, finger in enumerate(array.fingers()):
        assert {strips[index], strips[index + 1]} == {finger.drain, finger.source}


@pytest.mark.parametrize("fields, parameter", [
    ({"weights": (3, 5, 2)}, "weights"),
    ({"weights": (2,)}, "weights"),
    ({"weights": [2, 3]}, "weights"),
    ({"weights": (2, 0)}, "weights"),
    ({"weights": (2, 1.5)}, "weights"),
    ({"w": 0.3}, "w"),
    ({"l": 0.4}, "l"),
    ({"dummies": -1}, "dummies"),
    ({"device": "nokit"}, "device"),
])
def test_bad_parameter_is_named(fields, parameter):
    with pytest.raises(ValueError, match=f"^{parameter}:"):
        FingerArray(**fields)


def test_drawn_fingers_and_ports(tmp_path):
    gds = tmp_path / "legs_pfet.gds"
    legs.build(LEGS_PFET, "legs_pfet", tmp_path / "magic", gds)
    found = drawn.read(gds, "legs_pfet")
    assert found.gates == [(0.5, 4.0)] * len(LEGS_PFET.fingers())
    assert found.labels == set(LEGS_PFET.ports)


def test_backends_agree(tmp_path):
    subckt, instances = drawn.both_backends(LEGS_PFET, "legs_pfet", tmp_path)
    assert subckt == [".SUBCKT", "legs_pfet", *LEGS_PFET.ports]
    assert len(instances) == 2 * sum(WEIGHTS) + 2
    for device in LEGS_PFET.devices():
        nodes, model, _ = instances[f"x{device.name}"]
        assert nodes == (device.drain, device.gate, device.source, "B")
        assert model == kit.model("pfet_g5v0d10v5")


def run_bench(folder, factors):
    stand_in = (CASES / "legs_fake.sp").read_text()
    for leg, factor in enumerate(factors, 1):
        stand_in = stand_in.replace(f"@F{leg}@", str(factor))
    log = ngspice.run(ngspice.deck(BENCH.read_text(), stand_in), folder)
    return measure.figures(log, ["ratio_error_pct", "leg1_error_pct", "leg2_error_pct", "leg3_error_pct"])


# Each leg's error is its current a unit of weight over the mean, so the worst leg must be picked
# by magnitude whichever leg and sign it is.
@pytest.mark.parametrize("factors", [
    (1.0, 1.0, 1.0),
    (1.02, 1.0, 0.99),
    (0.99, 1.0, 1.02),
    (1.0, 1.03, 0.98),
    (1.0, 0.98, 1.03),
    (0.97, 1.01, 1.0),
])
def test_worst_leg_is_picked(tmp_path, factors):
    found = run_bench(tmp_path, factors)
    unit = sum(weight * factor for weight, factor in zip(WEIGHTS, factors)) / sum(WEIGHTS)
    errors = [100 * (factor / unit - 1) for factor in factors]
    for leg, error in enumerate(errors, 1):
        assert found[f"leg{leg}_error_pct"] == pytest.approx(error, rel=1e-4, abs=1e-9)
    assert found["ratio_error_pct"] == pytest.approx(max(map(abs, errors)), rel=1e-4, abs=1e-9)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(ngspice.deck(BENCH.read_text(), ".param vdd=3.3\n"), tmp_path)
