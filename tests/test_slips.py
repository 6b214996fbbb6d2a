import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SLIPS = ROOT / "tests" / "cases" / "slips"
UNITS = "tests/test_code_study_units.py"

# each slip's patch and the tests that must fail with it
CATCHING = {
    "order_tie": [f"{UNITS}::test_order_classes_breaks_a_tie_of_typical_and_fast",
                  f"{UNITS}::test_order_classes_reports_a_tie_it_cant_break"],
    "sensing_t": [f"{UNITS}::test_sensing_terms_follow_the_budget_tables",
                  f"{UNITS}::test_temperature_reading_near_its_tap_is_unsure[lower_30mV]",
                  f"{UNITS}::test_temperature_reading_near_its_tap_is_unsure[upper_30mV]"],
    "stress_nested": ["tests/test_stress.py::test_bad_netlist_fails[nested]"],
    "stress_continued_line": ["tests/test_stress.py::test_netlist_error_names_its_line[continued_card]"],
    "raw_two_points": ["tests/test_raw.py::test_two_points_read"],
    "code_table_bare_subckt": ["tests/test_code_table.py::test_leg_widths_from_the_netlist[stage_bare_subckt]"],
}
INPUTS = ["doc/sense_classes.csv", "doc/sense_study_tables.md"]


def copy(folder):
    ignore = shutil.ignore_patterns("__pycache__")
    for name in ("tumbleslew", "tests"):
        shutil.copytree(ROOT / name, folder / name, ignore=ignore)
    for name in INPUTS:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, folder / name)
    return folder


def run_tests(folder, ids):
    env = {key: value for key, value in os.environ.items() if key != "PYTEST_ADDOPTS"}
    env["PYTHONPATH"] = str(folder)
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", *ids],
                          cwd=folder, env=env, capture_output=True, text=True)


def test_every_patch_has_its_tests():
    assert sorted(path.stem for path in SLIPS.glob("*.patch")) == sorted(CATCHING)


def test_catching_tests_pass_on_a_clean_copy(tmp_path):
    done = run_tests(copy(tmp_path / "copy"), [test for tests in CATCHING.values() for test in tests])
    assert done.returncode == 0, done.stdout + done.stderr


@pytest.mark.parametrize("slip", CATCHING)
def test_slip_is_caught(tmp_path, slip):
    folder = copy(tmp_path / "copy")

    # The ceiling keeps git from taking a repository above the copy for its own.
    applied = subprocess.run(["git", "apply", str(SLIPS / f"{slip}.patch")], cwd=folder, capture_output=True,
                             text=True, env={**os.environ, "GIT_CEILING_DIRECTORIES": str(tmp_path)})
    assert applied.returncode == 0, applied.stderr

    done = run_tests(folder, CATCHING[slip])
    assert done.returncode == 1, done.stdout + done.stderr
    failed = {line.split(" - ")[0].removeprefix("FAILED ") for line in done.stdout.splitlines()
              if line.startswith("FAILED ")}
    assert failed == set(CATCHING[slip]), done.stdout
