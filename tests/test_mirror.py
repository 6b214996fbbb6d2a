import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy
import pytest

from tumbleslew import kit
from tumbleslew.layout import mirror
from tumbleslew.netlist import write_cell
from tumbleslew.params import MIRROR_BIAS, MirrorParams
from tumbleslew.sim import measure, ngspice, offset

import drawn

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "mirror.sp"

# role: drain, gate, source
NETS = {
    "m1": ("n1", "IN", "VDD"),
    "m2": ("n2", "IN", "VDD"),
    "m3": ("IN", "CAS", "n1"),
    "m4": ("OUT", "CAS", "n2"),
    "mb": ("CAS", "CAS", "VDD"),
}

VARIANTS = {
    "mirror_bias": MIRROR_BIAS,
    "mirror_1to2": MirrorParams(w=1.5, l=5, input_units=1, output_units=2, cascode_w=2, cascode_l=5,
                                bias_w=0.5, bias_l=6, dummies=2),
    # the legal edge: no dummies at the row ends, only the one between the cascodes
    "mirror_bare": MirrorParams(dummies=0),
}


def device_name(instance):
    return f"@m.xdut.x{instance}.msky130_fd_pr__pfet_g5v0d10v5"


# parameter checks

@pytest.mark.parametrize("fields, parameter", [
    ({"w": -2.0}, "w"),
    ({"w": 0.3}, "w"),
    ({"l": 0.4}, "l"),
    ({"l": "14"}, "l"),
    ({"cascode_w": 0.1}, "cascode_w"),
    ({"cascode_l": None}, "cascode_l"),
    ({"bias_w": True}, "bias_w"),
    ({"bias_l": 0.2}, "bias_l"),
    ({"input_units": 0}, "input_units"),
    ({"input_units": 2.0}, "input_units"),
    ({"output_units": 1.5}, "output_units"),
    ({"input_units": 1, "output_units": 3}, "output_units"),
    ({"dummies": -1}, "dummies"),
    ({"dummies": True}, "dummies"),
    ({"device": "nokit"}, "device"),
])
def test_bad_parameter_is_named(fields, parameter):
    with pytest.raises(ValueError, match=f"^{parameter}:"):
        MirrorParams(**fields)


def test_nmos_is_refused(monkeypatch):
    monkeypatch.setitem(kit.DEVICES, "nokit", kit.Device("nokit", "n", "NMOS_5p5V_D10_STD", 0.42, 0.5))
    with pytest.raises(ValueError, match="^device: nokit is not a PMOS"):
        MirrorParams(device="nokit")


# rows and fingers

@pytest.mark.parametrize("units, order", [
    ((2, 2), ["m1", "m2", "m2", "m1"]),
    ((1, 2), ["m2", "m1", "m2"]),
    ((2, 1), ["m1", "m2", "m1"]),
    ((4, 4), ["m1", "m2", "m1", "m2", "m2", "m1", "m2", "m1"]),
    ((2, 4), ["m2", "m1", "m2", "m2", "m1", "m2"]),
])
def test_mirror_row_shares_one_centroid(units, order):
    params = MirrorParams(input_units=units[0], output_units=units[1])
    assert params.order() == order
    assert params.ratio == units[1] / units[0]
    for side in ("m1", "m2"):
        places = [index for index, unit in enumerate(order) if unit == side]
        assert sum(places) / len(places) == pytest.approx((len(order) - 1) / 2)


@pytest.mark.parametrize("case", VARIANTS)
def test_strips_agree_with_fingers(case):
    params = VARIANTS[case]
    for w, l, (fingers, strips) in params.rows():
        assert len(strips) == len(fingers) + 1
        for index, finger in enumerate(fingers):
            assert {finger.drain, finger.source} == {strips[index], strips[index + 1]}, (index, finger, strips)
        ends = fingers[:params.dummies] + fingers[len(fingers) - params.dummies:]
        assert all(finger.role == "dummy" and finger.gate == "VDD" for finger in ends)
    counts = {role: len(params.names(role)) for role in NETS}
    assert counts == {"m1": 2 * params.input_units, "m2": 2 * params.output_units, "m3": 2 * params.input_units,
                      "m4": 2 * params.output_units, "mb": 2}
    assert len(params.names("dummy")) == 6 * params.dummies + 1


# netlists

@pytest.mark.parametrize("case", VARIANTS)
def test_backends_agree(case, tmp_path):
    params = VARIANTS[case]
    subckt, instances = drawn.both_backends(params, "mirror_bias", tmp_path)
    assert subckt == [".SUBCKT", "mirror_bias", "VDD", "IN", "CAS", "OUT"]
    assert len(instances) == len(params.devices())
    nets = {node for nodes, _, _ in instances.values() for node in nodes}
    assert nets == {"VDD", "IN", "CAS", "OUT", "n1", "n2"}

    sizes = {"m1": (params.w, params.l), "m2": (params.w, params.l), "m3": (params.cascode_w, params.cascode_l),
             "m4": (params.cascode_w, params.cascode_l), "mb": (params.bias_w, params.bias_l)}
    for role, (drain, gate, source) in NETS.items():
        for name in params.names(role):
            nodes, model, values = instances[f"x{name}"]
            assert nodes == (drain, gate, source, "VDD"), name
            assert model == kit.model("pfet_g5v0d10v5")
            assert (float(values["w"].strip("'")), float(values["l"].strip("'"))) == sizes[role]
            assert values["nf"] == values["m"] == values["mult"] == "'1'"
    for name in params.names("dummy"):
        assert instances[f"x{name}"][0][1] == "VDD"


# layout

@pytest.mark.parametrize("cell", VARIANTS)
def test_drawn_fingers_and_ports(cell, tmp_path):
    params = VARIANTS[cell]
    gds = tmp_path / f"{cell}.gds"
    mirror.build(params, cell, tmp_path / "magic", gds)
    found = drawn.read(gds, cell)
    assert found.gates == sorted((device.l, device.w) for device in params.devices())
    assert found.labels == set(MirrorParams.PORTS)


# simulations at tt, 27 C, 3.3 V

def op_figures(netlist, folder, quantities):
    """Sum over each role's fingers of each small-signal quantity, and V(IN), with OUT held at V(IN)."""
    lines, names = [], ["in_v"]
    for role, quantity in quantities:
        name = f"{quantity}_{role}"
        lines.append(f"let {name} = " + " + ".join(f"{device_name(instance)}[{quantity}]"
                                                   for instance in MIRROR_BIAS.names(role)))
        names.append(name)
    lines.append("print " + " ".join(names[1:]))
    deck = (CASES / "mirror_op.sp").read_text().replace("@PROBES@", "\n".join(lines))
    log = ngspice.run(ngspice.deck(deck, ngspice.header(netlist, "tt")), folder)
    return measure.figures(log, names)


def test_hand_calculation_matches_bench(tmp_path):
    netlist = tmp_path / "mirror_bias.spice"
    write_cell(MIRROR_BIAS, netlist, "mirror_bias")
    found = op_figures(netlist, tmp_path / "op", [(role, quantity) for role in ("m2", "m4")
                                                   for quantity in ("gm", "gds", "gmbs")])

    ro2 = 1 / found["gds_m2"]
    ro4 = 1 / found["gds_m4"]
    rout = ro2 + ro4 + (found["gm_m4"] + found["gmbs_m4"]) * ro4 * ro2
    iin = 1e-6
    ends = (0.4, 3.3 - 0.8)
    estimates = [abs(end - found["in_v"]) / (rout * iin) * 100 for end in ends]

    log = ngspice.run(ngspice.deck(BENCH.read_text(), ngspice.header(netlist, "tt")), tmp_path / "bench")
    bench = measure.figure(log, "error_pct")

    # the bench's worst point sits at the bottom end, where OUT is furthest from V(IN)
    assert estimates[0] > estimates[1]
    assert 0.67 < bench / max(estimates) < 1.5, f"bench {bench:.5f} %, hand {estimates} % at rout {rout:.4g} Ohm"


def test_mismatch_matches_pelgrom(tmp_path):
    samples = 40
    netlist = tmp_path / "mirror_bias.spice"
    write_cell(MIRROR_BIAS, netlist, "mirror_bias")
    gm = op_figures(netlist, tmp_path / "op", [("m1", "gm"), ("m1", "id")])
    estimate = 100 * gm["gm_m1"] / gm["id_m1"] * math.sqrt(2) * offset.kit_avt(MIRROR_BIAS.device) \
        / math.sqrt(MIRROR_BIAS.gate_area)

    deck = (CASES / "mirror_mc.sp").read_text()

    def sample(seed):
        head = ngspice.header(netlist, section="tt_mm", seed=seed)
        return measure.figure(ngspice.run(ngspice.deck(deck, head), tmp_path / f"seed{seed}"), "copy_pct")

    with ThreadPoolExecutor(max_workers=2) as pool:
        copies = numpy.array(list(pool.map(sample, range(1, samples + 1))))
    sigma = copies.std(ddof=1)

    # 40 samples leave sigma uncertain by about 11 %, so 0.67 to 1.5 still catches a factor of 2
    assert 0.67 < sigma / estimate < 1.5, f"MC sigma {sigma:.3f} %, Pelgrom {estimate:.3f} %"
    assert abs(copies.mean()) < 4 * sigma / math.sqrt(samples), f"MC mean {copies.mean():.3f} %"
