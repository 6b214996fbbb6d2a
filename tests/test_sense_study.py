import csv
import math

import numpy
import pytest

from tumbleslew.driver import sense_study
from tumbleslew.driver.sense_study import Point, StudyError
from tumbleslew.sim import measure

SPEEDS = {"tt": (0, 0), "ss": (-1, -1), "ff": (1, 1), "sf": (-1, 1), "fs": (1, -1)}

# design point readings (V) and mismatch sigmas (mV) of the locked corners
MEANS = {
    "pout_v": {"ff": 1.800, "fs": 1.830, "tt": 1.910, "sf": 1.990, "ss": 2.020},
    "nout_v": {"ss": 1.500, "fs": 1.530, "tt": 1.580, "sf": 1.640, "ff": 1.670},
}
SIGMAS_MV = {
    "pout_v": {"ff": 2.0, "fs": 3.0, "tt": 4.0, "sf": 5.0, "ss": 6.0},
    "nout_v": {"ss": 2.0, "fs": 3.0, "tt": 4.0, "sf": 5.0, "ff": 6.0},
}

FRACTIONS = {"vt_upper": 0.7618, "vt_lower": 0.7212, "p_upper": 0.5895, "p_lower": 0.5650,
             "n_upper": 0.4878, "n_lower": 0.4712, "t_upper": 0.3180, "t_lower": 0.2420}
SENSOR_READINGS = {"p": "pout_v", "n": "nout_v", "vt": "tvout_v", "t": "ptat_v"}


def spread(count=sense_study.SAMPLES):
    """Offsets with mean 0 and sigma (ddof 1) exactly 1."""
    values = numpy.linspace(-1, 1, count)
    return (values - values.mean()) / values.std(ddof=1)


def design_grid(means=MEANS):
    temp, vddio = sense_study.DESIGN
    return [Point(corner, float(temp), vddio, {reading: means[reading][corner] for reading in means})
            for corner in sense_study.LOCKED]


def mismatch(sigmas_mv=SIGMAS_MV):
    found = {}
    for corner in sense_study.LOCKED:
        found[corner] = [{reading: MEANS[reading][corner] + sigmas_mv[reading][corner] * 1e-3 * offset
                          for reading in sigmas_mv}
                         | {f"{tap}_v": FRACTIONS[tap] * 3.3 for tap in sense_study.TAPS}
                         for offset in spread()]
    return found


def balanced(below, above, sigma_below, sigma_above):
    """Tap voltage with equal margins in sigma, worked out from the margins themselves."""
    margin = (above - below) / (sigma_below + sigma_above)
    return below + margin * sigma_below


def whole(sigma):
    """A reading's sigma with the comparator's 8 mV design target at 3 sigma added, V."""
    return math.hypot(8e-3 / 3, sigma)


def inside(level, sensor, vddio=3.3, past=0.02):
    """A reading well inside class level of a sensor at vddio."""
    upper = FRACTIONS[f"{sensor}_upper"] * vddio
    lower = FRACTIONS[f"{sensor}_lower"] * vddio
    return {1: upper + past, 0: (upper + lower) / 2, -1: lower - past}[level]


def typical_figures(vddio=3.3):
    return {reading: inside(0, sensor, vddio) for sensor, reading in SENSOR_READINGS.items()}


def log_text(figures):
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    lines += [f"{name} = {value:.10e}" for name, value in figures.items()]
    return "\n".join(lines) + "\n"


def all_figures():
    return {name: 1.0 + index / 100 for index, name in enumerate(sense_study.FIGURES)}


def write_run(out, folder, text):
    path = out / "spec" / sense_study.BENCH / folder
    path.mkdir(parents=True)
    (path / "run.log").write_text(text)
    return path


# place_tap

def test_equal_sigmas_give_the_midpoint():
    assert sense_study.place_tap(1.0, 2.0, 0.003, 0.003) == pytest.approx(1.5)


@pytest.mark.parametrize("sigma_below, sigma_above, tap", [(1.0, 3.0, 1.25), (3.0, 1.0, 1.75)])
def test_tap_moves_toward_the_tighter_reading(sigma_below, sigma_above, tap):
    placed = sense_study.place_tap(1.0, 2.0, sigma_below, sigma_above)
    assert placed == pytest.approx(tap)
    assert (placed - 1.0) / sigma_below == pytest.approx((2.0 - placed) / sigma_above)


@pytest.mark.parametrize("below, above, sigma_below, sigma_above", [
    (2.0, 1.0, 1.0, 1.0),
    (1.0, 1.0, 1.0, 1.0),
    (1.0, float("nan"), 1.0, 1.0),
    (1.0, 2.0, 0.0, 1.0),
    (1.0, 2.0, 1.0, 0.0),
    (1.0, 2.0, -1.0, 1.0),
    (1.0, 2.0, 1.0, -1e-6),
    (1.0, 2.0, float("nan"), 1.0),
])
def test_bad_tap_inputs_fail(below, above, sigma_below, sigma_above):
    with pytest.raises(StudyError):
        sense_study.place_tap(below, above, sigma_below, sigma_above)


# classify

@pytest.mark.parametrize("reading, found", [
    (2.0 + 1e-9, 1), (2.0, 0), (1.5, 0), (1.0, 0), (1.0 - 1e-9, -1),
])
def test_classify(reading, found):
    assert sense_study.classify(reading, 2.0, 1.0) == found


@pytest.mark.parametrize("upper, lower", [(1.0, 1.0), (1.0, 1.0 + 1e-9)])
def test_taps_out_of_order_fail(upper, lower):
    with pytest.raises(StudyError):
        sense_study.classify(1.0, upper, lower)


# split_terms and budget_mv

def test_split_terms_finds_the_built_terms():
    random = numpy.random.default_rng(7)
    count = 2000
    currents = -numpy.exp(random.normal(0.0, 0.1, count))
    bias = 0.04 * numpy.log(numpy.abs(currents))
    chain = random.normal(0.0, 0.002, count)
    taps = 2.2 + random.normal(0.0, 0.0005, count)
    terms = sense_study.split_terms(1.9 + bias + chain, currents, taps)
    assert terms["bias"] == pytest.approx(numpy.std(bias, ddof=1), rel=0.05)
    assert terms["chain"] == pytest.approx(numpy.std(chain, ddof=1), rel=0.05)
    assert terms["ladder"] == pytest.approx(numpy.std(taps, ddof=1))


def test_no_current_leaves_no_bias_term():
    readings = 1.9 + 0.002 * spread()
    terms = sense_study.split_terms(readings, None, numpy.full(len(readings), 2.2))
    assert terms == {"chain": pytest.approx(0.002), "bias": 0.0, "ladder": 0.0}


@pytest.mark.filterwarnings("ignore:Polyfit may be poorly conditioned")
@pytest.mark.parametrize("readings, currents", [
    ([1.90, float("nan"), 1.92], [-1.0, -1.1, -0.9]),
    ([1.90, float("nan"), 1.92], None),
    ([1.90], [-0.98]),
    ([1.90], None),
])
def test_bad_samples_fail(readings, currents):
    with pytest.raises(StudyError), numpy.errstate(all="ignore"):
        sense_study.split_terms(readings, currents, [2.2] * len(readings))


@pytest.mark.parametrize("current", [float("nan"), 0.0])
def test_bad_current_fails(current):
    with pytest.raises(StudyError), numpy.errstate(all="ignore"):
        sense_study.split_terms([1.90, 1.91, 1.92], [-1.0, current, -0.9], [2.2] * 3)


def test_budget_of_no_terms_is_the_comparator_target():
    assert sense_study.budget_mv({"chain": 0.0, "bias": 0.0, "ladder": 0.0}) == 8.0


def test_budget_adds_three_sigma_of_a_term():
    assert sense_study.budget_mv({"chain": 0.0, "bias": 0.001, "ladder": 0.0}) == pytest.approx(math.sqrt(64 + 9))


# choose_taps

def test_taps_between_the_nearest_corners():
    chosen = sense_study.choose_taps(design_grid(), mismatch(), SPEEDS)
    assert set(chosen) == {"p_upper", "p_lower", "n_upper", "n_lower"}

    # P fast corners read low, N fast corners read high
    expected = {
        "p_lower": balanced(1.830, 1.910, whole(0.003), whole(0.004)),
        "p_upper": balanced(1.910, 1.990, whole(0.004), whole(0.005)),
        "n_lower": balanced(1.530, 1.580, whole(0.003), whole(0.004)),
        "n_upper": balanced(1.580, 1.640, whole(0.004), whole(0.005)),
    }
    for tap, voltage in expected.items():
        assert chosen[tap] == pytest.approx(voltage / 3.3)
    assert 1.830 < chosen["p_lower"] * 3.3 < 1.910 < chosen["p_upper"] * 3.3 < 1.990
    assert 1.530 < chosen["n_lower"] * 3.3 < 1.580 < chosen["n_upper"] * 3.3 < 1.640


@pytest.mark.parametrize("tap, nearer, farther", [
    ("p_lower", "fs", "ff"), ("p_lower", "ff", "fs"),
    ("p_upper", "sf", "ss"), ("p_upper", "ss", "sf"),
    ("n_lower", "fs", "ss"), ("n_lower", "ss", "fs"),
    ("n_upper", "sf", "ff"), ("n_upper", "ff", "sf"),
])
def test_tap_follows_the_nearer_corner(tap, nearer, farther):
    sensor, name = tap.split("_")
    reading = SENSOR_READINGS[sensor]
    means = {key: dict(values) for key, values in MEANS.items()}
    low, high = sorted((means[reading][nearer], means[reading][farther]))
    means[reading][nearer], means[reading][farther] = (high, low) if name == "lower" else (low, high)

    chosen = sense_study.choose_taps(design_grid(means), mismatch(), SPEEDS)

    sigmas = {corner: whole(value * 1e-3) for corner, value in SIGMAS_MV[reading].items()}
    typical = means[reading]["tt"]
    if name == "lower":
        voltage = balanced(means[reading][nearer], typical, sigmas[nearer], sigmas["tt"])
    else:
        voltage = balanced(typical, means[reading][nearer], sigmas["tt"], sigmas[nearer])
    assert chosen[tap] == pytest.approx(voltage / 3.3)


@pytest.mark.parametrize("reading, corner, value", [
    ("pout_v", "fs", 1.911),
    ("pout_v", "ff", 1.910),
    ("pout_v", "sf", 1.909),
    ("nout_v", "sf", 1.579),
    ("nout_v", "ff", 1.580),
    ("nout_v", "fs", 1.581),
])
def test_backwards_block_fails(reading, corner, value):
    means = {key: dict(values) for key, values in MEANS.items()}
    means[reading][corner] = value
    with pytest.raises(StudyError):
        sense_study.choose_taps(design_grid(means), mismatch(), SPEEDS)


def test_empty_class_fails():
    speeds = dict(SPEEDS, ff=(0, 1), fs=(0, -1))
    with pytest.raises(StudyError, match="every class"):
        sense_study.choose_taps(design_grid(), mismatch(), speeds)


def test_neighbours_keep_equal_margins():
    grid, samples = design_grid(), mismatch()
    fractions = sense_study.choose_taps(grid, samples, SPEEDS)
    neighbours = {"p_lower": ("fs", "tt"), "p_upper": ("tt", "sf"), "n_lower": ("fs", "tt"), "n_upper": ("tt", "sf")}
    for tap, pair in neighbours.items():
        found = []
        for corner in pair:
            rows = sense_study.margins(sense_study.at(grid, corner, 27, 3.3), samples[corner], fractions, SPEEDS)
            found += [row["margin_sigma"] for row in rows if row["tap"] == tap]
        assert found[0] == pytest.approx(found[1], rel=1e-6)


# temperature_taps and supply_taps

def typical_grid(ptat=(0.70, 0.90, 1.20), ratio=(0.80, 0.745, 0.70)):
    grid = []
    for temp, ptat_v in zip(sense_study.TEMPS, ptat):
        grid.append(Point("tt", float(temp), 3.3, {"ptat_v": ptat_v, "tvout_v": ratio[1] * 3.3}))
    for vddio, share in zip(sense_study.SUPPLIES, ratio):
        if vddio != 3.3:
            grid.append(Point("tt", 27.0, vddio, {"ptat_v": ptat[1], "tvout_v": share * vddio}))
    return grid


def test_temperature_taps():
    taps = sense_study.temperature_taps(typical_grid())
    assert taps == {"t_lower": pytest.approx(0.80 / 3.3), "t_upper": pytest.approx(1.05 / 3.3)}


def test_supply_taps():
    taps = sense_study.supply_taps(typical_grid())
    assert taps == {"vt_upper": pytest.approx(0.7725), "vt_lower": pytest.approx(0.7225)}


@pytest.mark.parametrize("ptat", [(0.90, 0.90, 1.20), (0.70, 1.20, 1.20), (0.70, 0.90, 0.85), (1.20, 0.90, 0.70)])
def test_flat_ptat_fails(ptat):
    with pytest.raises(StudyError):
        sense_study.temperature_taps(typical_grid(ptat=ptat))


@pytest.mark.parametrize("ratio", [(0.745, 0.745, 0.70), (0.80, 0.745, 0.745), (0.80, 0.745, 0.75),
                                   (0.70, 0.745, 0.80)])
def test_rising_supply_ratio_fails(ratio):
    with pytest.raises(StudyError):
        sense_study.supply_taps(typical_grid(ratio=ratio))


# margins

def margin_samples(reading_mv=2.0, tap_mv=0.0):
    return [{"pout_v": 1.9 + reading_mv * 1e-3 * offset, "nout_v": 1.58 + reading_mv * 1e-3 * offset}
            | {f"{tap}_v": 2.0 + tap_mv * 1e-3 * offset for tap in sense_study.TAPS}
            for offset in spread()]


@pytest.mark.parametrize("corner, tap, side", [
    ("ss", "p_upper", +1), ("ss", "p_lower", +1), ("tt", "p_upper", -1), ("tt", "p_lower", +1),
    ("ff", "p_lower", -1), ("ss", "n_lower", -1), ("ff", "n_upper", +1), ("tt", "n_upper", -1),
])
@pytest.mark.parametrize("scale, check", [
    (1.001, lambda value: value >= 3.0),
    (0.999, lambda value: 0 < value < 3.0),
    (-0.3, lambda value: value < 0),
])
def test_margin_sign(corner, tap, side, scale, check):
    sigma_mv = math.hypot(8 / 3, 2.0)
    tap_v = FRACTIONS[tap] * 3.3
    figures = {"pout_v": 1.9, "nout_v": 1.58}
    figures[SENSOR_READINGS[tap[0]]] = tap_v + side * scale * 3 * sigma_mv * 1e-3
    rows = sense_study.margins(Point(corner, 27.0, 3.3, figures), margin_samples(), FRACTIONS, SPEEDS)
    assert len(rows) == 4
    row = next(row for row in rows if row["tap"] == tap)
    assert row["margin_mv"] == pytest.approx(scale * 3 * sigma_mv)
    assert row["sigma_mv"] == pytest.approx(sigma_mv)
    assert check(row["margin_sigma"])


def test_margin_sigma_holds_the_gap_to_the_tap():
    # the tap moves with the reading, so the gap spreads 1 mV against the reading's 3 mV
    samples = margin_samples(reading_mv=3.0, tap_mv=2.0)
    rows = sense_study.margins(Point("tt_rhigh", 27.0, 2.97, {"pout_v": 1.70, "nout_v": 1.45}), samples,
                               FRACTIONS, SPEEDS)
    for row in rows:
        assert row["tap_v"] == pytest.approx(FRACTIONS[row["tap"]] * 2.97)
        assert row["sigma_mv"] == pytest.approx(math.hypot(8 / 3, 1.0))
        assert row["margin_sigma"] == pytest.approx(row["margin_mv"] / row["sigma_mv"])


# read_runs, check_grid and check_samples

def test_reads_grid_and_samples(tmp_path):
    figures = all_figures()
    for folder in ("tt_temp_27.0_vddio_3.3", "tt_rhigh_temp_-40.0_vddio_2.97", "tt_rhigh_sample_7",
                   "tt_sample_1", "tt_sample_12"):
        write_run(tmp_path, folder, log_text(figures))
    grid, samples = sense_study.read_runs(tmp_path)
    assert sorted((point.corner, point.temp, point.vddio) for point in grid) == [
        ("tt", 27.0, 3.3), ("tt_rhigh", -40.0, 2.97)]
    assert grid[0].figures == pytest.approx(figures)
    assert {corner: len(runs) for corner, runs in samples.items()} == {"tt": 2, "tt_rhigh": 1}


def test_missing_bench_folder_fails(tmp_path):
    with pytest.raises(StudyError, match="does not exist"):
        sense_study.read_runs(tmp_path)


@pytest.mark.parametrize("folder", ["tt_temp_27.0", "tt_vddio_3.3_temp_27.0", "TT_temp_27.0_vddio_3.3",
                                    "tt_sample_", "tt_sample_7x", "tt_temp_27.0_vddio_3.3.bak"])
def test_unreadable_folder_fails(tmp_path, folder):
    write_run(tmp_path, folder, log_text(all_figures()))
    with pytest.raises(StudyError, match="can't tell"):
        sense_study.read_runs(tmp_path)


def test_garbled_number_in_folder_fails(tmp_path):
    write_run(tmp_path, "tt_temp_27.0.1_vddio_3.3", log_text(all_figures()))
    with pytest.raises(StudyError):
        sense_study.read_runs(tmp_path)


def test_run_without_log_fails(tmp_path):
    (write_run(tmp_path, "tt_temp_27.0_vddio_3.3", "") / "run.log").unlink()
    with pytest.raises(StudyError, match="run.log does not exist"):
        sense_study.read_runs(tmp_path)


def test_log_without_figure_fails(tmp_path):
    figures = all_figures()
    del figures["in_ua"]
    write_run(tmp_path, "tt_sample_3", log_text(figures))
    with pytest.raises(measure.MeasureError, match="in_ua"):
        sense_study.read_runs(tmp_path)


def test_figure_printed_twice_fails(tmp_path):
    write_run(tmp_path, "tt_temp_27.0_vddio_3.3", log_text(all_figures()) + "p_lower_v = 2.2\n")
    with pytest.raises(measure.MeasureError, match="2 times"):
        sense_study.read_runs(tmp_path)


def test_figure_not_a_number_fails(tmp_path):
    write_run(tmp_path, "tt_temp_27.0_vddio_3.3", log_text(all_figures()).replace("ptat_v = 1", "ptat_v = nan"))
    with pytest.raises(measure.MeasureError, match="not a number"):
        sense_study.read_runs(tmp_path)


def full_grid():
    return [Point(corner, float(temp), vddio, {}) for corner in sense_study.CORNERS
            for temp in sense_study.TEMPS for vddio in sense_study.SUPPLIES]


def test_full_grid_passes():
    sense_study.check_grid(full_grid())


@pytest.mark.parametrize("change", ["missing", "twice", "replaced"])
def test_incomplete_grid_fails(change):
    grid = full_grid()
    if change == "missing":
        grid = grid[:-1]
    elif change == "twice":
        grid.append(grid[0])
    else:
        grid[-1] = grid[0]
    with pytest.raises(StudyError):
        sense_study.check_grid(grid)


def test_full_samples_pass():
    sense_study.check_samples({corner: [{}] * 40 for corner in sense_study.MISMATCH_CORNERS})


@pytest.mark.parametrize("count", [39, 41, 0])
def test_wrong_sample_count_fails(count):
    samples = {corner: [{}] * 40 for corner in sense_study.MISMATCH_CORNERS}
    samples["tt_rlow"] = [{}] * count
    with pytest.raises(StudyError, match="tt_rlow"):
        sense_study.check_samples(samples)


def test_missing_sample_corner_fails():
    samples = {corner: [{}] * 40 for corner in sense_study.MISMATCH_CORNERS if corner != "sf"}
    with pytest.raises(StudyError, match="sf has 0"):
        sense_study.check_samples(samples)


# crossing_report

def resistor_grid():
    grid = []
    for corner in sense_study.RESISTOR_CORNERS:
        pspeed, nspeed = SPEEDS[corner.split("_")[0]]
        figures = typical_figures()
        figures["pout_v"] = inside(-pspeed, "p")
        figures["nout_v"] = inside(nspeed, "n")
        grid.append(Point(corner, 27.0, 3.3, figures))
    return grid


def test_crossing_is_reported():
    grid = resistor_grid()
    grid[0].figures["pout_v"] = FRACTIONS["p_lower"] * 3.3 - 0.001
    assert grid[0].corner == "tt_rhigh"

    rows = sense_study.crossing_report(grid, FRACTIONS, SPEEDS)
    assert len(rows) == 2 * len(sense_study.RESISTOR_CORNERS)
    crossed = next(row for row in rows if (row["corner"], row["sensor"]) == ("tt_rhigh", "p"))
    assert crossed["inside_mv"] == pytest.approx(-1.0)
    assert (crossed["expected"], crossed["class"]) == (0, -1)
    for row in rows:
        if row is not crossed:
            assert row["class"] == row["expected"]
            assert row["inside_mv"] > 0


# write_classes

def test_class_table(tmp_path):
    tt_low = typical_figures(2.97)
    # between the taps at 2.97 V, but below the lower tap as it sits at 3.3 V
    tt_low["pout_v"] = (FRACTIONS["p_lower"] + FRACTIONS["p_upper"]) / 2 * 2.97
    assert sense_study.classify(tt_low["pout_v"], FRACTIONS["p_upper"] * 3.3, FRACTIONS["p_lower"] * 3.3) == -1

    ss_figures = typical_figures()
    ss_figures["pout_v"] = inside(1, "p")
    ss_figures["nout_v"] = inside(-1, "n")
    grid = [Point("tt_rhigh", 27.0, 3.3, typical_figures()), Point("tt", 27.0, 3.3, typical_figures()),
            Point("ss", 27.0, 3.3, ss_figures), Point("tt", 27.0, 2.97, tt_low)]
    path = tmp_path / "doc" / "sense_classes.csv"
    sense_study.write_classes(grid, FRACTIONS, SPEEDS, path)

    lines = path.read_text().splitlines()
    assert lines[0] == "# Generated by python -m tumbleslew.driver.sense_study; do not edit."
    body = [line for line in lines if not line.startswith("#")]
    assert lines.index(body[0]) < 4
    assert body[0].split(",") == ["corner", "process", "res", "temp", "vddio", "pout_v", "nout_v", "tvout_v",
                                  "ptat_v", "pspeed", "nspeed", "p_class", "n_class", "vt_class", "t_class"]
    rows = list(csv.DictReader(body))
    assert [(row["corner"], row["vddio"]) for row in rows] == [
        ("tt", "2.97"), ("tt", "3.3"), ("ss", "3.3"), ("tt_rhigh", "3.3")]
    assert [row["res"] for row in rows] == ["nom", "nom", "high", "high"]

    classes = {(row["corner"], row["vddio"]): tuple(int(row[f"{sensor}_class"]) for sensor in ("p", "n", "vt", "t"))
               for row in rows}
    assert classes[("tt", "2.97")] == (0, 0, 0, 0)
    assert classes[("tt", "3.3")] == (0, 0, 0, 0)
    assert classes[("ss", "3.3")] == (1, -1, 0, 0)
    assert rows[2]["pspeed"] == "-1" and rows[2]["nspeed"] == "-1"


# ideal_check

def ideal_samples(sigma_mv):
    return {"tt": [{"pout_v": 1.91 + sigma_mv * 1e-3 * offset, "nout_v": 1.58 + sigma_mv * 1e-3 * offset,
                    "tvout_v": 2.45 + sigma_mv * 1e-3 * offset} for offset in spread()]}


def chain_samples(chain_mv, bias_mv):
    """Readings that follow log of the current by bias_mv of sigma and move by chain_mv on their own."""
    rng = numpy.random.default_rng(3)
    currents = numpy.exp(rng.normal(0, 0.01, sense_study.SAMPLES))
    own = rng.normal(0, 1, sense_study.SAMPLES)
    logs = numpy.log(currents)
    found = []
    for current, log, alone in zip(currents, logs, (own - own.mean()) / own.std(ddof=1)):
        moved = bias_mv * 1e-3 * (log - logs.mean()) / logs.std(ddof=1) + chain_mv * 1e-3 * alone
        found.append({"pout_v": 1.91 + moved, "nout_v": 1.58 + moved, "tvout_v": 2.45 + moved,
                      "ip_ua": -current, "in_ua": -4 * current, "ivt_ua": -current}
                     | {f"{tap}_v": 2.0 for tap in sense_study.TAPS})
    return {"tt": found}


def test_ideal_check_compares_the_chain_terms():
    rows = sense_study.ideal_check(chain_samples(2.0, 1.5), ideal_samples(2.0))
    for row in rows:
        assert row["ratio"] == pytest.approx(1.0, abs=0.15)
        assert row["ideal bias (mV)"] == pytest.approx(6.0)


@pytest.mark.parametrize("count", [0, 39])
def test_ideal_check_needs_every_sample(count):
    ideal = {"tt": ideal_samples(2.0)["tt"][:count]}
    with pytest.raises(StudyError, match="samples at tt"):
        sense_study.ideal_check(chain_samples(2.0, 1.5), ideal)
