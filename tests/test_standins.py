"""The offset benches' stand-in impedances and the bias and sensors bench's comparator inputs, against the runs they come from."""

import re
from pathlib import Path

import pytest

from library import cells_netlist

from tumbleslew.driver.ladder import REF_LADDER
from tumbleslew.sim import measure, ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}

# bench parameter: figure of the small-signal run
SENSOR_SIDE = {"r_pout": "r0_p", "c_pout": "c_p", "r_tvout": "r0_vt", "c_tvout": "c_vt", "r_ptat": "r0_t",
               "c_ptat": "c_t", "r_nout": "r0_n", "c_nout": "c_n"}
# capacitor of the bias and sensors bench: figure of the input capacitance run, in fF
INPUTS = {"cpout": "c_p", "ctvout": "c_vt", "cptat": "c_t", "cnout": "c_n"}


def value(text):
    """A SPICE number with its scale suffix."""
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if found is None:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(found[1]) * SUFFIX.get(found[2], 1.0)


def parameters(path):
    """Every name=value of a deck's .param lines."""
    found = {}
    for line in path.read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, given in re.findall(r"(\w+)=(\S+)", line):
                found[name] = value(given)
    return found


def capacitors(path, names):
    """The value of each named capacitor card of a deck."""
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0] in names:
            found[words[0]] = value(words[3])
    missing = set(names) - set(found)
    if missing:
        raise ValueError(f"{path.name} has no capacitor {', '.join(sorted(missing))}")
    return found


def run(case, cells, folder, figures):
    head = ngspice.header(cells_netlist(folder, cells), "tt", temp=27, vdd=1.8, params={"vddio": 3.3})
    return measure.figures(ngspice.run(ngspice.deck((CASES / case).read_text(), head), folder / "run"), figures)


@pytest.fixture(scope="module")
def outputs(tmp_path_factory):
    return run("standin_zout.sp", ["bias_gen", "sensor_p", "sensor_vt", "sensor_n"],
               tmp_path_factory.mktemp("zout"), sorted(set(SENSOR_SIDE.values())))


@pytest.fixture(scope="module")
def inputs(tmp_path_factory):
    return run("standin_cin.sp", ["cmp_n", "cmp_p"], tmp_path_factory.mktemp("cin"), sorted(set(INPUTS.values())))


def bench_parameters():
    return {**parameters(ROOT / "benches" / "offset.sp"), **parameters(ROOT / "benches" / "offset_n.sp")}


@pytest.mark.parametrize("name", sorted(SENSOR_SIDE))
def test_sensor_side_stand_in_is_the_chain_at_tt(outputs, name):
    assert bench_parameters()[name] == pytest.approx(outputs[SENSOR_SIDE[name]], rel=0.02)


def test_tap_side_stand_in_is_the_ladder_at_each_tap():
    resistances = REF_LADDER.resistances()
    total = sum(resistances) + REF_LADDER.switch_resistance
    given = bench_parameters()
    above = REF_LADDER.switch_resistance
    checked = 0
    for (tap, _), segment in zip(REF_LADDER.taps, resistances):
        above += segment
        if f"r_{tap}" in given:
            assert given[f"r_{tap}"] == pytest.approx(above * (total - above) / total, rel=0.01), tap
            checked += 1
    assert checked == len(REF_LADDER.taps)


@pytest.mark.parametrize("name", sorted(INPUTS))
def test_bias_sensors_bench_carries_the_comparators_input(inputs, name):
    given = capacitors(ROOT / "benches" / "bias_sensors.sp", list(INPUTS))
    assert given[name] * 1e15 == pytest.approx(inputs[INPUTS[name]], rel=0.03)


@pytest.mark.parametrize("text", ["54.0x", "", "k"])
def test_garbled_number_fails(text):
    with pytest.raises(ValueError):
        value(text)


def test_missing_capacitor_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\ncpout pout 0 85f\n")
    with pytest.raises(ValueError, match="ctvout"):
        capacitors(deck, ["cpout", "ctvout"])
