import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy
import pytest

import drawn

from tumbleslew import kit
from tumbleslew.driver import ladder
from tumbleslew.driver.ladder import REF_LADDER, LadderParams
from tumbleslew.netlist import write_cell
from tumbleslew.params import Instance, Resistor
from tumbleslew.sim import handcalc, measure, ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "ladder.sp"
CASES = Path(__file__).parent / "cases"
TAPS = [name for name, _ in REF_LADDER.taps]
ERRORS = [f"{name}_error_mv" for name in TAPS]
VDDIO = 3.3


@pytest.mark.parametrize("fields, parameter", [
    ({"taps": (("vt_upper", 1.0), *REF_LADDER.taps[1:])}, "taps"),
    ({"taps": (*REF_LADDER.taps[:-1], ("t_lower", 0.0))}, "taps"),
    ({"taps": (*REF_LADDER.taps[:-1], ("t_lower", -0.1))}, "taps"),
    ({"taps": (*REF_LADDER.taps[:-1], ("t_lower", "0.242"))}, "taps"),
    ({"taps": (REF_LADDER.taps[1], REF_LADDER.taps[0], *REF_LADDER.taps[2:])}, "taps"),
    ({"taps": (*REF_LADDER.taps[:2], ("p_lower", 0.704), ("p_upper", 0.676), *REF_LADDER.taps[4:])}, "taps"),
    ({"taps": (*REF_LADDER.taps[:3], ("p_upper", 0.676), *REF_LADDER.taps[4:])}, "taps"),
    ({"taps": (*REF_LADDER.taps[:-1], ("pd", 0.242))}, "taps"),
    ({"taps": (*REF_LADDER.taps[:-1], ("top", 0.242))}, "taps"),
    ({"taps": list(REF_LADDER.taps)}, "taps"),
    ({"device": "nokit"}, "device"),
    ({"w": 1.0}, "w"),
    ({"total": -200e3}, "total"),
    ({"total": 0}, "total"),
    ({"least_area": 300}, "segments"),
    ({"w": 0.69}, "segments"),
    ({"segments": REF_LADDER.segments[:-1]}, "segments"),
    ({"segments": ((4, 0), *REF_LADDER.segments[1:])}, "segments"),
    ({"switch_device": "nokit"}, "switch_device"),
    ({"switch_device": "nfet_g5v0d10v5"}, "switch_device"),
    ({"switch_w": 0.3}, "switch_w"),
    ({"switch_l": 0.4}, "switch_l"),
    ({"switch_fingers": 0}, "switch_fingers"),
    ({"switch_resistance": -1.0}, "switch_resistance"),
])
def test_bad_parameter_is_named(fields, parameter):
    with pytest.raises(ValueError, match=f"^{parameter}:"):
        LadderParams(**fields)


def test_reference_sizes():
    assert REF_LADDER.ports == ("VDDIO", "VSS", "PD", *(name.upper() for name in TAPS))
    assert all(area >= REF_LADDER.least_area for area in REF_LADDER.areas())
    assert 2000 < REF_LADDER.area < 4000
    # each segment keeps the area, so the mismatch, of the 200 kOhm string at 1.41 um
    assert REF_LADDER.areas() == pytest.approx([276.4, 445.0, 645.2, 238.4, 382.6, 308.9, 718.6, 357.7, 290.2],
                                               rel=0.025)
    assert sum(REF_LADDER.resistances()) + REF_LADDER.switch_resistance == pytest.approx(50e3, rel=1e-4)

    devices = REF_LADDER.devices()
    switch = [device for device in devices if isinstance(device, Instance)]
    assert len(switch) == REF_LADDER.switch_fingers
    assert {(device.drain, device.gate, device.source, device.bulk) for device in switch} == {
        ("top", "PD", "VDDIO", "VDDIO")}
    units = [device for device in devices if isinstance(device, Resistor)]
    assert len(units) == sum(series * parallel for series, parallel in REF_LADDER.segments)
    assert {device.bulk for device in units} == {"VSS"}
    assert {device.w for device in units} == {REF_LADDER.w}


def ratios(resistances):
    """Each tap's share of the string from the segments' resistances."""
    below = numpy.cumsum(resistances[::-1])[::-1]
    return below[1:] / below[0]


def drift(cell, temp):
    """Largest move of a tap's share of the string from 27 C to temp."""
    return numpy.abs(ratios(cell.resistances(temp)) - ratios(cell.resistances())).max()


# The body has a temperature coefficient and the heads none, so the string's own ratios move with
# temperature unless the heads are the same share of every segment.
@pytest.mark.parametrize("temp", [
    -40,
    pytest.param(125, marks=pytest.mark.xfail(
        strict=True, reason="listed miss: a head is 115 ohm at 2.85 um on units of 3.1 to 4.5 kOhm, against "
                            "221 ohm on 7.6 to 13.3 kOhm at 1.41 um, and the unit counts that move least "
                            "still move a tap's share by 2.3e-5 at 125 C (0.08 mV at 3.63 V); see "
                            "doc/bias_ladder.md")),
])
def test_ratios_hold_over_temperature(temp):
    assert drift(REF_LADDER, temp) < 1.5e-5


# The listed miss above can't show a worse choice of counts, so this holds the ratios at a bound
# that the drawn counts meet and one unit a branch (4.2e-5 at 125 C) does not.
def test_counts_track_better_than_one_unit_a_branch():
    single = replace(REF_LADDER, segments=tuple((1, parallel) for _, parallel in REF_LADDER.segments))
    assert drift(single, 125) > 3e-5
    for temp in (-40, 125):
        assert drift(REF_LADDER, temp) < 2.5e-5


@dataclass(frozen=True)
class OneEach:
    """One res_high_po of each kit width, from An to VSS."""
    lengths: tuple

    @property
    def ports(self):
        return (*(f"A{index}" for index in range(len(self.lengths))), "VSS")

    def devices(self):
        widths = kit.resistor("res_high_po").widths
        return [Resistor(f"r{index}", "res_high_po", f"A{index}", "VSS", "VSS", w, l)
                for index, (w, l) in enumerate(zip(widths, self.lengths))]


# The kit's equation against the kit's model, so that a lost factor (two heads, l in place of
# l + 0.247, the wrong tnom) shows.
@pytest.mark.parametrize("temp", [27, 125])
def test_resistance_matches_kit(tmp_path, temp):
    cell = OneEach((10.0, 42.14, 33.53, 3.0, 120.0))
    write_cell(cell, tmp_path / "one_each.spice", "one_each")
    sources = "\n".join(f"v{index} a{index} 0 1" for index in range(len(cell.lengths)))
    measures = "\n".join(f"let r{index} = -1/i(v{index})\nprint r{index}" for index in range(len(cell.lengths)))
    bench = (f"kit resistors\n{sources}\nxdut {' '.join(port.lower() for port in cell.ports[:-1])} 0 one_each\n"
             f".control\nop\n{measures}\n.endc\n.end\n")
    log = ngspice.run(ngspice.deck(bench, ngspice.header(tmp_path / "one_each.spice", "tt", temp=temp)),
                      tmp_path / "run")
    for index, device in enumerate(cell.devices()):
        simulated = measure.figure(log, f"r{index}")
        assert ladder.resistance(device.w, device.l, temp) == pytest.approx(simulated, rel=1e-5)
        assert ladder.length(device.w, simulated, temp) == pytest.approx(device.l, abs=1e-3)


def netlist_fractions(text, switch):
    """Tap fractions of a written ref_ladder, by nodal analysis with the switch as one resistor."""
    subckt, instances = drawn.parse(text)
    nodes = {}
    branches = []
    for nodes_of, model, values in instances.values():
        if model == kit.model(REF_LADDER.switch_device):
            drain, _, source, _ = nodes_of
            branches.append((source, drain, switch * REF_LADDER.switch_fingers))
            continue
        width = float(model.rsplit("_", 1)[1].replace("p", "."))
        branches.append((nodes_of[0], nodes_of[1], ladder.resistance(width, float(values["l"].strip("'")))))
    for first, second, _ in branches:
        for node in (first, second):
            if node not in ("VDDIO", "VSS"):
                nodes.setdefault(node, len(nodes))

    conductance = numpy.zeros((len(nodes), len(nodes)))
    current = numpy.zeros(len(nodes))
    for first, second, ohms in branches:
        for one, other in ((first, second), (second, first)):
            if one not in nodes:
                continue
            conductance[nodes[one], nodes[one]] += 1 / ohms
            if other in nodes:
                conductance[nodes[one], nodes[other]] -= 1 / ohms
            elif other == "VDDIO":
                current[nodes[one]] += 1 / ohms
    voltages = numpy.linalg.solve(conductance, current)
    return subckt, [voltages[nodes[name.upper()]] for name in TAPS]


def test_netlist_taps_are_the_design(tmp_path):
    write_cell(REF_LADDER, tmp_path / "ref_ladder.spice", "ref_ladder")
    subckt, found = netlist_fractions((tmp_path / "ref_ladder.spice").read_text(), REF_LADDER.switch_resistance)
    assert subckt == [".SUBCKT", "ref_ladder", *REF_LADDER.ports]
    # rounding the units to the grid leaves up to 3.5e-5
    assert found == pytest.approx([fraction for _, fraction in REF_LADDER.taps], abs=3.5e-5)


def test_backends_agree(tmp_path):
    _, instances = drawn.both_backends(REF_LADDER, "ref_ladder", tmp_path)
    assert {name[1:] for name in instances} == {device.name for device in REF_LADDER.devices()}


def test_bench_matches_cell():
    text = BENCH.read_text()
    given = dict(re.findall(r"\bf_(\w+)=([\d.]+)", text))
    assert {name: float(value) for name, value in given.items()} == dict(REF_LADDER.taps)
    assert [float(value) for value in re.findall(r"^\.param switch_ohm=([\d.]+)$", text, re.MULTILINE)] == [
        REF_LADDER.switch_resistance]
    instance = re.search(r"^xdut (.*) ref_ladder$", text, re.MULTILINE).group(1).split()
    assert [net.upper() for net in instance] == ["VDDIO", "0", "PD", *(name.upper() for name in TAPS)]


def stand_in(offsets, idle=2.5, switch=REF_LADDER.switch_resistance):
    text = (CASES / "ladder_fake.sp").read_text().replace("@IDLE@", str(idle)).replace("@SWITCH@", str(switch))
    text = text.replace("@STRING@", str(REF_LADDER.total - REF_LADDER.switch_resistance))
    for name, fraction in REF_LADDER.taps:
        text = text.replace(f"@F_{name.upper()}@", str(fraction))
    for name, offset in zip(TAPS, offsets):
        text = text.replace(f"@{name.upper()}@", str(offset))
    return text


def run_stand_in(folder, text):
    return ngspice.run(ngspice.deck(BENCH.read_text(), text), folder)


# Each tap's error carries its sign, and the worst must be picked by magnitude whichever tap and
# sign it is and whether a smaller error of the other sign comes before or after it.
@pytest.mark.parametrize("offsets", [
    (0.5, -0.2, 0, 0, 0, 0, 0, 0.1),
    (0.1, 0, 0, 0, 0, 0, -0.2, -0.5),
    (0, 0, 0, -0.3, 0.4, 0, 0, 0),
    (0, 0, 0, 0.3, -0.4, 0, 0, 0),
    (0, 0.4, 0, 0, 0, -0.3, 0, 0),
    (0, -0.4, 0, 0, 0, 0.3, 0, 0),
    (0.2, 0.2, 0.2, 0.2, -0.25, 0.2, 0.2, 0.2),
])
def test_worst_tap_is_picked(tmp_path, offsets):
    found = measure.figures(run_stand_in(tmp_path, stand_in(offsets)), ["tap_error_mv", "idle_na", *ERRORS])
    for name, offset in zip(ERRORS, offsets):
        assert found[name] == pytest.approx(offset, abs=1e-9)
    assert found["tap_error_mv"] == pytest.approx(max(offsets, key=abs), abs=1e-9)
    assert found["idle_na"] == pytest.approx(2.5, rel=1e-6)


# A tap at fraction f moves by f VDDIO dR / total for dR ohm of switch over its nominal, the top tap most.
@pytest.mark.parametrize("extra", [4.0, -4.0])
def test_switch_shift_matches_hand_calculation(tmp_path, extra):
    text = stand_in([0] * len(TAPS), switch=REF_LADDER.switch_resistance + extra)
    found = measure.figures(run_stand_in(tmp_path, text), ["switch_mv", "switch_ohms"])
    top = dict(REF_LADDER.taps)["vt_upper"]
    assert found["switch_mv"] == pytest.approx(-1000 * top * VDDIO * extra / REF_LADDER.total, rel=0.1)
    assert found["switch_ohms"] == pytest.approx(REF_LADDER.switch_resistance + extra, rel=1e-6)


def test_nominal_switch_shifts_nothing(tmp_path):
    found = measure.figure(run_stand_in(tmp_path, stand_in([0.3] * len(TAPS))), "switch_mv")
    assert found == pytest.approx(0, abs=1e-6)


# the bench reads the switch's drop at the cell's inner node top, so a cell without it must fail
def test_missing_top_node_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        run_stand_in(tmp_path, re.sub(r"\btop\b", "head", stand_in([0] * len(TAPS))))


def test_missing_cell_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(ngspice.deck(BENCH.read_text(), ".param vddio=3.3\n"), tmp_path)


@pytest.mark.parametrize("change", [
    lambda text: re.sub(r"^b3 .*\n", "", text, flags=re.MULTILINE),
    lambda text: text.replace("(0)*1e-3", "sqrt(-1)", 1),
], ids=["open", "nan"])
def test_broken_tap_fails(tmp_path, change):
    with pytest.raises(ngspice.SimulationError):
        run_stand_in(tmp_path, change(stand_in([0] * len(TAPS))))


@pytest.mark.parametrize("change", [
    lambda log: re.sub(r"^tap_error_mv = .*\n", "", log, flags=re.MULTILINE),
    lambda log: re.sub(r"^(tap_error_mv = ).*$", r"\1nan", log, flags=re.MULTILINE),
    lambda log: log + "tap_error_mv = 1.0\n",
], ids=["missing", "garbled", "twice"])
def test_bad_figure_fails(tmp_path, change):
    log = run_stand_in(tmp_path, stand_in([0.1] * len(TAPS)))
    assert measure.figure(log, "tap_error_mv") == pytest.approx(0.1)
    with pytest.raises(measure.MeasureError):
        measure.figure(change(log), "tap_error_mv")


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ladder")
    write_cell(REF_LADDER, folder / "ref_ladder.spice", "ref_ladder")
    head = ngspice.header(folder / "ref_ladder.spice", "tt", temp=27, vdd=1.8, params={"vddio": VDDIO})
    log = ngspice.run(ngspice.deck(BENCH.read_text(), head), folder / "run")
    return measure.figures(log, ["tap_error_mv", "switch_mv", "switch_ohms", "idle_na", "string_ua", *ERRORS])


def diffusion_sheet(path, device, w):
    """The sheet resistance that the kit's subcircuit gives the model's source and drain, ohm."""
    found = re.search(rf"^\.subckt\s+{kit.model(device)}\s.*?swx_nrds\s*=\s*(\{{[^}}]*\}})", path.read_text(),
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    return handcalc.Card("subckt", path, {"swx_nrds": found.group(1)}).number("swx_nrds", names={"nf": 1, "w": w})


# The square law without the card's mobility degradation gives less than half the kit's on-resistance.
def switch_resistance(squares):
    """On-resistance of the switch in triode: the square law with the card's mobility degradation and
    rdsw, and `squares` of source and drain diffusion a finger."""
    device, w, l = REF_LADDER.switch_device, REF_LADDER.switch_w, REF_LADDER.switch_l
    path = handcalc.model_file(device)
    card = handcalc.bin_card(path, device, w, l)
    threshold = handcalc.threshold(card, w, l)
    mobility = card.binned("u0", w, l)
    if mobility > 1:
        mobility *= 1e-4
    width, length = card.effective(w, l)
    overdrive = VDDIO - threshold
    field = (overdrive + 2 * threshold) / card.number("toxe")
    degradation = 1 + card.binned("ua", w, l) * field + card.binned("ub", w, l) * field ** 2
    channel = length * degradation / (mobility * handcalc.oxide_capacitance(card) * width * overdrive)
    diffusion = squares * diffusion_sheet(path, device, w)
    return (channel + card.binned("rdsw", w, l) / (width * 1e6) + diffusion) / REF_LADDER.switch_fingers


def test_taps_match_hand_calculation(typical, tmp_path):
    # the finger's drain squares as netlisted, source alike
    netlist = tmp_path / "ref_ladder.spice"
    write_cell(REF_LADDER, netlist, "ref_ladder")
    _, _, values = drawn.parse(netlist.read_text())[1]["xsw0"]
    drain = handcalc.Card("xsw0", netlist, {"nrd": "{" + values["nrd"].strip("'") + "}"})
    switch = switch_resistance(2 * drain.number("nrd", names={"w": REF_LADDER.switch_w}))

    string = sum(REF_LADDER.resistances())
    current = VDDIO / (string + switch)
    below = numpy.cumsum(REF_LADDER.resistances()[::-1])[::-1][1:]
    for (name, fraction), resistance in zip(REF_LADDER.taps, below):
        simulated = fraction * VDDIO + typical[f"{name}_error_mv"] / 1000
        # 1 % shows a swap of any two segments; the closest, 1.1 and 0.81 kOhm, move a tap by 1.2 %
        assert simulated == pytest.approx((VDDIO - current * switch) * resistance / string, rel=0.01), name

    simulated = (VDDIO - typical["string_ua"] * 1e-6 * string) / (typical["string_ua"] * 1e-6)
    assert simulated == pytest.approx(switch, rel=0.10)
    assert simulated == pytest.approx(REF_LADDER.switch_resistance, rel=0.02)


def test_typical_taps_and_idle(typical):
    assert abs(typical["tap_error_mv"]) < 0.2
    assert 0 < typical["idle_na"] < 1


# switch_resistance is the switch's own at this point, to within 0.2 ohm
def test_switch_resistance_is_measured(typical):
    assert abs(typical["switch_mv"]) < 0.01
    assert typical["switch_ohms"] == pytest.approx(REF_LADDER.switch_resistance, abs=0.2)
