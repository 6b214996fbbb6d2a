import random
import re
from pathlib import Path

import pytest

from tumbleslew.sim import ngspice, stress

CASES = Path(__file__).parent / "cases"
CELLS = CASES / "stress_cells.spice"


def reversed_devices(text):
    """The deck with its instance lines in the opposite order."""
    lines = text.splitlines(keepends=True)
    places = [index for index, line in enumerate(lines) if line.startswith("x")]
    for index, line in zip(places, [lines[index] for index in reversed(places)]):
        lines[index] = line
    return "".join(lines)


def simulate(folder, text):
    """Runs a case deck at tt with the kit's models and gives the netlists and raw file for the scan."""
    head = ngspice.header(CELLS, "tt", temp=27, vdd=1.8, params={"vddio": 3.3})
    ngspice.run(ngspice.deck(text, head), folder)
    return [folder / "deck.sp", CELLS], folder / "stress.raw"


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stress")
    pair = (CASES / "stress_pair.sp").read_text()
    return {
        "one": simulate(folder / "one", (CASES / "stress_one.sp").read_text()),
        "pair": simulate(folder / "pair", pair),
        "pair_reversed": simulate(folder / "pair_reversed", reversed_devices(pair)),
        "pulse": simulate(folder / "pulse", (CASES / "stress_pulse.sp").read_text()),
    }


def test_device_between_supplies(runs):
    worst = stress.scan(*runs["one"], kinds=["1v8"])["1v8"]
    assert worst.device == stress.Device("xdut.xm1", "sky130_fd_pr__pfet_01v8", ("0", "vddio", "vddio", "vddio"))
    assert "d" in worst.pair
    assert worst.volts == pytest.approx(3.3, abs=1e-3)

    with pytest.raises(stress.StressError, match="no 5v device"):
        stress.scan(*runs["one"])


@pytest.mark.parametrize("run", ["pair", "pair_reversed"])
def test_larger_stress_is_picked(runs, run):
    worst = stress.scan(*runs[run])
    assert (worst["1v8"].device.name, worst["5v"].device.name) == ("xhigh", "xtop")
    assert worst["1v8"].volts == pytest.approx(2.0, abs=1e-3)
    assert worst["5v"].volts == pytest.approx(5.2, abs=1e-3)


# Every terminal sits on an ideal source, and the figure must be the difference of two of them.
def test_hand_check(runs):
    worst = stress.scan(*runs["pair"])
    assert worst["1v8"].volts == pytest.approx(2.4 - 0.4, abs=1e-3)
    assert worst["5v"].volts == pytest.approx(5.6 - 0.4, abs=1e-3)
    assert worst["5v"].pair[0] == "d"


def test_pulse_is_caught_mid_run(runs):
    worst = stress.scan(*runs["pulse"], kinds=["1v8"])["1v8"]
    assert worst.device.name == "xdut.xhalf.xm1"
    assert worst.device.nets[0] == "xdut.xhalf.mid"
    assert worst.volts == pytest.approx(1.5, abs=5e-3)
    assert 2.5e-9 <= worst.time <= 5.5e-9


def test_command_line(runs, capsys):
    netlists, raw = runs["pair"]
    assert stress.main([*map(str, netlists), str(raw)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "stress_1v8_v = 2.0000"
    assert lines[1].startswith("worst 1v8 device: xhigh (sky130_fd_pr__nfet_01v8) d-")
    assert lines[2] == "stress_5v_v = 5.2000"
    assert lines[3].startswith("worst 5v device: xtop (sky130_fd_pr__nfet_g5v0d10v5) d-")

    assert stress.main([*map(str, netlists), str(raw.with_name("none.raw"))]) == 1
    assert "does not exist" in capsys.readouterr().err


@pytest.mark.parametrize("damage", [
    lambda data: random.Random(1).randbytes(4000),
    lambda data: data[:len(data) // 2],
    lambda data: data[:-1],
    lambda data: b"",
], ids=["random", "half", "last_byte", "empty"])
def test_garbled_raw_fails(runs, tmp_path, damage):
    netlists, raw = runs["pair"]
    broken = tmp_path / "stress.raw"
    broken.write_bytes(damage(raw.read_bytes()))
    with pytest.raises(stress.StressError):
        stress.scan(netlists, broken)


def test_missing_files_fail(runs, tmp_path):
    netlists, raw = runs["pair"]
    with pytest.raises(stress.StressError, match="does not exist"):
        stress.scan(netlists, tmp_path / "none.raw")
    with pytest.raises(stress.StressError, match="can't be read"):
        stress.scan([netlists[0], tmp_path / "none.spice"], raw)


def test_raw_without_time_fails(runs):
    netlists, raw = runs["one"]
    with pytest.raises(stress.StressError, match="no time axis"):
        stress.scan(netlists, raw.with_name("stress_op.raw"), kinds=["1v8"])


def test_net_missing_from_raw_fails(runs, tmp_path):
    netlists, raw = runs["pair"]
    deck = tmp_path / "deck.sp"
    deck.write_text(netlists[0].read_text().replace("xhigh high", "xhigh elsewhere"))
    with pytest.raises(stress.StressError, match="net elsewhere of xhigh"):
        stress.scan([deck, CELLS], raw)


@pytest.mark.parametrize("text, message", [
    ("xlonely\n", "can't parse instance"),
    ("xa a b c d sky130_fd_pr__nfet_01v8 w='1\n", "unbalanced"),
    ("+ a b\n", "continuation"),
    (".ends\n", ".ends without"),
    (".subckt open a\n", "without .ends"),
    (".subckt one a\n.subckt two b\n.ends\n.ends\n", "nested"),
    ("1a b c\n", "can't parse"),
    ("m1 d g s b nmos\n", "MOS element"),
    ("xa a b nosuch\n", "nosuch, which no netlist"),
    ("xa a b c d sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5\n", "neither"),
    ("xa a b c sky130_fd_pr__nfet_01v8 w=1 l=0.15\n", "3 nets"),
    (".subckt cell a b\n.ends\nxa a cell\n", "gives 1 nets"),
], ids=["no_cell", "quote", "orphan_continuation", "stray_ends", "open_subckt", "nested", "digit", "m_element",
        "unknown_cell", "unrated_mos", "three_nets", "port_count"])
def test_bad_netlist_fails(tmp_path, text, message):
    assert re.search(message, netlist_error(tmp_path, f"bad netlist\n{text}").partition(": ")[2])


# A continued card is named by its first line, and a stray continuation by its own.
@pytest.mark.parametrize("text, line", [
    ("xa a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15\nxb a b\n+ nosuch\n", 3),
    (".control\n.endc\n+ a b\n", 4),
], ids=["continued_card", "continuation_after_control"])
def test_netlist_error_names_its_line(tmp_path, text, line):
    assert netlist_error(tmp_path, f"bad netlist\n{text}").startswith(f"deck.sp:{line}: ")


def netlist_error(folder, text):
    """The scan's error on a deck, with the folder taken off its path."""
    deck = folder / "deck.sp"
    deck.write_text(text)
    with pytest.raises(stress.StressError) as caught:
        stress.devices([deck])
    error = str(caught.value)
    assert error.startswith(f"{deck}:")
    return error.removeprefix(f"{folder}/")
