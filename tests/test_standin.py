"""The offset benches' stand-ins against the comparators as used, in the same five samples at tt."""

import fcntl
import json
import os
import resource
import subprocess
import threading
import time
from pathlib import Path

import pytest

from library import cells_netlist

from tumbleslew.sim import measure, ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
AS_USED = Path(__file__).parent / "cases" / "offset_as_used.sp"
CELL_NAMES = ("bias_gen", "ref_ladder", "sensor_p", "sensor_vt", "sensor_n", "ctrl_shift", "tap_gate", "cmp_n",
              "cmp_p")

SEEDS = (1, 2, 3, 4, 5)
VDDIO = 3.3
HELD_MV = 1.0
DRAWS_MV = 0.01

COMPARATORS = ("p", "vt", "t", "n")
INSTANCE = {"p": "xcp", "vt": "xcvt", "t": "xct", "n": "xcn"}
SERIES = {"p": "vop", "vt": "vovt", "t": "vot", "n": "von"}
# the offset benches' sources on each comparator's sensor side and on its upper and lower taps
SENSOR = {"p": "vsp", "vt": "vsvt", "t": "vst", "n": "vsn"}
TAPS = {"p": ("vtpu", "vtpl"), "vt": ("vtvtu", "vtvtl"), "t": ("vttu", "vttl"), "n": ("vtnu", "vtnl")}

# The second compare's clock rises at 105 ns, and its decision is read 1 ns before the clock falls,
# as the offset benches read theirs.
READ_NS = 129
# Decisions after the two at the stand-in's offset -/+ 1 mV: they halve the as-used bracket, or
# search outward from it in steps of 4 mV and then 8 mV when the as-used offset lies outside.
EXTRA_DECISIONS = 2
SEARCH_MV = 4.0

# The N comparator's stand-in deck places the other three comparators and their gates ahead of its
# own, idle, so that it draws what it draws in the as-used deck.
IDLE_COMPARATORS = """\
vhold hold 0 {vddio/2}
xcp vdd vddio 0 hold hold 0 0 idle_p cmp_n
xcvt vdd vddio 0 hold hold 0 0 idle_vt cmp_n
xct vdd vddio 0 hold hold 0 vddio idle_t cmp_p
xgp vddio 0 0 vddio hold hold hold tap_gate
xgvt vddio 0 0 vddio hold hold hold tap_gate
xgt vddio 0 0 vddio hold hold hold tap_gate
"""

MISSES = {
    "vt": "listed miss: as used, the VT comparator decides low at the stand-in's offset + 1 mV in all five "
          "samples, and its offset lies 1 to 3 mV above the stand-in's (+0.68, -0.10, -0.29, -1.07 and -1.66 mV "
          "in seeds 1 to 5). Its input is within 0.31 mV of the set point as the second compare starts, but its "
          "preamplifier's outputs still stand 1.37 to 1.53 mV from their operating point there, referred to the "
          "input",
    "t": "listed miss: as the second compare starts, the PTAT input is still 4.7 to 5.9 mV low and the "
         "temperature comparator's preamplifier outputs stand 7.5 to 9.4 mV from their operating point, referred "
         "to the input. As used it decides low at the stand-in's offset + 1 mV and + 5 mV in all five samples, "
         "and its offset lies 5 to 13 mV above the stand-in's (-0.10, -3.03, -1.46, -1.46 and +2.83 mV)",
}

pytestmark = pytest.mark.xdist_group("standin")


def card_line(text, start):
    """The one line of text that begins with start."""
    found = [line for line in text.splitlines() if line.startswith(start)]
    if len(found) != 1:
        raise ValueError(f"{len(found)} lines of the deck begin with {start!r}, not one")
    return found[0]


def replace_card(text, start, new):
    return text.replace(card_line(text, start) + "\n", new + "\n", 1)


def at_lower_taps(text, names, taps):
    """An offset bench that decides about each comparator's lower tap, with that tap selected and both
    tap sources at the as-used operating point, and that reads each preamplifier's outputs at 1 mV
    below and above the lower tap after its bisection."""
    text = replace_card(text, "vsel ", "vsel sel 0 0")
    text = replace_card(text, "vselb ", "vselb selb 0 {vddio}")
    text = replace_card(text, "* tap side:", "* tap side: the lower tap selected, both at the as-used operating point")
    for name in names:
        lower, upper = taps[f"lower_{name}"], taps[f"upper_{name}"]
        text = replace_card(text, f".csparam cm_{name}=", f".csparam cm_{name}={lower!r}")
        for source, value in ((SENSOR[name], lower), *zip(TAPS[name], (upper, lower))):
            nodes = card_line(text, f"{source} ").split()[:3]
            text = replace_card(text, f"{source} ", f"{' '.join(nodes)} {value!r}")

    # The bench's own alter goes through a string of six digits, about 5 uV at these levels, so
    # these inputs are written out.
    reads = ["set numdgt = 12"]
    for side, step in (("minus", -1e-3), ("plus", 1e-3)):
        reads += [f"alter {SENSOR[name]} dc = {taps[f'lower_{name}'] + step!r}" for name in names]
        reads.append("op")
        reads += [f"let preamp_{side}_{name} = v({INSTANCE[name]}.dp) - v({INSTANCE[name]}.dn)" for name in names]
        reads.append("print " + " ".join(f"preamp_{side}_{name}" for name in names))
    ending = text.rindex(".endc")
    return text[:ending] + "\n".join(reads) + "\n" + text[ending:]


def preamp_offset_mv(found, name):
    """The input at which the preamplifier's outputs cross, interpolated between -1 and +1 mV."""
    minus, plus = found[f"preamp_minus_{name}"], found[f"preamp_plus_{name}"]
    return -1.0 - 2.0 * minus / (plus - minus)


def preamp_error_mv(found, name, input_mv, outputs):
    """How far the preamplifier's outputs (V) stand from their operating point at input_mv, referred to
    its input through the gain between -1 and +1 mV."""
    minus, plus = found[f"preamp_minus_{name}"], found[f"preamp_plus_{name}"]
    gain = (plus - minus) / 2
    return (outputs - minus - gain * (input_mv + 1)) / gain


class Session:
    """An ngspice process on a pipe, which loads its deck once and then runs the commands sent to it."""

    READY = "@@ready@@"

    def __init__(self, deck_text, folder, hang_seconds=ngspice.HANG_SECONDS):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(ngspice.SPICEINIT)
        (self.folder / "deck.sp").write_text(deck_text)
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder.resolve()), OMP_NUM_THREADS="1")
        self.process = subprocess.Popen(["ngspice", "-p", "deck.sp"], cwd=self.folder, env=environment,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True)
        self.watchdog = threading.Timer(hang_seconds, self.process.kill)
        self.watchdog.start()
        self.log = []

    def send(self, commands=""):
        """The output of commands, which on the first call follows the deck's own control block."""
        self.process.stdin.write(f"{commands}\necho {self.READY}\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            if line.strip() == self.READY:
                break
            lines.append(line)
        else:
            self.log += lines
            self.close()
            raise ngspice.SimulationError(f"ngspice in {self.folder} stopped:\n{''.join(lines[-15:])}")
        self.log += lines
        output = "".join(lines)
        errors = [match.group(0).strip() for match in ngspice.ERROR_LINE.finditer(output)]
        if errors:
            self.close()
            raise ngspice.SimulationError(f"ngspice in {self.folder}:\n" + "\n".join(errors))
        return output

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
        self.process.stdin.close()
        self.process.wait()
        self.watchdog.cancel()
        (self.folder / "run.log").write_text("".join(self.log))


def decide(session, shifts, inputs):
    """Each comparator's OA - OB at the read time, and its INP - INN and DP - DN as the second compare
    starts, in V, with its input at its lower tap + inputs[name] (V)."""
    commands = [f"alter {SERIES[name]} dc = {shifts[name] - inputs[name]!r}" for name in COMPARATORS]
    commands += [f"tran 0.2n {READ_NS}n 0 1n", "let end_ns = 1e9*time[length(time) - 1]",
                 "let half_io = v(vddio)[0]/2"]
    for name in COMPARATORS:
        commands += [f"let d = v({INSTANCE[name]}.oa) - v({INSTANCE[name]}.ob)",
                     f"let decided_{name} = d[length(d) - 1]",
                     f"let d = v(inp_{name}) - v(inn_{name})",
                     f"meas tran input_{name} find d when v(clk)=half_io rise=2",
                     f"let d = v({INSTANCE[name]}.dp) - v({INSTANCE[name]}.dn)",
                     f"meas tran preamp_{name} find d when v(clk)=half_io rise=2"]
    commands += ["print end_ns " + " ".join(f"decided_{name}" for name in COMPARATORS), "destroy all"]

    figures = ("decided", "input", "preamp")
    found = measure.figures(session.send("\n".join(commands)),
                            ["end_ns"] + [f"{figure}_{name}" for figure in figures for name in COMPARATORS])
    if abs(found["end_ns"] - READ_NS) > 1e-3:
        raise measure.MeasureError(f"the transient ended at {found['end_ns']} ns, not at {READ_NS} ns")
    return {name: {figure: found[f"{figure}_{name}"] for figure in figures} for name in COMPARATORS}


def bracket(decisions):
    """(highest input decided low, lowest input decided high) in mV, None where there is none."""
    lows = [x for x, decided in decisions if decided < 0]
    highs = [x for x, decided in decisions if decided > 0]
    return (max(lows) if lows else None, min(highs) if highs else None)


def next_input(decisions):
    """A comparator's next input (mV) from its (input mV, OA - OB) decisions so far."""
    low, high = bracket(decisions)
    step = SEARCH_MV * 2 ** (len(decisions) - 2)
    if low is not None and high is not None:
        return (low + high) / 2
    return low + step if low is not None else high - step


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_sample(netlist, seed, folder):
    """Each comparator's offsets in one sample, and what the sample cost."""
    head = ngspice.header(netlist, "tt_mm", seed=seed, temp=27, vdd=1.8, params={"vddio": VDDIO})
    seconds = {}
    started, cpu = time.time(), children_seconds()
    session = Session(ngspice.deck(AS_USED.read_text(), head), folder / "as_used")
    try:
        # taps, readings and preamplifiers as used
        names = ([f"{side}_{name}" for side in ("lower", "upper", "settled") for name in COMPARATORS]
                 + [f"preamp_{side}_{name}" for side in ("minus", "plus") for name in COMPARATORS])
        as_used = measure.figures(session.send(), names)
        seconds["as_used_load"] = time.time() - started

        # stand-ins
        stand_in = {}
        text = at_lower_taps((BENCHES / "offset.sp").read_text(), ("p", "vt", "t"), as_used)
        log = ngspice.run(ngspice.deck(text, head), folder / "offset")
        stand_in.update(measure.figures(log, ["offset_p_mv", "offset_vt_mv", "offset_t_mv"]
                                        + [f"preamp_{side}_{name}" for side in ("minus", "plus")
                                           for name in ("p", "vt", "t")]))
        seconds["offset"] = time.time() - started - sum(seconds.values())

        bench = (BENCHES / "offset_n.sp").read_text().replace("offset_mv", "offset_n_mv")
        own = card_line(bench, "xcn ") + "\n"
        text = bench.replace(own, IDLE_COMPARATORS + own, 1)
        log = ngspice.run(ngspice.deck(at_lower_taps(text, ("n",), as_used), head), folder / "offset_n")
        stand_in.update(measure.figures(log, ["offset_n_mv", "preamp_minus_n", "preamp_plus_n"]))

        # the N bench as it stands, its comparator first, to show what other draws look like
        other_draws = None
        if seed == SEEDS[0]:
            log = ngspice.run(ngspice.deck(at_lower_taps(bench, ("n",), as_used), head), folder / "offset_n_first")
            other_draws = preamp_offset_mv(measure.figures(log, ["preamp_minus_n", "preamp_plus_n"]), "n")
        seconds["offset_n"] = time.time() - started - sum(seconds.values())

        # as used, at the stand-in's offset -/+ 1 mV and then closer
        shifts = {name: as_used[f"settled_{name}"] - as_used[f"lower_{name}"] for name in COMPARATORS}
        offsets = {name: stand_in[f"offset_{name}_mv"] for name in COMPARATORS}
        decisions = {name: [] for name in COMPARATORS}
        errors = {name: {"input": [], "preamp": []} for name in COMPARATORS}
        for step in range(2 + EXTRA_DECISIONS):
            if step < 2:
                inputs = {name: offsets[name] + (-HELD_MV, HELD_MV)[step] for name in COMPARATORS}
            else:
                inputs = {name: next_input(decisions[name]) for name in COMPARATORS}
            decided = decide(session, shifts, {name: 1e-3 * inputs[name] for name in COMPARATORS})
            for name in COMPARATORS:
                decisions[name].append((inputs[name], decided[name]["decided"]))
                errors[name]["input"].append(1e3 * decided[name]["input"] - inputs[name])
                errors[name]["preamp"].append(preamp_error_mv(as_used, name, inputs[name], decided[name]["preamp"]))
        seconds["decisions"] = time.time() - started - sum(seconds.values())
    finally:
        session.close()
    seconds["cpu"] = children_seconds() - cpu

    comparators = {name: {"stand_in_mv": offsets[name],
                          "decisions": decisions[name],
                          "input_error_mv": sum(errors[name]["input"]) / len(errors[name]["input"]),
                          "preamp_error_mv": sum(errors[name]["preamp"]) / len(errors[name]["preamp"]),
                          "preamp_stand_in_mv": preamp_offset_mv(stand_in, name),
                          "preamp_as_used_mv": preamp_offset_mv(as_used, name)} for name in COMPARATORS}
    return {"comparators": comparators, "other_draws_mv": other_draws, "seconds": seconds}


def shown(value):
    return "" if value is None else f"{value:+.2f}"


def table(samples):
    """Each comparator's offsets in each sample, in mV, and each sample's seconds."""
    lines = ["comparator  seed  stand-in  as used, (low, high]  at compare: input  preamp"
             "  preamp op: stand-in  as used  difference"]
    for name in COMPARATORS:
        for seed, sample in samples.items():
            found = sample["comparators"][name]
            low, high = bracket(found["decisions"])
            preamps = found["preamp_stand_in_mv"], found["preamp_as_used_mv"]
            lines.append(f"{name:>10}  {seed:>4}  {found['stand_in_mv']:+8.2f}  ({shown(low):>6}, {shown(high):>6}]"
                         f"{found['input_error_mv']:+20.2f}  {found['preamp_error_mv']:+6.2f}"
                         f"  {preamps[0]:+19.4f}  {preamps[1]:+7.4f}  {preamps[0] - preamps[1]:+10.4f}")
    lines.append("")
    lines.append("seed  as-used load  offset  offset_n  decisions  wall  CPU (s)")
    for seed, sample in samples.items():
        seconds = sample["seconds"]
        lines.append(f"{seed:>4}  {seconds['as_used_load']:12.1f}  {seconds['offset']:6.1f}  {seconds['offset_n']:8.1f}"
                     f"  {seconds['decisions']:9.1f}  {sum(seconds.values()) - seconds['cpu']:4.1f}"
                     f"  {seconds['cpu']:7.1f}")
    return "\n".join(lines)


def run_samples(folder):
    netlist = cells_netlist(folder, CELL_NAMES)
    found = {seed: run_sample(netlist, seed, folder / f"seed{seed}") for seed in SEEDS}
    (folder / "table.txt").write_text("written by tests/test_standin.py\n\n" + table(found) + "\n")
    return found


# Under xdist every worker that runs one of these tests sets up this fixture, so the first one
# leaves the samples in the session's shared folder for the others.
@pytest.fixture(scope="module")
def samples(tmp_path_factory, worker_id):
    if worker_id == "master":
        found = run_samples(tmp_path_factory.mktemp("standin"))
    else:
        shared = tmp_path_factory.getbasetemp().parent / "standin.json"
        with open(f"{shared}.lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            if shared.is_file():
                found = {int(seed): sample for seed, sample in json.loads(shared.read_text()).items()}
            else:
                found = run_samples(tmp_path_factory.mktemp("standin"))
                partial = shared.with_suffix(".part")
                partial.write_text(json.dumps(found))
                partial.rename(shared)
    print("\n" + table(found))
    return found


def test_as_used_case_is_the_comparator_bench():
    def circuit(path):
        cards = ngspice.cards(path.read_text().partition("\n")[2].partition(".control")[0])
        return [card for card in cards if not card.startswith(".csparam")]
    assert circuit(AS_USED) == circuit(BENCHES / "comparator.sp")


@pytest.mark.parametrize("text, start", [
    ("vsel sel 0 {vddio}\nvselb selb 0 0\n", "vtpu "),
    ("vsel sel 0 {vddio}\nvsel sel 0 0\n", "vsel "),
], ids=["missing", "twice"])
def test_a_bench_line_missing_or_twice_fails(text, start):
    with pytest.raises(ValueError, match="not one"):
        replace_card(text, start, "vtpu tpu 0 1.8")


@pytest.mark.parametrize("decisions, expected", [
    ([(-2.0, -3.3), (0.0, 3.3)], -1.0),
    ([(-2.0, -3.3), (0.0, 3.3), (-1.0, 3.3)], -1.5),
    ([(-2.0, -3.3), (0.0, -3.3)], 4.0),
    ([(-2.0, -3.3), (0.0, -3.3), (4.0, -3.3)], 12.0),
    ([(-2.0, 3.3), (0.0, 3.3)], -6.0),
    ([(-2.0, -3.3), (0.0, -3.3), (4.0, 3.3)], 2.0),
], ids=["halve", "halve_again", "search_up", "search_further", "search_down", "found_above"])
def test_next_input(decisions, expected):
    assert next_input(decisions) == pytest.approx(expected)


def test_preamplifier_readings():
    found = {"preamp_minus_p": 0.010, "preamp_plus_p": -0.004}
    assert preamp_offset_mv(found, "p") == pytest.approx(3 / 7)
    assert preamp_error_mv(found, "p", 0.5, -0.0005) == pytest.approx(0.0)
    assert preamp_error_mv(found, "p", 0.5, 0.0065) == pytest.approx(-1.0)


def test_preamplifier_check_sees_other_draws(samples):
    sample = samples[SEEDS[0]]
    assert abs(sample["other_draws_mv"] - sample["comparators"]["n"]["preamp_as_used_mv"]) > 10 * DRAWS_MV


@pytest.mark.parametrize("name", COMPARATORS)
def test_preamplifiers_draw_alike(samples, name):
    misses = []
    for seed, sample in samples.items():
        found = sample["comparators"][name]
        if abs(found["preamp_stand_in_mv"] - found["preamp_as_used_mv"]) >= DRAWS_MV:
            misses.append(f"seed {seed}: {found['preamp_stand_in_mv']:+.4f} mV on the stand-in, "
                          f"{found['preamp_as_used_mv']:+.4f} mV as used")
    assert not misses, "; ".join(misses)


@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=MISSES[name]))
    if name in MISSES else name for name in COMPARATORS])
def test_stand_in_offset_holds_as_used(samples, name):
    # Without the same draws the decks hold different comparators. That is a failure of its own and
    # must not pass as the listed miss, so it is not an assertion.
    for seed, sample in samples.items():
        found = sample["comparators"][name]
        if abs(found["preamp_stand_in_mv"] - found["preamp_as_used_mv"]) >= DRAWS_MV:
            pytest.fail(f"seed {seed}: the preamplifier's offset differs between the decks, so their draws do")

    misses = []
    for seed, sample in samples.items():
        found = sample["comparators"][name]
        (below, low), (above, high) = found["decisions"][:2]
        if not (low < -VDDIO / 2 and high > VDDIO / 2):
            misses.append(f"seed {seed}: OA - OB {low:+.3f} V at {below:+.2f} mV and {high:+.3f} V at "
                          f"{above:+.2f} mV about the stand-in's {found['stand_in_mv']:+.2f} mV")
    assert not misses, "; ".join(misses)
