from pathlib import Path

import pytest

from tumbleslew.sim import measure, ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "mirror.sp"
CASES = Path(__file__).parent / "cases"


def run_bench(folder, slope, balance):
    stand_in = (CASES / "mirror_fake.sp").read_text().replace("@SLOPE@", str(slope)).replace("@BALANCE@", str(balance))
    log = ngspice.run(ngspice.deck(BENCH.read_text(), stand_in), folder)
    return measure.figures(log, ["error_pct", "low_end_pct", "high_end_pct"])


# The stand-in's error is linear in V(OUT), so the worst point is an end of the range, 0.4 V or
# 2.5 V, and the bench must pick the end of larger magnitude whichever sign and end it is.
@pytest.mark.parametrize("slope, balance, low, high", [
    (-1e-4, 1.9, 0.015, -0.006),
    (1e-4, 0.9, -0.005, 0.016),
    (1e-4, 1.9, -0.015, 0.006),
    (-1e-4, 0.9, 0.005, -0.016),
])
def test_larger_end_is_picked(tmp_path, slope, balance, low, high):
    found = run_bench(tmp_path, slope, balance)
    assert found["low_end_pct"] == pytest.approx(low, rel=1e-3)
    assert found["high_end_pct"] == pytest.approx(high, rel=1e-3)
    assert found["error_pct"] == pytest.approx(max(abs(low), abs(high)), rel=1e-3)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(ngspice.deck(BENCH.read_text(), ".param vdd=3.3\n"), tmp_path)
