import argparse
import csv
import dataclasses
import itertools
import math
import re
import shutil
from pathlib import Path

import numpy
import pytest

from tumbleslew.driver import code_study
from tumbleslew.driver.code_study import Point, StudyError
from tumbleslew.driver.output import OUT_STAGE

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "doc" / "sense_classes.csv"
TABLES = ROOT / "doc" / "sense_study_tables.md"

TYPICAL = (0, 0, 0, 0)
SLOW = (1, -1, 0, 0)
FAST = (-1, 1, 0, 0)
RISING = [0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]
FALLING = [0.25, 0.35, 0.45, 0.55, 0.65, 0.75, 0.85, 0.95]


def point(corner="tt", temp=27.0, vddio=3.3, classes=TYPICAL, possible=None):
    return Point(corner, temp, vddio, classes, possible or (classes,), {})


# classify and options

@pytest.mark.parametrize("reading, expected", [(0.6001, 1), (0.5999, 0), (0.6, 0), (0.5001, 0), (0.4999, -1),
                                               (0.5, 0)])
def test_classify_at_each_tap(reading, expected):
    assert code_study.classify(reading, 0.6, 0.5) == expected


@pytest.mark.parametrize("reading, margin, expected", [
    (0.595, 0.006, (0, 1)), (0.595, 0.004, (0,)),
    (0.505, 0.006, (-1, 0)), (0.505, 0.004, (0,)),
    (0.605, 0.006, (0, 1)), (0.605, 0.004, (1,)),
    (0.495, 0.006, (-1, 0)), (0.495, 0.004, (-1,)),
])
def test_options_across_a_tap(reading, margin, expected):
    assert code_study.options(reading, 0.6, 0.5, margin) == expected


def test_options_wider_than_the_taps_keeps_the_middle_class():
    assert code_study.options(0.605, 0.6, 0.59, 0.02) == (-1, 0, 1)


# read_classes

@pytest.fixture
def table():
    """The sense study's table as comment lines, columns and rows, to change and write again."""
    lines = SOURCE.read_text().splitlines()
    reader = csv.DictReader(line for line in lines if not line.startswith("#"))
    return [line for line in lines if line.startswith("#")], reader.fieldnames, list(reader)


def write_classes(path, comments, columns, rows):
    with open(path, "w", newline="") as stream:
        stream.write("".join(line + "\n" for line in comments))
        writer = csv.DictWriter(stream, columns, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    return path


def row_at(rows, corner, temp, vddio):
    return next(row for row in rows
                if row["corner"] == corner and float(row["temp"]) == temp and float(row["vddio"]) == vddio)


def taps(comments):
    line = next(line for line in comments if line.startswith("# Taps"))
    return {name: float(value) for name, value in re.findall(r"(\w+)=([\d.]+)", line)}


def test_real_table_reads():
    points = code_study.read_classes(SOURCE)
    assert len(points) == 117
    assert {item.key for item in points} == {(corner, float(temp), vddio) for corner in code_study.CORNERS
                                             for temp in code_study.TEMPS for vddio in code_study.SUPPLIES}
    assert any(item.unsure for item in points)
    assert not all(item.unsure for item in points)
    assert all(item.classes in item.possible for item in points)


def test_rewritten_table_reads_the_same(tmp_path, table):
    assert code_study.read_classes(write_classes(tmp_path / "classes.csv", *table)) == \
        code_study.read_classes(SOURCE)


@pytest.mark.parametrize("offset, expected", [(0.005, {0, 1}), (0.05, {1})])
def test_reading_near_its_tap_is_unsure(tmp_path, table, offset, expected):
    comments, columns, rows = table
    row = row_at(rows, "tt", 27.0, 3.3)
    row["pout_v"] = f"{taps(comments)['p_upper'] * 3.3 + offset:.5f}"
    row["p_class"] = "1"
    points = code_study.read_classes(write_classes(tmp_path / "classes.csv", comments, columns, rows))
    found = next(item for item in points if item.key == ("tt", 27.0, 3.3))
    assert found.classes[0] == 1
    assert {classes[0] for classes in found.possible} == expected


@pytest.mark.parametrize("tap, inside, expected", [("t_lower", 0.03, {-1, 0}), ("t_upper", -0.03, {0, 1}),
                                                   ("t_lower", 0.045, {0}), ("t_upper", -0.045, {0})],
                         ids=["lower_30mV", "upper_30mV", "lower_45mV", "upper_45mV"])
def test_temperature_reading_near_its_tap_is_unsure(tap, inside, expected):
    fractions = code_study.taps(SOURCE)
    typical = next(item for item in code_study.read_classes(SOURCE) if item.key == ("tt", 27.0, 3.3))
    readings = {**typical.readings, "ptat_v": fractions[tap] * 3.3 + inside}
    found = code_study.classified("tt", 27.0, 3.3, readings, fractions)
    assert found.classes[3] == 0
    assert {classes[3] for classes in found.possible} == expected


# sensing terms against the sense study's budget tables

def markdown_rows(heading):
    lines = TABLES.read_text().splitlines()
    assert heading in lines, f"{TABLES.name} has no table {heading!r}"
    body = itertools.takewhile(lambda line: line.startswith("|"), lines[lines.index(heading) + 2:])
    header, _, *rows = [[cell.strip() for cell in line.strip("|").split("|")] for line in body]
    return [dict(zip(header, row, strict=True)) for row in rows]


def test_sensing_terms_follow_the_budget_tables():
    budget = markdown_rows("## Budget at 3 sigma (mV) at each corner with samples, worst of the two taps")
    readings = markdown_rows("## Readings at 27 C, 3.3 V")
    sampled = {row["corner"] for row in readings if row["sigma pout_v (mV)"]}
    assert sampled
    assert sorted((row["corner"], row["reading"]) for row in budget) == sorted(itertools.product(sampled, "pn"))

    comparator = {float(row["comparator_mv"]) for row in budget}
    assert len(comparator) == 1
    expected = {sensor: max(float(row["whole_mv"]) for row in budget if row["reading"] == sensor) for sensor in "pn"}

    # The VT and T taps sit on the same ladder, so they take the largest ladder term of the P and N taps.
    ladder = max(float(row["ladder_mv"]) for row in budget)
    for sensor, reading in (("vt", "tvout_v"), ("t", "ptat_v")):
        spread = max(float(row[f"sigma {reading} (mV)"]) for row in readings if row["corner"] in sampled)
        expected[sensor] = math.hypot(*comparator, 3 * spread, ladder)

    found = {sensor: 1000 * value for sensor, value in code_study.SENSING_3SIGMA.items()}
    assert found == pytest.approx(expected, abs=0.5)


def test_missing_table_fails(tmp_path):
    with pytest.raises(StudyError, match="does not exist"):
        code_study.read_classes(tmp_path / "missing.csv")


def test_table_without_taps_fails(tmp_path, table):
    comments, columns, rows = table
    comments = [line for line in comments if not line.startswith("# Taps")]
    with pytest.raises(StudyError, match="gives 0 taps lines"):
        code_study.read_classes(write_classes(tmp_path / "classes.csv", comments, columns, rows))


def test_taps_line_without_one_tap_fails(tmp_path, table):
    comments, columns, rows = table
    comments = [re.sub(r",?\s*\bt_lower=[\d.]+", "", line) for line in comments]
    with pytest.raises(StudyError):
        code_study.read_classes(write_classes(tmp_path / "classes.csv", comments, columns, rows))


def test_garbled_tap_fails(tmp_path, table):
    comments, columns, rows = table
    comments = [re.sub(r"\bt_lower=([\d.]+)", r"t_lower=\1x", line) for line in comments]
    with pytest.raises(StudyError):
        code_study.read_classes(write_classes(tmp_path / "classes.csv", comments, columns, rows))


@pytest.mark.parametrize("column, value", [("pout_v", "1.9l"), ("vddio", "3,3"), ("t_class", "0.5"),
                                           ("ptat_v", "")])
def test_garbled_number_fails(tmp_path, table, column, value):
    comments, columns, rows = table
    row_at(rows, "tt", 27.0, 3.3)[column] = value
    with pytest.raises(StudyError, match="can't read the row"):
        code_study.read_classes(write_classes(tmp_path / "classes.csv", comments, columns, rows))


def test_nan_reading_fails(tmp_path, table):
    comments, columns, rows = table
    row = next(row for row in rows if row["t_class"] == "0")
    row["ptat_v"] = "nan"
    with pytest.raises(StudyError):
        code_study.read_classes(write_classes(tmp_path / "classes.csv", comments, columns, rows))


def test_class_against_its_reading_fails(tmp_path, table):
    comments, columns, rows = table
    row = row_at(rows, "tt", 27.0, 3.3)
    row["t_class"] = "1" if row["t_class"] != "1" else "0"
    with pytest.raises(StudyError, match="against its taps"):
        code_study.read_classes(write_classes(tmp_path / "classes.csv", comments, columns, rows))


@pytest.mark.parametrize("change", ["missing", "twice", "replaced"])
def test_incomplete_grid_fails(tmp_path, table, change):
    comments, columns, rows = table
    row = row_at(rows, "ss", 125.0, 2.97)
    if change == "missing":
        rows.remove(row)
    elif change == "twice":
        rows.append(dict(row))
    else:
        rows.remove(row)
        rows.append(dict(row_at(rows, "tt", 27.0, 3.3)))
    with pytest.raises(StudyError, match="each of the study's 117 points once"):
        code_study.read_classes(write_classes(tmp_path / "classes.csv", comments, columns, rows))


# read_sweep

GRID = dict(corners=("tt", "ss"), temps=(27,), supplies=(2.97, 3.3))


def slew_log(rise, fall):
    lines = ["Circuit: code_sweep"]
    for code in code_study.CODES:
        lines += [f"rise_slew_{code} = {rise[code]:.10e}", f"fall_slew_{code} = {fall[code]:.10e}",
                  f"rise_delay_{code} = 2.1e+00"]
    return "\n".join(lines) + "\n"


def write_run(out, folder, text):
    run = out / "spec" / "code_sweep" / folder
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)
    return run


def write_sweep(out, corners, temps, supplies):
    """A signoff folder whose slews differ at every point; returns them as read_sweep gives them."""
    sweep = {}
    for index, (corner, temp, vddio) in enumerate(itertools.product(corners, temps, supplies)):
        rise = [value * (1 + 0.01 * index) for value in RISING]
        fall = [value * (1 - 0.01 * index) for value in FALLING]
        write_run(out, f"{corner}_temp_{float(temp)}_vddio_{vddio}", slew_log(rise, fall))
        sweep[(corner, float(temp), float(vddio))] = {"rise": rise, "fall": fall}
    return sweep


def test_sweep_reads(tmp_path):
    sweep = write_sweep(tmp_path, **GRID)
    found = code_study.read_sweep(tmp_path, **GRID)
    assert set(found) == set(sweep)
    for key in sweep:
        for edge in code_study.EDGES:
            assert found[key][edge] == pytest.approx(sweep[key][edge], rel=1e-9)


def test_sweep_folder_missing_fails(tmp_path):
    with pytest.raises(StudyError, match="does not exist"):
        code_study.read_sweep(tmp_path, **GRID)


@pytest.mark.parametrize("folder", ["tt_temp_27.0", "tt_vddio_3.3_temp_27.0", "TT_temp_27.0_vddio_3.3",
                                    "tt_temp_27.0_vddio_3.3.bak", "tt_temp_27.0.1_vddio_3.3"])
def test_unreadable_run_folder_fails(tmp_path, folder):
    write_sweep(tmp_path, **GRID)
    write_run(tmp_path, folder, slew_log(RISING, FALLING))
    with pytest.raises(StudyError, match="can't tell"):
        code_study.read_sweep(tmp_path, **GRID)


def test_run_without_log_fails(tmp_path):
    write_sweep(tmp_path, **GRID)
    (tmp_path / "spec" / "code_sweep" / "ss_temp_27.0_vddio_2.97" / "run.log").unlink()
    with pytest.raises(StudyError, match="run.log does not exist"):
        code_study.read_sweep(tmp_path, **GRID)


def test_log_without_one_slew_fails(tmp_path):
    write_sweep(tmp_path, **GRID)
    log = tmp_path / "spec" / "code_sweep" / "tt_temp_27.0_vddio_3.3" / "run.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines()
                           if not line.startswith("fall_slew_7")))
    with pytest.raises(StudyError, match="fall_slew_7 is not in the log"):
        code_study.read_sweep(tmp_path, **GRID)


def test_slew_printed_twice_fails(tmp_path):
    write_sweep(tmp_path, **GRID)
    log = tmp_path / "spec" / "code_sweep" / "tt_temp_27.0_vddio_3.3" / "run.log"
    log.write_text(log.read_text() + "rise_slew_4 = 0.61\n")
    with pytest.raises(StudyError, match="rise_slew_4 is printed 2 times"):
        code_study.read_sweep(tmp_path, **GRID)


def test_point_missing_fails(tmp_path):
    write_sweep(tmp_path, **GRID)
    shutil.rmtree(tmp_path / "spec" / "code_sweep" / "ss_temp_27.0_vddio_3.3")
    with pytest.raises(StudyError, match=r"missing \[\('ss', 27.0, 3.3\)\], not asked for \[\]"):
        code_study.read_sweep(tmp_path, **GRID)


def test_extra_point_fails(tmp_path):
    write_sweep(tmp_path, **GRID)
    write_run(tmp_path, "ff_temp_27.0_vddio_3.3", slew_log(RISING, FALLING))
    with pytest.raises(StudyError, match=r"not asked for \[\('ff', 27.0, 3.3\)\]"):
        code_study.read_sweep(tmp_path, **GRID)


def test_point_run_twice_fails(tmp_path):
    write_sweep(tmp_path, **GRID)
    write_run(tmp_path, "tt_temp_27_vddio_3.30", slew_log(FALLING, RISING))
    with pytest.raises(StudyError):
        code_study.read_sweep(tmp_path, **GRID)


@pytest.mark.parametrize("value", ["0", "-0.42"])
def test_slew_not_above_zero_fails(tmp_path, value):
    write_sweep(tmp_path, **GRID)
    log = tmp_path / "spec" / "code_sweep" / "tt_temp_27.0_vddio_3.3" / "run.log"
    log.write_text(re.sub(r"(?m)^rise_slew_3 = .*$", f"rise_slew_3 = {value}", log.read_text()))
    with pytest.raises(StudyError):
        code_study.read_sweep(tmp_path, **GRID)


# SlewModel

KEY = ("tt", 27.0, 3.3)
SWEEP = {KEY: {"rise": RISING, "fall": FALLING}}


@pytest.mark.parametrize("edge, side", [("rise", "up"), ("fall", "down")])
def test_model_is_exact_at_the_swept_widths(edge, side):
    model = code_study.SlewModel(SWEEP, OUT_STAGE)
    widths = code_study.code_widths(OUT_STAGE, side)
    assert model.slew(KEY, edge, widths) == pytest.approx(SWEEP[KEY][edge], rel=1e-12)


def test_model_reads_unsorted_codes():
    # leg a wider than leg b, so code 1 drives more than code 2
    stage = code_study.with_weights(OUT_STAGE, (4, 2, 8, 12), (2, 4, 7, 6))
    widths = code_study.code_widths(stage, "up")
    assert widths[1] > widths[2]
    model = code_study.SlewModel(SWEEP, stage)
    assert model.slew(KEY, "rise", widths) == pytest.approx(RISING, rel=1e-12)


@pytest.mark.parametrize("edge, side", [("rise", "up"), ("fall", "down")])
def test_model_is_log_log_linear_between_codes(edge, side):
    model = code_study.SlewModel(SWEEP, OUT_STAGE)
    widths = code_study.code_widths(OUT_STAGE, side)
    slews = SWEEP[KEY][edge]
    share = 0.3
    for code in range(7):
        width = widths[code] ** (1 - share) * widths[code + 1] ** share
        expected = slews[code] ** (1 - share) * slews[code + 1] ** share
        assert model.slew(KEY, edge, [width])[0] == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("edge, side", [("rise", "up"), ("fall", "down")])
def test_model_has_no_slew_outside_the_swept_widths(edge, side):
    model = code_study.SlewModel(SWEEP, OUT_STAGE)
    widths = code_study.code_widths(OUT_STAGE, side)
    found = model.slew(KEY, edge, [widths[0] * (1 - 1e-6), widths[0], widths[-1], widths[-1] * (1 + 1e-6)])
    assert numpy.isnan(found[0]) and numpy.isnan(found[3])
    assert found[1:3] == pytest.approx([SWEEP[KEY][edge][0], SWEEP[KEY][edge][-1]], rel=1e-12)


# requirements

def test_sure_point_needs_its_own_slews():
    bounds = code_study.requirements([point()], SWEEP)
    assert set(bounds) == {(TYPICAL, "rise"), (TYPICAL, "fall")}
    for edge, slews in SWEEP[KEY].items():
        least, most = bounds[TYPICAL, edge]
        assert list(least) == slews and list(most) == slews


def test_unsure_point_adds_one_code_either_way():
    other = (1, 0, 0, 0)
    bounds = code_study.requirements([point(possible=(TYPICAL, other))], SWEEP, ("rise",))
    least, most = bounds[TYPICAL, "rise"]
    assert list(least) == pytest.approx([0.2, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8])
    assert list(most) == pytest.approx([0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.9])
    assert [list(value) for value in bounds[other, "rise"]] == [RISING, RISING]
    assert set(bounds) == {(TYPICAL, "rise"), (other, "rise")}


def test_points_of_one_tuple_take_least_and_greatest():
    low = {"rise": [value * 0.9 for value in RISING], "fall": [value * 1.1 for value in FALLING]}
    points = [point("ss"), point("ff")]
    for first, second in ((low, SWEEP[KEY]), (SWEEP[KEY], low)):
        slews = {("ss", 27.0, 3.3): first, ("ff", 27.0, 3.3): second}
        bounds = code_study.requirements(points, slews)
        assert list(bounds[TYPICAL, "rise"][0]) == pytest.approx(low["rise"])
        assert list(bounds[TYPICAL, "rise"][1]) == pytest.approx(RISING)
        assert list(bounds[TYPICAL, "fall"][0]) == pytest.approx(FALLING)
        assert list(bounds[TYPICAL, "fall"][1]) == pytest.approx(low["fall"])


def test_nan_slew_rules_out_its_code():
    slews = {KEY: {"rise": [math.nan] + RISING[1:], "fall": FALLING}}
    least, most = code_study.requirements([point()], slews)[TYPICAL, "rise"]
    assert least[0] == -math.inf and most[0] == math.inf
    assert list(least[1:]) == RISING[1:]


# best_window and choose_codes

def bounds_of(codes, classes=TYPICAL, edge="rise"):
    """Bounds of one tuple and edge with the given {code: (least, most)}; other codes can't be used."""
    least, most = numpy.full(8, -math.inf), numpy.full(8, math.inf)
    for code, (low, high) in codes.items():
        least[code], most[code] = low, high
    return {(classes, edge): (least, most)}


@pytest.mark.parametrize("first, second, expected", [
    ((0.5, 0.8), (0.6, 0.9), (0.6, 0.9)),
    ((0.6, 0.9), (0.5, 0.8), (0.6, 0.9)),
    ((0.5, 0.7), (0.6, 0.9), (0.5, 0.7)),
    ((0.6, 0.9), (0.5, 0.7), (0.5, 0.7)),
])
def test_best_window_takes_least_ratio(first, second, expected):
    assert code_study.best_window(bounds_of({2: first, 3: second})) == pytest.approx(expected)


@pytest.mark.parametrize("first, second", [((0.4, 0.6), (0.6, 0.9)), ((0.6, 0.9), (0.4, 0.6))])
def test_best_window_of_equal_ratios_is_centred(first, second):
    assert code_study.best_window(bounds_of({2: first, 3: second})) == pytest.approx((0.6, 0.9))


def test_best_window_covers_every_tuple():
    bounds = {**bounds_of({2: (0.5, 0.6), 3: (0.7, 0.8)}), **bounds_of({5: (0.65, 0.75)}, SLOW)}
    assert code_study.best_window(bounds) == pytest.approx((0.65, 0.8))


def test_no_window_fails():
    bounds = {**bounds_of({2: (0.5, 0.6)}), **bounds_of({}, SLOW)}
    with pytest.raises(StudyError, match="no window"):
        code_study.best_window(bounds)


def test_no_slew_at_all_fails():
    with pytest.raises(StudyError, match="no window"):
        code_study.best_window(bounds_of({}))


@pytest.mark.parametrize("first, second, expected", [((0.45, 0.6), (0.55, 0.75), 3), ((0.55, 0.75), (0.45, 0.6), 2)])
def test_choose_codes_centres_the_slews(first, second, expected):
    chosen, fitting = code_study.choose_codes(bounds_of({2: first, 3: second}), (0.4, 1.0))
    assert chosen == {(TYPICAL, "rise"): expected}
    assert fitting == {(TYPICAL, "rise"): [2, 3]}


@pytest.mark.parametrize("codes", [{2: (0.39, 0.6)}, {2: (0.45, 1.01)}, {}])
def test_tuple_without_a_code_in_the_window_fails(codes):
    bounds = {**bounds_of({3: (0.5, 0.9)}), **bounds_of(codes, SLOW)}
    with pytest.raises(StudyError, match="has no code inside"):
        code_study.choose_codes(bounds, (0.4, 1.0))


# order_classes and fill_table

def class_codes(rise, fall):
    chosen = {}
    for edge, codes in (("rise", rise), ("fall", fall)):
        for classes, code in zip((SLOW, TYPICAL, FAST), codes):
            chosen[classes, edge] = code
    return chosen


def test_order_classes_moves_codes_into_drive_order():
    chosen = class_codes((3, 3, 3), (6, 4, 2))
    fitting = {key: [2, 3, 4] for key in chosen}
    assert code_study.order_classes(chosen, fitting) == []
    assert chosen == class_codes((4, 3, 2), (6, 4, 2))


def test_order_classes_keeps_codes_in_order():
    chosen = class_codes((5, 3, 1), (7, 4, 0))
    fitting = {key: list(code_study.CODES) for key in chosen}
    assert code_study.order_classes(chosen, fitting) == []
    assert chosen == class_codes((5, 3, 1), (7, 4, 0))


@pytest.mark.parametrize("side", ["rise", "fall"])
def test_order_classes_reports_the_side_it_cant_order(side):
    chosen = class_codes((3, 3, 3), (3, 3, 3))
    fitting = {key: [3] if key[1] == side else [2, 3, 4] for key in chosen}
    assert code_study.order_classes(chosen, fitting) == [side]
    assert [chosen[classes, side] for classes in (SLOW, TYPICAL, FAST)] == [3, 3, 3]


def test_order_classes_breaks_a_tie_of_typical_and_fast():
    chosen = class_codes((5, 3, 3), (6, 4, 2))
    fitting = {key: [1, 2, 3, 4, 5, 6] for key in chosen}
    assert code_study.order_classes(chosen, fitting) == []
    slow, typical, fast = (chosen[classes, "rise"] for classes in (SLOW, TYPICAL, FAST))
    assert slow > typical > fast


def test_order_classes_reports_a_tie_it_cant_break():
    chosen = class_codes((5, 3, 3), (6, 4, 2))
    fitting = {key: [1, 2, 3, 4, 5, 6] for key in chosen}
    fitting[TYPICAL, "rise"] = [1, 2, 3]
    fitting[FAST, "rise"] = [3]
    assert code_study.order_classes(chosen, fitting) == ["rise"]


def test_order_classes_reports_a_side_without_fast():
    chosen = class_codes((4, 3, 2), (6, 4, 2))
    del chosen[FAST, "fall"]
    fitting = {key: list(code_study.CODES) for key in chosen}
    assert code_study.order_classes(chosen, fitting) == ["fall"]


def test_fill_table_gives_every_tuple():
    chosen = {**class_codes((5, 3, 1), (6, 4, 2)), ((1, 1, 1, 0), "rise"): 7, ((1, 1, 1, 0), "fall"): 0}
    table = code_study.fill_table(chosen)
    assert sorted(table) == sorted(itertools.product((-1, 0, 1), repeat=4))
    assert table[SLOW] == (5, 6) and table[TYPICAL] == (3, 4) and table[FAST] == (1, 2)
    assert table[(1, 1, 1, 0)] == (7, 0)
    assert table[(1, 1, 1, 1)] == (7, 0)
    assert table[(-1, 1, 0, -1)] == (1, 2)
    # one step from typical and from slow; typical is the lower tuple
    assert table[(1, 0, 0, 0)] == (3, 4)


# compensated and ratio

def test_compensated_takes_every_code_that_errors_allow():
    other = (1, 0, 0, 0)
    points = [point("tt", possible=(TYPICAL, other)), point("ss", classes=SLOW), point("ff", classes=FAST,
                                                                                        possible=(FAST, TYPICAL))]
    slews = {item.key: SWEEP[KEY] for item in points}
    table = {TYPICAL: (3, 3), other: (5, 0), SLOW: (7, 7), FAST: (0, 0)}
    found = code_study.compensated(points, slews, table)
    assert found[("tt", 27.0, 3.3)]["rise"] == {"code": 3, "slew": 0.5, "least": 0.4, "most": 0.7}
    assert found[("tt", 27.0, 3.3)]["fall"] == {"code": 3, "slew": 0.55, "least": 0.25, "most": 0.65}
    assert found[("ss", 27.0, 3.3)]["rise"] == {"code": 7, "slew": 0.9, "least": 0.9, "most": 0.9}
    assert found[("ff", 27.0, 3.3)]["rise"] == {"code": 0, "slew": 0.2, "least": 0.2, "most": 0.5}
    exact = code_study.compensated(points, slews, table, errors=False)
    assert exact[("tt", 27.0, 3.3)]["rise"] == {"code": 3, "slew": 0.5, "least": 0.5, "most": 0.5}


def test_compensated_clips_the_step_at_code_7():
    table = {TYPICAL: (7, 7), SLOW: (7, 7)}
    found = code_study.compensated([point(possible=(TYPICAL, SLOW))], SWEEP, table)
    assert found[KEY]["rise"] == {"code": 7, "slew": 0.9, "least": 0.8, "most": 0.9}


def test_ratio_takes_least_and_greatest_in_any_order():
    def entry(rise, fall, spread=0.1):
        return {"rise": {"slew": rise, "least": rise - spread, "most": rise + spread},
                "fall": {"slew": fall, "least": fall - spread, "most": fall + spread}}

    found = {"a": entry(0.5, 0.6), "b": entry(0.8, 0.45), "c": entry(0.7, 0.9)}
    for keys in itertools.permutations(found):
        assert code_study.ratio(found, keys, exact=True) == pytest.approx((0.9 / 0.45, 0.45, 0.9))
        assert code_study.ratio(found, keys) == pytest.approx((1.0 / 0.35, 0.35, 1.0))


# exit_distance and allowed_drift

def logs(*slews):
    return [math.log(value) for value in slews]


@pytest.mark.parametrize("slews, expected", [
    ((0.3, 0.6, 0.6), (1 - math.log2(4 / 3), math.inf)),
    ((0.6, 0.6, 1.2), (math.inf, math.log2(5 / 3))),
    ((0.3, 0.6, 1.2), (1 - math.log2(4 / 3), math.log2(5 / 3))),
    ((0.5, 0.6, 0.9), (math.inf, math.inf)),
])
def test_exit_distance(slews, expected):
    found = code_study.exit_distance((0.0, 1.0, 2.0), logs(*slews), 1.0, 0.4, 1.0)
    assert found == pytest.approx(expected, abs=1e-3)


def test_exit_distance_in_temperature():
    down, up = code_study.exit_distance(code_study.TEMPS, logs(0.5, 0.6, 1.2), 27.0, 0.4, 1.0)
    assert down == math.inf
    assert up == pytest.approx(98 * math.log2(5 / 3), abs=165 / 2000)


@pytest.mark.parametrize("slews, start, expected", [
    ((0.6, 0.6, 1.0 * (1 + 1e-6)), 0.0, (math.inf, 2.0)),
    ((0.6, 0.6, 1.0 * (1 - 1e-6)), 0.0, (math.inf, math.inf)),
    ((0.4 * (1 - 1e-6), 0.6, 0.6), 2.0, (2.0, math.inf)),
    ((0.4 * (1 + 1e-6), 0.6, 0.6), 2.0, (math.inf, math.inf)),
])
def test_exit_distance_at_the_limit(slews, start, expected):
    assert code_study.exit_distance((0.0, 1.0, 2.0), logs(*slews), start, 0.4, 1.0) == pytest.approx(expected, abs=1e-4)


def drift_sweep(hot):
    """Slews of every code by corner: 0.6 V/ns at 27 C rising to hot[corner] at 125 C, flat in VDDIO."""
    sweep = {}
    for corner, slew in hot.items():
        for temp, vddio in itertools.product(code_study.TEMPS, code_study.SUPPLIES):
            value = {-40: 0.55, 27: 0.6, 125: slew}[temp]
            sweep[(corner, float(temp), vddio)] = {"rise": [value] * 8, "fall": [0.6] * 8}
    return sweep


@pytest.mark.parametrize("hot, limited", [({"tt": 1.2, "ss": 1.5}, "ss"), ({"tt": 1.5, "ss": 1.2}, "tt")])
@pytest.mark.parametrize("reverse", [False, True])
def test_allowed_drift_reports_the_lesser(hot, limited, reverse):
    points = [point("tt"), point("ss", classes=SLOW), point("tt_rhigh")]
    points = points[::-1] if reverse else points
    table = {TYPICAL: (3, 3), SLOW: (5, 5)}
    sweep = drift_sweep({**hot, "tt_rhigh": 3.0})
    drift = code_study.allowed_drift(points, sweep, table)
    distance, corner, temp, vddio, edge, direction = drift["temp"]
    assert distance == pytest.approx(98 * math.log(1 / 0.6) / math.log(1.5 / 0.6), abs=165 / 2000)
    assert (corner, temp, vddio, edge, direction) == (limited, 27.0, 3.3, "rise", 1)
    assert drift["vddio"][0] == math.inf


# interval

@pytest.mark.parametrize("per_k, per_v", [(0.5, 20.0), (-0.5, 20.0), (0.5, -20.0), (-0.5, -20.0)])
def test_interval(per_k, per_v):
    assert code_study.interval(0.1, per_k, per_v, 1.0, 0.015) == pytest.approx(12.5)


# p1b_point

def p1b_case(codes, rises, corners=("tt", "ss")):
    classes = (TYPICAL, SLOW)
    points = [point(corner, classes=tuple_) for corner, tuple_ in zip(corners, classes)]
    found = {item.key: {"rise": {"slew": rise}} for item, rise in zip(points, rises)}
    table = {tuple_: (code, 0) for tuple_, code in zip(classes, codes)}
    return points, found, table


@pytest.mark.parametrize("codes, winner", [((2, 6), "tt"), ((6, 2), "ss")])
def test_p1b_point_takes_the_largest_share(codes, winner):
    points, found, table = p1b_case(codes, (0.5, 0.6))
    chosen, code, share = code_study.p1b_point(points, found, OUT_STAGE, table)
    assert (chosen.corner, code) == (winner, 2)
    assert share == pytest.approx(OUT_STAGE.width("up", "b") / code_study.code_widths(OUT_STAGE, "up")[2])


@pytest.mark.parametrize("rises, winner", [((0.5, 0.6), "tt"), ((0.6, 0.5), "ss")])
def test_p1b_point_of_equal_shares_takes_the_slower_rise(rises, winner):
    points, found, table = p1b_case((3, 3), rises)
    chosen, code, share = code_study.p1b_point(points, found, OUT_STAGE, table)
    assert (chosen.corner, code) == (winner, 3)
    assert share == pytest.approx(OUT_STAGE.width("up", "b") / code_study.code_widths(OUT_STAGE, "up")[3])


def test_table_without_p1b_fails():
    points, found, table = p1b_case((1, 5), (0.5, 0.6))
    with pytest.raises(StudyError, match="enables P1b at no locked"):
        code_study.p1b_point(points, found, OUT_STAGE, table)


def test_p1b_point_skips_resistor_corners():
    points, found, table = p1b_case((2, 6), (0.5, 0.6), corners=("tt_rhigh", "ss"))
    chosen, code, _ = code_study.p1b_point(points, found, OUT_STAGE, table)
    assert (chosen.corner, code) == ("ss", 6)
    points, found, table = p1b_case((2, 6), (0.5, 0.6), corners=("tt_rhigh", "ss_rlow"))
    with pytest.raises(StudyError):
        code_study.p1b_point(points, found, OUT_STAGE, table)


# HalvedLeg

def test_halved_leg_halves_pgb_only():
    half = code_study.HalvedLeg(OUT_STAGE)
    assert half.ports == OUT_STAGE.ports
    pairs = list(zip(OUT_STAGE.devices(), half.devices(), strict=True))
    assert any(device.gate == "PGb" for device, _ in pairs)
    for device, halved in pairs:
        if device.gate == "PGb":
            assert halved.w == pytest.approx(device.w / 2)
            assert dataclasses.replace(halved, w=device.w) == device
        else:
            assert halved == device


# candidates, parse_weights and weights

def test_candidates():
    found = code_study.candidates()
    assert len(set(found)) == len(found)
    for a, b, c, base in found:
        assert 0 < a < b and a + b < c
        assert sum(unit % 2 for unit in (a, b, c, base)) <= 1
        assert a + b + c + base <= 24
    assert any(units[3] == 0 for units in found)
    assert set(code_study.weights_of(OUT_STAGE)) <= set(found)


def test_candidates_are_complete():
    expected = [units for units in itertools.product(range(25), repeat=4)
                if 0 < units[0] < units[1] and units[0] + units[1] < units[2] and sum(units) <= 24
                and sum(unit % 2 for unit in units) <= 1]
    assert sorted(code_study.candidates()) == sorted(expected)


def test_every_candidate_builds_a_stage():
    for units in code_study.candidates():
        stage = code_study.with_weights(OUT_STAGE, units, units)
        assert code_study.weights_of(stage) == (units, units)


def test_weights_must_agree_on_the_base():
    with pytest.raises(StudyError, match="disagree on the base leg"):
        code_study.with_weights(OUT_STAGE, (1, 2, 4, 12), (2, 4, 8, 0))


def test_parse_weights():
    assert code_study.parse_weights("1,2,4,12/2,4,7,6") == ((1, 2, 4, 12), (2, 4, 7, 6))


@pytest.mark.parametrize("text", ["1,2,x,12/2,4,7,6", "1,2,4/2,4,7,6", "1,2,4,12", "1,2,4,12/2,4,7,6/1,2,4,8"])
def test_garbled_weights_fail(text):
    with pytest.raises(argparse.ArgumentTypeError):
        code_study.parse_weights(text)


# taps line limits

GOOD_TAPS = ("vt_upper=0.767, vt_lower=0.7257, p_upper=0.5898, p_lower=0.5677, n_upper=0.4868, n_lower=0.4707, "
             "t_upper=0.3198, t_lower=0.244")


def test_taps_parse():
    assert code_study.parse_taps(GOOD_TAPS, "here")["t_lower"] == 0.244


@pytest.mark.parametrize("text, message", [
    (GOOD_TAPS.replace("t_lower=0.244", "t_lower=0.3198"), "t_upper is not above t_lower"),
    (GOOD_TAPS.replace("t_lower=0.244", "t_lower=0.3199"), "t_upper is not above t_lower"),
    (GOOD_TAPS.replace("t_lower=0.244", "t_upper=0.244"), "can't read the tap"),
    (GOOD_TAPS.replace("t_lower=0.244", "t_lower=nan"), "can't read the tap"),
    (GOOD_TAPS + ", x_upper=0.9", "the taps are"),
])
def test_bad_taps_fail(text, message):
    with pytest.raises(StudyError, match=message):
        code_study.parse_taps(text, "here")


def test_two_taps_lines_fail(tmp_path, table):
    comments, columns, rows = table
    comments = comments + [line for line in comments if line.startswith("# Taps")]
    with pytest.raises(StudyError, match="2 taps lines"):
        code_study.read_classes(write_classes(tmp_path / "classes.csv", comments, columns, rows))


def test_exit_distance_from_outside_is_zero():
    assert code_study.exit_distance((0.0, 1.0, 2.0), logs(0.3, 0.35, 0.6), 0.0, 0.4, 1.0) == [0.0, 0.0]


def test_interval_limits():
    assert code_study.interval(0.1, 0.0, 0.0, 1.0, 0.015) == math.inf
    with pytest.raises(StudyError, match="no time"):
        code_study.interval(-0.01, 0.5, 20.0, 1.0, 0.015)


# between the grid points

def test_bilinear_weights():
    assert code_study.bilinear(27.0, 3.3) == (((27.0, 3.3), 1.0),)
    midway = dict(code_study.bilinear(76.0, 3.465))
    assert midway == pytest.approx({(27.0, 3.3): 0.25, (27.0, 3.63): 0.25, (125.0, 3.3): 0.25, (125.0, 3.63): 0.25})
    assert sum(weight for _, weight in code_study.bilinear(-33.0, 2.99)) == pytest.approx(1.0)


def test_between_grid_leaves_out_the_grid_points():
    points = code_study.read_classes(SOURCE)
    fine, around = code_study.between_grid(points, code_study.taps(SOURCE))
    keys = {item.key for item in fine}
    assert len(fine) == len(keys) == 13 * (34 * 23 - 6)
    assert not keys & {item.key for item in points}
    assert all(item.interpolated for item in fine)
    midway = next(item for item in fine if item.key == ("tt", 75.0, 3.3))
    cold = next(item for item in points if item.key == ("tt", 27.0, 3.3))
    hot = next(item for item in points if item.key == ("tt", 125.0, 3.3))
    share = (75.0 - 27.0) / 98.0
    assert midway.readings["pout_v"] == pytest.approx(cold.readings["pout_v"] * (1 - share)
                                                      + hot.readings["pout_v"] * share)


def test_interpolate_is_straight_in_log_slew():
    slews = {("tt", 27.0, 3.3): {"rise": [0.4] * 8}, ("tt", 125.0, 3.3): {"rise": [0.9] * 8}}
    around = {("tt", 76.0, 3.3): ((("tt", 27.0, 3.3), 0.5), (("tt", 125.0, 3.3), 0.5))}
    assert code_study.interpolate(slews, around)[("tt", 76.0, 3.3)]["rise"] == pytest.approx([0.6] * 8)


def test_interpolated_point_takes_no_code_step():
    other = (1, 0, 0, 0)
    simulated = point("tt", possible=(TYPICAL, other))
    between = dataclasses.replace(simulated, temp=30.0, interpolated=True)
    assert simulated.stepped and not between.stepped
    slews = {item.key: {"rise": RISING, "fall": FALLING} for item in (simulated, between)}
    stepped = code_study.requirements([simulated], slews)
    plain = code_study.requirements([between], slews)
    assert stepped[(TYPICAL, "rise")][0][3] == pytest.approx(0.4) and stepped[(TYPICAL, "rise")][1][3] == 0.6
    assert plain[(TYPICAL, "rise")][0][3] == plain[(TYPICAL, "rise")][1][3] == pytest.approx(0.5)


def test_solve_widens_the_window_to_keep_drive_order():
    # slow and typical read at points whose slews need the same code, so the least window can't order them
    points = [point("ss", classes=SLOW), point("tt", classes=TYPICAL), point("ff", classes=FAST)]
    slews = {
        points[0].key: {"rise": [0.30, 0.40, 0.50, 0.60, 0.70, 0.80, 0.90, 1.00], "fall": FALLING},
        points[1].key: {"rise": [0.30, 0.40, 0.50, 0.60, 0.70, 0.80, 0.90, 1.00], "fall": RISING},
        points[2].key: {"rise": [0.50, 0.60, 0.70, 0.80, 0.90, 1.00, 1.10, 1.20], "fall": [0.1] + RISING[:-1]},
    }
    table, window, unordered = code_study.solve(points, slews)
    assert unordered == []
    assert table[SLOW][0] > table[TYPICAL][0] > table[FAST][0]
    assert table[SLOW][1] > table[TYPICAL][1] > table[FAST][1]
    assert window[1] / window[0] > 1.0


# check_between reads what a last run left

def test_check_between_refuses_a_grid_point(tmp_path):
    with pytest.raises(StudyError, match="not a point between"):
        code_study.check_between(tmp_path, OUT_STAGE, [], {}, {}, 1, True)


@pytest.mark.parametrize("lines, message", [
    (["pout_v = 1.9", "nout_v = 1.5", "tvout_v = 2.4"], "ptat_v is not in the log"),
    (None, "holds 2 runs"),
])
def test_check_between_fails_on_a_bad_sense_run(tmp_path, monkeypatch, lines, message):
    monkeypatch.setattr(code_study, "CHECK_POINTS", (("tt", 30.0, 3.3),))
    monkeypatch.setattr(code_study, "ROOT", tmp_path)
    between = point("tt", temp=30.0)
    runs = tmp_path / "between_tt_30_3.3" / "sense" / "spec" / "sense_op"
    for folder in ["tt_temp_30_vddio_3.3"] + (["tt_temp_30_vddio_3.30"] if lines is None else []):
        (runs / folder).mkdir(parents=True)
        (runs / folder / "run.log").write_text("\n".join(lines or ["pout_v = 1.9"]) + "\n")
    with pytest.raises(StudyError, match=message):
        code_study.check_between(tmp_path, OUT_STAGE, [between], {}, code_study.taps(SOURCE), 1, True)
