import csv
import math
from pathlib import Path

import pytest

import drawn

from tumbleslew.driver import code_study, code_table
from tumbleslew.driver.output import OUT_STAGE
from tumbleslew.netlist import write_cell
from tumbleslew.sim import handcalc, measure

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "doc" / "code_table.csv"
POINTS = ROOT / "doc" / "code_study.csv"
SENSITIVITY = ROOT / "doc" / "code_sensitivity.csv"


def study_points():
    rows = list(csv.DictReader(line for line in POINTS.read_text().splitlines() if not line.startswith("#")))
    return {(row["corner"], float(row["temp"]), float(row["vddio"])): row for row in rows}


def test_the_stage_has_the_legs_of_the_table():
    line = next(line for line in TABLE.read_text().splitlines() if line.startswith("# Legs"))
    up, down = (side.split()[-1] for side in line.split(": ", 1)[1].split(", "))
    assert code_study.weights_of(OUT_STAGE) == (tuple(map(int, up.split(","))), tuple(map(int, down.split(","))))


def test_every_point_takes_the_codes_of_its_classes():
    table = code_table.read(TABLE)
    points = study_points()
    assert len(points) == len(code_study.CORNERS) * len(code_study.TEMPS) * len(code_study.SUPPLIES)
    for key, row in points.items():
        classes = tuple(int(row[f"{sensor}_class"]) for sensor in code_study.SENSORS)
        assert table[classes] == (int(row["pcode"]), int(row["ncode"])), key


# The study's slews at these points are what the slew rows and the P1b fault are later held to, so the
# code sweep at the committed legs must still give them.
# The tt point's sweep is the one that tests/test_output_stage.py reads, so both run on one worker.
def design_point(point):
    marks = [pytest.mark.xdist_group("code_sweep_tt")] if point == ("tt", 27.0, 3.3) else []
    return pytest.param(point, marks=marks, id=f"{point[0]}_{point[1]:g}_{point[2]:g}")


@pytest.mark.parametrize("point", [design_point(point) for point in code_study.DESIGN_POINTS])
def test_the_bench_gives_the_predicted_slews(point, code_sweep):
    row = study_points()[point]
    log, _, _ = code_sweep(*point)
    rise = measure.figure(log, f"rise_slew_{row['pcode']}")
    fall = measure.figure(log, f"fall_slew_{row['ncode']}")
    assert rise == pytest.approx(float(row["rise"]), rel=0.03)
    assert fall == pytest.approx(float(row["fall"]), rel=0.03)


# The drift figures against a hand estimate: 20 pF over the all-legs current from the kit's cards, taken
# across the 20-80 % band, at the ends of each axis. It catches a factor of 2 or a wrong sign.

@pytest.fixture(scope="module")
def fingers(tmp_path_factory):
    path = tmp_path_factory.mktemp("drift") / "out_stage.spice"
    write_cell(OUT_STAGE, path, "out_stage")
    _, instances = drawn.parse(path.read_text())
    return instances


def hand_slew(instances, array, edge, vddio, temp):
    device = handcalc.transistor(array.device, drawn.finger(instances, array.device),
                                 handcalc.section_parameters("tt"), "tt", temp)
    return handcalc.band_slew(device, 2 * sum(array.weights), vddio, edge, 20e-12)


def test_drift_figures_against_the_cards(fingers):
    rows = list(csv.DictReader(line for line in SENSITIVITY.read_text().splitlines() if not line.startswith("#")))
    for edge, array in (("rise", OUT_STAGE.pull_up), ("fall", OUT_STAGE.pull_down)):
        study = next(row for row in rows if (row["corner"], row["edge"], row["code"]) == ("tt", edge, "7"))
        def slew(vddio, temp):
            return hand_slew(fingers, array, edge, vddio, temp)
        per_v = 100 * math.log(slew(3.63, 27) / slew(2.97, 27)) / 0.66
        per_k = 100 * math.log(slew(3.3, 125) / slew(3.3, -40)) / 165
        assert 0.67 < per_v / float(study["per_v"]) < 1.5, (edge, per_v, study["per_v"])
        assert 0.67 < per_k / float(study["per_k"]) < 1.5, (edge, per_k, study["per_k"])
