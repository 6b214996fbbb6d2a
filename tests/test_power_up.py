from pathlib import Path

import pytest

from tumbleslew.sim import measure, ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "power_up.sp"
STAND_IN = Path(__file__).parent / "cases" / "power_up_fake.sp"
FIGURES = ["first_ua", "second_ua", "vddio_ua"]


def run_bench(folder, first, second, text=None):
    stand_in = folder / "stand_in.sp"
    stand_in.write_text(STAND_IN.read_text() if text is None else text)
    head = f".param vdd=1.8\n.param vddio=3.3\n.param first={first}\n.param second={second}\n.include {stand_in}\n"
    log = ngspice.run(ngspice.deck(BENCH.read_text(), head), folder / "run")
    return measure.figures(log, FIGURES)


# the row's limit is 1 uA
@pytest.mark.parametrize("first, second, over", [
    (0.3, 0.8, False),
    (0.8, 0.3, False),
    (1.01, 0.2, True),
    (0.2, 1.01, True),
    # current back into VDDIO counts by its size
    (0.3, -1.5, True),
])
def test_current_is_the_larger_window(tmp_path, first, second, over):
    found = run_bench(tmp_path, first, second)
    assert found["first_ua"] == pytest.approx(first, rel=0.01)
    assert found["second_ua"] == pytest.approx(second, rel=0.01)
    assert found["vddio_ua"] == pytest.approx(max(abs(first), abs(second)), rel=0.01)
    assert (found["vddio_ua"] > 1.0) is over


# The run stops at 3.2 us, before the second window. ngspice then reads an average over a window
# past the last point as 0 without an error, so only the runner's check for the abort fails it.
def test_run_short_of_the_second_window_fails(tmp_path):
    text = STAND_IN.read_text()
    assert text.count("rpad pad vss 1meg\n") == 1
    stopped = text.replace("rpad pad vss 1meg\n", "rpad pad vss 1meg\nbstop pad vss i = 1e-12*sqrt(3.2u - time)\n")
    with pytest.raises(ngspice.SimulationError, match="aborted"):
        run_bench(tmp_path, 0.3, 0.8, stopped)
