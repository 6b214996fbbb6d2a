import os
import subprocess
import sys
from pathlib import Path

import pytest

from tumbleslew.driver import code_table

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "code_table"

FAILING = {
    "missing_file": "missing_file.csv: No such file or directory",
    "wrong_header": r"wrong_header.csv:3: header '.*ncode,pcode,points', expected",
    "no_header": r"no_header.csv:3: header '-1,-1,-1,-1,0,4,2'",
    "garbled": "garbled.csv:38: 6 columns, 7 expected",
    "not_integer": "not_integer.csv:18: pcode '2.5' is not a whole number",
    "code_8": "code_8.csv:66: ncode 8 is outside 0 to 7",
    "code_minus_1": "code_minus_1.csv:22: pcode -1 is outside 0 to 7",
    "class_2": "class_2.csv:84: p_class 2 is outside -1 to 1",
    "class_minus_2": "class_minus_2.csv:41: vt_class -2 is outside -1 to 1",
    "points_negative": "points_negative.csv:54: points -1 is negative",
    "duplicated": r"duplicated.csv:72: classes \(1, 0, 0, 0\) are already given on line 71",
    "missing": r"missing.csv: 1 of the 81 class combinations are missing, first \(0, 1, 1, -1\)",
    "empty": "empty.csv: no header",
    "no_rows": "no_rows.csv: no data row",
}

# slow, typical and fast codes (pcode, ncode) of each readable case
READABLE = {
    "good": ([(5, 6), (3, 4), (1, 2)], True),
    "p_tied": ([(3, 6), (3, 4), (1, 2)], False),
    "n_tied": ([(5, 6), (3, 4), (1, 4)], False),
    "p_reversed": ([(1, 6), (3, 4), (5, 2)], False),
    "n_reversed": ([(5, 2), (3, 4), (1, 6)], False),
}


def run(path):
    return subprocess.run([sys.executable, "-m", "tumbleslew.driver.code_table", str(path)],
                          capture_output=True, text=True, cwd=ROOT, env={**os.environ, "PYTHONPATH": str(ROOT)})


def test_good_table_covers_every_class_and_code_limit():
    table = code_table.read(CASES / "good.csv")
    assert sorted(table) == sorted(code_table.COMBINATIONS)
    assert {code for codes in table.values() for code in codes} == set(range(8))
    assert table[(1, -1, 1, 1)] == (7, 7)


def test_row_order_is_free(tmp_path):
    lines = (CASES / "good.csv").read_text().splitlines()
    shuffled = tmp_path / "reversed.csv"
    shuffled.write_text("\n".join(lines[:3] + lines[:2:-1]) + "\n")
    assert code_table.read(shuffled) == code_table.read(CASES / "good.csv")


@pytest.mark.parametrize("name", READABLE)
def test_distinct(name):
    codes, distinct = READABLE[name]
    table = code_table.read(CASES / f"{name}.csv")
    assert code_table.class_codes(table) == codes
    assert code_table.distinct(table) is distinct


@pytest.mark.parametrize("name", READABLE)
def test_command_prints_distinct_ok(name):
    result = run(CASES / f"{name}.csv")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line for line in lines if "distinct_ok" in line] == [f"distinct_ok = {int(READABLE[name][1])}"]
    assert lines[-1].startswith("distinct_ok")


@pytest.mark.parametrize("name", FAILING)
def test_bad_table_fails(name):
    with pytest.raises(code_table.TableError, match=FAILING[name]):
        code_table.read(CASES / f"{name}.csv")


@pytest.mark.parametrize("name", FAILING)
def test_command_fails_on_bad_table(name):
    result = run(CASES / f"{name}.csv")
    assert result.returncode == 1
    assert "distinct_ok" not in result.stdout
    assert len(result.stderr.splitlines()) == 1
    assert f"{name}.csv" in result.stderr


def test_command_reads_default_table(monkeypatch, capsys):
    monkeypatch.setattr(code_table, "DEFAULT", CASES / "good.csv")
    assert code_table.main([]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "distinct_ok = 1"


def run_with(table, netlist):
    return subprocess.run([sys.executable, "-m", "tumbleslew.driver.code_table", str(table), "--netlist", str(netlist)],
                          capture_output=True, text=True, cwd=ROOT, env={**os.environ, "PYTHONPATH": str(ROOT)})


@pytest.mark.parametrize("name", ["stage_binary", "stage_metres", "stage_bare_subckt"])
def test_leg_widths_from_the_netlist(name):
    widths = code_table.leg_widths(CASES / f"{name}.spice")
    assert widths == pytest.approx({"PGa": 8, "PGb": 16, "PGc": 32, "PG0": 32, "NGa": 4, "NGb": 8, "NGc": 16, "NG0": 16})
    assert code_table.drive(widths, "P", 5) == pytest.approx(72)


@pytest.mark.parametrize("name, ordered", [("stage_binary", True), ("stage_b_over_c", False)])
def test_drive_order_comes_from_the_leg_widths(name, ordered):
    table = code_table.read(CASES / "good.csv")
    assert code_table.distinct(table, code_table.leg_widths(CASES / f"{name}.spice")) is ordered
    done = run_with(CASES / "good.csv", CASES / f"{name}.spice")
    assert done.returncode == 0
    assert done.stdout.splitlines()[-1] == f"distinct_ok = {int(ordered)}"


@pytest.mark.parametrize("name, message", [
    ("stage_no_ngc", "no leg on NGc"),
    ("stage_garbled_width", "can't read the width of x2"),
    ("no_such_stage", "No such file or directory"),
])
def test_bad_netlist_fails(name, message):
    done = run_with(CASES / "good.csv", CASES / f"{name}.spice")
    assert done.returncode == 1
    assert "distinct_ok" not in done.stdout
    assert message in done.stderr
