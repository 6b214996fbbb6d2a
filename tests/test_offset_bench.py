from itertools import permutations
from pathlib import Path

import pytest

from tumbleslew.sim import measure, ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
STAND_IN = CASES / "offset_fake.sp"

# Nine steps halve the +/- 50 mV bracket, and the bench prints the last bracket's midpoint.
RESOLUTION = 100 / 2**9
NAMES = ("p", "vt", "t", "n")
BENCH_OF = {"p": "offset", "vt": "offset", "t": "offset", "n": "offset_n"}
FIGURES = {"offset": ["offset_mv", "offset_p_mv", "offset_vt_mv", "offset_t_mv"], "offset_n": ["offset_mv"]}
SETTINGS = {"offset": 0, "sense": 1, "stuck": 0, "dead": 0}


def run_bench(folder, bench, swing=1.0, **changes):
    """The bench's figures on the stand-ins, every comparator reading right with no offset unless changed
    (offset_p=5, stuck_t=-1, ...)."""
    values = {f"{setting}_{name}": value for setting, value in SETTINGS.items() for name in NAMES}
    unknown = set(changes) - set(values)
    if unknown:
        raise ValueError(f"no stand-in setting {', '.join(sorted(unknown))}")
    values.update(changes)
    head = ngspice.header(STAND_IN, "tt", vdd=1.8, params={"vddio": 3.3, "swing": swing, **values})
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    log = ngspice.run(ngspice.deck(text, head), folder / bench)
    return measure.figures(log, FIGURES[bench])


def own_figure(name):
    return "offset_mv" if name == "n" else f"offset_{name}_mv"


# the bracket's ends

@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("setting, value, message", [
    ("stuck", -1, "bracket_high"),
    ("stuck", 1, "bracket_low"),
    ("dead", 1e6, "bracket_low"),
], ids=["always_low", "always_high", "never_resolves"])
def test_comparator_that_never_flips_fails(tmp_path, name, setting, value, message):
    with pytest.raises(ngspice.SimulationError, match=message):
        run_bench(tmp_path, BENCH_OF[name], **{f"{setting}_{name}": value})


@pytest.mark.parametrize("name", NAMES)
def test_comparator_that_reads_backwards_fails(tmp_path, name):
    with pytest.raises(ngspice.SimulationError, match="bracket_low"):
        run_bench(tmp_path, BENCH_OF[name], **{f"sense_{name}": -1})


@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("offset", [45, -45])
def test_offset_inside_the_bracket_is_found(tmp_path, name, offset):
    found = run_bench(tmp_path, BENCH_OF[name], **{f"offset_{name}": offset})
    assert found[own_figure(name)] == pytest.approx(offset, abs=RESOLUTION / 2)
    assert found["offset_mv"] == pytest.approx(offset, abs=RESOLUTION / 2)


@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("offset, message", [(55, "bracket_high"), (-55, "bracket_low")])
def test_offset_outside_the_bracket_fails(tmp_path, name, offset, message):
    with pytest.raises(ngspice.SimulationError, match=message):
        run_bench(tmp_path, BENCH_OF[name], **{f"offset_{name}": offset})


# A decision counts as resolved with the outputs more than VDDIO/2 apart.
@pytest.mark.parametrize("bench", ["offset", "offset_n"])
def test_half_resolved_latch_fails(tmp_path, bench):
    with pytest.raises(ngspice.SimulationError, match="bracket_low"):
        run_bench(tmp_path, bench, swing=0.45)


@pytest.mark.parametrize("bench", ["offset", "offset_n"])
def test_just_resolved_latch_is_read(tmp_path, bench):
    offsets = {"p": 5, "vt": -9, "t": 1, "n": -9}
    found = run_bench(tmp_path, bench, swing=0.55, **{f"offset_{name}": value for name, value in offsets.items()})
    for name, value in offsets.items():
        if BENCH_OF[name] == bench:
            assert found[own_figure(name)] == pytest.approx(value, abs=RESOLUTION / 2), name


# the worst of three

@pytest.mark.parametrize("sign", [1, -1], ids=["negative_worst", "positive_worst"])
@pytest.mark.parametrize("smaller, larger", list(permutations(("p", "vt", "t"), 2)))
def test_offset_is_the_largest_magnitude_with_its_sign(tmp_path, sign, smaller, larger):
    offsets = {"p": 1, "vt": 1, "t": 1, smaller: 5 * sign, larger: -9 * sign}
    found = run_bench(tmp_path, "offset", **{f"offset_{name}": value for name, value in offsets.items()})
    assert found["offset_mv"] == pytest.approx(-9 * sign, abs=RESOLUTION / 2)
    for name, value in offsets.items():
        assert found[own_figure(name)] == pytest.approx(value, abs=RESOLUTION / 2), name


@pytest.mark.parametrize("offset", [5, -9])
def test_n_offset_is_found(tmp_path, offset):
    found = run_bench(tmp_path, "offset_n", offset_n=offset)
    assert found["offset_mv"] == pytest.approx(offset, abs=RESOLUTION / 2)


# The bisection checks resolution at the bracket's ends only.
@pytest.mark.xfail(strict=True, raises=pytest.fail.Exception,
                   reason="listed miss: an unresolved decision inside the bracket is counted as low, so a latch "
                          "that resolves only 10 mV from its -12 mV offset reports -2 mV and the run passes")
@pytest.mark.parametrize("name", ["p", "n"])
def test_unresolved_decision_inside_the_bracket_fails(tmp_path, name):
    with pytest.raises(ngspice.SimulationError):
        run_bench(tmp_path, BENCH_OF[name], **{f"offset_{name}": -12, f"dead_{name}": 10})


# the log

def test_log_is_read():
    found = measure.figures((CASES / "offset_bench_good.txt").read_text(), FIGURES["offset"])
    assert found == {"offset_mv": -9.08202, "offset_p_mv": 4.980475, "offset_vt_mv": -9.08202,
                     "offset_t_mv": 1.074215}


@pytest.mark.parametrize("case", ["missing", "nan", "cut"])
def test_bad_log_fails(case):
    with pytest.raises(measure.MeasureError, match="offset_mv"):
        measure.figure((CASES / f"offset_bench_{case}.txt").read_text(), "offset_mv")
