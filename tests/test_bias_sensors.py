import csv
import re
from pathlib import Path

import pytest

from library import cells_netlist

from tumbleslew.sim import measure, ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "bias_sensors.sp"
STAND_IN = Path(__file__).parent / "cases" / "bias_sensors_fake.sp"

STARTS = {"f_fast": 1, "f_slow": 1, "f_enable": 1}
LEVELS = {"p_level": 1.9, "n_level": 1.6, "vt_level": 2.4, "ptat_level": 0.9}
MOVES = {"p_move": 0, "n_move": 0, "vt_move": 0, "ptat_move": 0}
IDLES = {"bias_idle": 0.5, "p_idle": 1.5, "vt_idle": 2.5, "n_idle": 4}
FIGURES = ["bias_idle_na", "chains_idle_na", "pout_v", "nout_v", "tvout_v", "margin_v", "settle_mv", "start_ratio",
           "fast_ramp_ratio", "slow_ramp_ratio", "enable_ratio", "ptat_v", "bias_ua"]


def run_stand_in(folder, text=None, **changes):
    values = {**STARTS, **LEVELS, **MOVES, **IDLES, **changes}
    stand_in = folder / "stand_in.sp"
    stand_in.write_text(STAND_IN.read_text() if text is None else text)
    head = (".temp 27\n.param vdd=1.8 vddio=3.3 " + " ".join(f"{name}={value}" for name, value in values.items())
            + f"\n.include {stand_in}\n")
    log = ngspice.run(ngspice.deck(BENCH.read_text(), head), folder / "run")
    return measure.figures(log, FIGURES)


# start-up

@pytest.mark.parametrize("fast, slow, enable, least", [
    (0.90, 0.95, 1.00, 0.90),
    (1.00, 0.95, 0.90, 0.90),
    (0.95, 0.90, 1.00, 0.90),
    (1.00, 0.90, 0.95, 0.90),
    (0.95, 1.00, 0.90, 0.90),
    (1.10, 1.20, 1.05, 1.05),
])
def test_start_is_the_least_of_the_three(tmp_path, fast, slow, enable, least):
    found = run_stand_in(tmp_path, f_fast=fast, f_slow=slow, f_enable=enable)
    assert found["start_ratio"] == pytest.approx(least, rel=1e-4)
    assert found["fast_ramp_ratio"] == pytest.approx(fast, rel=1e-4)
    assert found["slow_ramp_ratio"] == pytest.approx(slow, rel=1e-4)
    assert found["enable_ratio"] == pytest.approx(enable, rel=1e-4)
    assert found["bias_ua"] == pytest.approx(4.0, rel=1e-4)


def test_ptat_is_read_settled(tmp_path):
    found = run_stand_in(tmp_path, ptat_level=0.8, ptat_move=3)
    assert found["ptat_v"] == pytest.approx(0.803, abs=1e-9)


def test_dead_bias_fails(tmp_path):
    text = STAND_IN.read_text().replace("i = 4u*(", "i = 0*(")
    with pytest.raises((ngspice.SimulationError, measure.MeasureError)):
        run_stand_in(tmp_path, text)


# the chains at the compare instant

@pytest.mark.parametrize("p, n, vt, least", [
    (3.0, 1.6, 2.4, 0.3),
    (0.4, 1.6, 2.4, 0.4),
    (1.9, 0.5, 2.4, 0.5),
    (1.9, 2.7, 2.4, 0.6),
    (1.9, 1.6, 3.05, 0.25),
    (1.9, 1.6, 0.35, 0.35),
    (3.0, 1.6, 2.999, 0.3),
    (2.999, 1.6, 3.0, 0.3),
    (1.9, 0.351, 0.35, 0.35),
    (1.9, 0.35, 0.351, 0.35),
], ids=["p_top", "p_bottom", "n_bottom", "n_top", "vt_top", "vt_bottom",
        "p_then_vt", "vt_then_p", "vt_then_n", "n_then_vt"])
def test_margin_is_the_least_rail_distance(tmp_path, p, n, vt, least):
    found = run_stand_in(tmp_path, p_level=p, n_level=n, vt_level=vt)
    assert (found["pout_v"], found["nout_v"], found["tvout_v"]) == pytest.approx((p, n, vt), abs=1e-9)
    assert found["margin_v"] == pytest.approx(least, abs=1e-9)


@pytest.mark.parametrize("moves, largest", [
    ((1.5, 0.2, 0.3, 0.4), 1.5),
    ((0.2, 1.5, 0.3, 0.4), 1.5),
    ((0.2, 0.3, 1.5, 0.4), 1.5),
    ((0.2, 0.3, 0.4, 1.5), 1.5),
    ((1.0, 0.9, 0, 0), 1.0),
    ((0.9, 1.0, 0, 0), 1.0),
    ((0, 0, 1.1, 1.0), 1.1),
    ((0, 0, 1.0, 1.1), 1.1),
    ((-2.0, 1.0, 0, 0), 2.0),
    ((0.5, 0, 0, -0.8), 0.8),
])
def test_settling_is_the_largest_move(tmp_path, moves, largest):
    found = run_stand_in(tmp_path, **dict(zip(MOVES, moves)))
    assert found["settle_mv"] == pytest.approx(largest, abs=1e-6)


def test_idle_currents_read_their_own_supplies(tmp_path):
    found = run_stand_in(tmp_path)
    assert found["bias_idle_na"] == pytest.approx(IDLES["bias_idle"], rel=1e-6)
    assert found["chains_idle_na"] == pytest.approx(IDLES["p_idle"] + IDLES["vt_idle"] + IDLES["n_idle"], rel=1e-6)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("sensor_n vddio vss bias rst out", "sensor_n vddio vss bias out"),
    lambda text: re.sub(r"^\.subckt bias_gen .*?^\.ends\n", "", text, flags=re.MULTILINE | re.DOTALL),
    lambda text: text.replace("{p_level}", "sqrt(-1)"),
], ids=["ports", "no_bias", "nan"])
def test_broken_stand_in_fails(tmp_path, change):
    with pytest.raises((ngspice.SimulationError, measure.MeasureError)):
        run_stand_in(tmp_path, change(STAND_IN.read_text()))


# ngspice falls back to a transient op when a node floats, warns and leaves it at 0 V, so the run
# passes. A dead output still cannot pass, because its 0 V is the margin.
def test_floating_output_reads_no_margin(tmp_path):
    text = re.sub(r"^bout .*\{n_level\}.*\n", "", STAND_IN.read_text(), flags=re.MULTILINE)
    found = run_stand_in(tmp_path, text)
    assert found["nout_v"] == pytest.approx(0, abs=1e-6)
    assert found["margin_v"] == pytest.approx(0, abs=1e-6)


# the one deck against the two that it replaced

RUNS = Path(__file__).parent / "cases" / "bias_sensors"
NOMINAL = "tt temp=27 vddio=3.3"

# row: (the side on which it is tight, largest difference, whether that difference is relative)
AGREEMENT = {
    "bias_start": ("min", 0.0005, True),
    "ptat_low": ("min", 0.001, False),
    "ptat_high": ("max", 0.001, False),
    "sensor_headroom": ("min", 0.001, False),
    "sensor_settling": ("max", 1.0, False),
    "sensing_idle_bias": ("max", 0.10, True),
    "sensing_idle_chains": ("max", 0.10, True),
}


def read_values(path):
    """{(row, where): value} of a values.csv; a missing file, column or number fails."""
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        raise ValueError(f"{path} holds no values")
    found = {}
    for row in rows:
        key = (row["row"], row["where"])
        if key in found:
            raise ValueError(f"{path}: {key} twice")
        found[key] = float(row["value"])
    return found


def tight_points(values, row, side, count=2):
    """The nominal point, or 'tt' for a row held there only, and the count points where the row is tightest."""
    points = {where: value for (name, where), value in values.items() if name == row}
    if not points:
        raise ValueError(f"no values of {row}")
    ordered = sorted(points, key=lambda where: points[where], reverse=side == "max")
    first = NOMINAL if NOMINAL in points else "tt"
    if first not in points:
        raise ValueError(f"{row} has no value at {NOMINAL} or tt")
    return [first] + [where for where in ordered if where != first][:count]


def test_merged_deck_agrees_with_the_separate_ones():
    before, after = read_values(RUNS / "separate.csv"), read_values(RUNS / "merged.csv")
    for row, (side, largest, relative) in AGREEMENT.items():
        points = tight_points(before, row, side)
        assert len(points) == (1 if points == ["tt"] else 3), row
        for where in points:
            old, new = before[row, where], after[row, where]
            difference = abs(new - old) / abs(old) if relative else abs(new - old)
            assert difference <= largest, f"{row} at {where}: {old} before, {new} after"


@pytest.mark.parametrize("values, side, expected", [
    ({"a": 1.0, "b": 0.5, "c": 0.7, "d": 0.9}, "min", ["b", "c"]),
    ({"a": 1.0, "b": 0.7, "c": 0.5, "d": 0.9}, "min", ["c", "b"]),
    ({"a": 1.0, "b": 1.5, "c": 1.7, "d": 0.9}, "max", ["c", "b"]),
    ({"a": 1.0, "b": 1.7, "c": 1.5, "d": 0.9}, "max", ["b", "c"]),
])
def test_tight_points_of_both_sides_in_both_orders(values, side, expected):
    named = {("x", NOMINAL if where == "a" else where): value for where, value in values.items()}
    assert tight_points(named, "x", side) == [NOMINAL, *expected]


def test_tight_points_without_the_nominal_point_fail():
    with pytest.raises(ValueError, match="no value at"):
        tight_points({("x", "ss temp=27 vddio=3.3"): 1.0}, "x", "min")
    with pytest.raises(ValueError, match="no values of"):
        tight_points({("y", NOMINAL): 1.0}, "x", "min")


@pytest.mark.parametrize("text", [
    "",
    "row,where,value,unit,netlist\nptat_low,tt,0.9x,V,schematic\n",
    "row,where,unit,netlist\nptat_low,tt,V,schematic\n",
    "row,where,value,unit,netlist\nptat_low,tt,0.9,V,schematic\nptat_low,tt,0.9,V,schematic\n",
], ids=["empty", "garbled", "no_value", "twice"])
def test_bad_values_file_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises((ValueError, KeyError)):
        read_values(path)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_values(tmp_path / "values.csv")


# The bench's stand-ins for the comparators (their input capacitance and their tail mirrors)
# against the comparators themselves, at tt, 27 C, 3.3 V.

COMPARATORS = Path(__file__).parent / "cases" / "bias_sensors_comparators.sp"
CELLS = ["bias_gen", "sensor_p", "sensor_vt", "sensor_n", "cmp_n", "cmp_p"]
LOADS = re.compile(r"^cpout pout 0 .*?^vtailp .*?\n", re.MULTILINE | re.DOTALL)

# figure: largest difference, stand-ins against the comparators
CLOSE = {"margin_v": 0.001, "settle_mv": 0.2, "start_ratio": 0.001, "ptat_v": 1e-4, "bias_ua": 1e-4,
         "pout_v": 1e-4, "nout_v": 1e-4, "tvout_v": 1e-4}


def with_comparators(text):
    """The bench with the comparators in place of their stand-ins; fails unless the stand-ins are found."""
    found = LOADS.findall(text)
    assert len(found) == 1, "the bench's block of comparator stand-ins is not where the test expects it"
    return LOADS.sub(lambda _: COMPARATORS.read_text(), text)


def run_built(folder, bench):
    head = ngspice.header(cells_netlist(folder, CELLS), "tt", temp=27, vdd=1.8, params={"vddio": 3.3})
    return measure.figures(ngspice.run(ngspice.deck(bench, head), folder / "run"), list(CLOSE))


@pytest.fixture(scope="module")
def both(tmp_path_factory):
    text = BENCH.read_text()
    return (run_built(tmp_path_factory.mktemp("stand_ins"), text),
            run_built(tmp_path_factory.mktemp("comparators"), with_comparators(text)))


@pytest.mark.parametrize("figure", sorted(CLOSE))
def test_stand_ins_load_the_bias_as_the_comparators_do(both, figure):
    stand_ins, comparators = both
    assert stand_ins[figure] == pytest.approx(comparators[figure], abs=CLOSE[figure])


def test_comparators_replace_only_their_stand_ins():
    text = with_comparators(BENCH.read_text())
    assert "cmp_n" in text and "xtailp" not in text and "cpout" not in text
    with pytest.raises(AssertionError):
        with_comparators(BENCH.read_text().replace("vtailp", "vtail_p"))
