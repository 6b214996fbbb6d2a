from pathlib import Path

import pytest

from tumbleslew.sim import measure, ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "code_sweep.sp"
STAND_IN = Path(__file__).parent / "cases" / "code_sweep_fake.sp"
VDDIO = 3.3
PAD = 20e-12
CODES = range(8)

# leg currents in mA, delays and gaps in ns
NOMINAL = {"up_0": 8, "up_a": 2, "up_b": 4, "up_c": 8, "down_0": 8, "down_a": 2, "down_b": 4, "down_c": 8,
           "delay_rise": 2, "delay_fall": 2, "gap_rise": 0.5, "gap_fall": 0.5}
EDGES = [f"{edge}_{kind}_{code}" for code in CODES for edge in ("rise", "fall") for kind in ("slew", "delay", "gap")]
SUMMARY = ["slew_slowest", "slew_fastest", "delay_ns", "bbm_gap_ns", "code_order", "p1b_share"]


def run_bench(folder, text=None, **changes):
    stand_in = folder / "stand_in.sp"
    stand_in.write_text(STAND_IN.read_text() if text is None else text)
    values = {**NOMINAL, **changes}
    head = (".param vdd=1.8\n.param vddio=3.3\n"
            + "".join(f".param {name}={value}\n" for name, value in values.items())
            + f".include {stand_in}\n")
    log = ngspice.run(ngspice.deck(BENCH.read_text(), head), folder / "run")
    return measure.figures(log, EDGES + SUMMARY)


def slews(changes):
    """Rise and fall slew in V/ns of every code, from the stand-in's leg currents into the pad."""
    values = {**NOMINAL, **changes}
    found = {}
    for code in CODES:
        for edge, side in (("rise", "up"), ("fall", "down")):
            current = values[f"{side}_0"] + sum(values[f"{side}_{leg}"] for bit, leg in enumerate("abc")
                                                if code >> bit & 1)
            found[f"{edge}_slew_{code}"] = current * 1e-3 / PAD / 1e9
    return found


def delays(changes):
    """Rise and fall delay in ns of every code: the gate's own delay, then half of VDDIO at the code's slew."""
    values = {**NOMINAL, **changes}
    found = {}
    for name, slew in slews(changes).items():
        edge, _, code = name.split("_")
        found[f"{edge}_delay_{code}"] = values[f"delay_{edge}"] + VDDIO / 2 / slew
    return found


# 8 mA with 2, 4 and 8 mA legs into 20 pF gives 0.4 V/ns at code 0 up to 1.1 V/ns at code 7, and
# the delay is 2 ns plus 1.65 V at that slew
def test_nominal_stand_in(tmp_path):
    found = run_bench(tmp_path)
    expected_delays = [6.125, 5.3, 4.75, 4.357, 4.0625, 3.833, 3.65, 3.5]
    for code in CODES:
        for edge in ("rise", "fall"):
            assert found[f"{edge}_slew_{code}"] == pytest.approx(0.4 + 0.1 * code, rel=0.02)
            assert found[f"{edge}_delay_{code}"] == pytest.approx(expected_delays[code], abs=0.005)
            assert found[f"{edge}_gap_{code}"] == pytest.approx(0.5, abs=0.002)
    assert found["slew_slowest"] == pytest.approx(0.4, rel=0.02)
    assert found["slew_fastest"] == pytest.approx(1.1, rel=0.02)
    assert found["delay_ns"] == pytest.approx(6.125, abs=0.005)
    assert found["bbm_gap_ns"] == pytest.approx(0.5, abs=0.002)
    assert found["code_order"] == 1
    assert found["p1b_share"] == pytest.approx(1.5, rel=0.02)


# P1b at half its current, 2 mA beside the base's 8 mA; the pull-down's leg b does not count
def test_p1b_share_of_a_weak_p1b(tmp_path):
    found = run_bench(tmp_path, up_b=2, down_b=1)
    assert found["p1b_share"] == pytest.approx(1.25, rel=0.02)


# slowest on the rise and fastest on the fall, then the other way round
@pytest.mark.parametrize("changes", [
    {"up_0": 7, "down_0": 9, "up_c": 9},
    {"down_0": 6},
], ids=["weak_pull_up", "weak_pull_down"])
def test_slowest_and_fastest_edges(tmp_path, changes):
    found = run_bench(tmp_path, **changes)
    expected = slews(changes)
    for name, slew in expected.items():
        assert found[name] == pytest.approx(slew, rel=0.02), name
    assert found["slew_slowest"] == pytest.approx(min(expected.values()), rel=0.02)
    assert found["slew_fastest"] == pytest.approx(max(expected.values()), rel=0.02)


# Leg c at 1.5 mA leaves code 4 (9.5 mA) below code 3 (14 mA) on the rise only, and leg b at
# 1.9 mA leaves code 2 (9.9 mA) below code 1 (10 mA) on the fall only.
@pytest.mark.parametrize("changes, order", [
    ({}, 1),
    ({"up_c": 1.5}, 0),
    ({"down_b": 1.9}, 0),
], ids=["binary", "rise_step_slower", "fall_step_slower"])
def test_code_order(tmp_path, changes, order):
    found = run_bench(tmp_path, **changes)
    for name, slew in slews(changes).items():
        assert found[name] == pytest.approx(slew, rel=0.02), name
    assert found["code_order"] == order


@pytest.mark.parametrize("rise, fall", [(0.3, 0.8), (0.8, 0.3), (0.09, 0.3), (0.3, 0.09)])
def test_least_gap(tmp_path, rise, fall):
    found = run_bench(tmp_path, gap_rise=rise, gap_fall=fall)
    for code in CODES:
        assert found[f"rise_gap_{code}"] == pytest.approx(rise, abs=0.002)
        assert found[f"fall_gap_{code}"] == pytest.approx(fall, abs=0.002)
    assert found["bbm_gap_ns"] == pytest.approx(min(rise, fall), abs=0.002)
    assert (found["bbm_gap_ns"] < 0.1) == (min(rise, fall) < 0.1)


# the last case has the later gate on the rise and the longer delay on the fall, from a weak pull-down
@pytest.mark.parametrize("changes", [
    {"delay_rise": 3, "delay_fall": 2},
    {"delay_rise": 2, "delay_fall": 3},
    {"delay_rise": 3, "delay_fall": 2, "down_0": 6},
], ids=["rise_later", "fall_later", "fall_slower"])
def test_longest_delay(tmp_path, changes):
    found = run_bench(tmp_path, **changes)
    expected = delays(changes)
    for name, delay in expected.items():
        assert found[name] == pytest.approx(delay, abs=0.005), name
    assert found["delay_ns"] == pytest.approx(max(expected.values()), abs=0.005)


# the pull-up stops at 70 % of VDDIO
def test_pad_short_of_the_top_fails(tmp_path):
    text = STAND_IN.read_text()
    assert text.count("v(vddio, pad)/0.1") == 1
    short = text.replace("v(vddio, pad)/0.1", "(0.7*v(vddio, vss) - v(pad, vss))/0.1")
    with pytest.raises(ngspice.SimulationError, match="r80_0"):
        run_bench(tmp_path, short)


def test_late_edge_fails_instead_of_reading_the_next_code(tmp_path):
    """A base leg too weak to cross the band in its half period must fail, not measure the next code's edge."""
    with pytest.raises(ngspice.SimulationError, match="r80_0"):
        run_bench(tmp_path, up_0=0.5)
