import json
import os
import random
import subprocess
import sys
from pathlib import Path

import pytest

import ringgds
from tumbleslew.layout import ringcheck

CASES = sorted(path.stem for path in ringgds.CASES.glob("*.json"))
ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("name", CASES)
def test_case(name, tmp_path):
    case = ringgds.load(name)
    gds, _ = ringgds.build(case, tmp_path)
    assert ringcheck.check(gds) == case["faults"]


def test_larger_gap_reported_in_either_order(tmp_path):
    faults = [ringcheck.check(ringgds.build(ringgds.load(name), tmp_path / name)[0])
              for name in ("gaps_short_first", "gaps_long_first")]
    assert [len(found) for found in faults] == [1, 1]
    assert all("licon gap of 2.200 um" in found[0] for found in faults)


def test_missing_gds(tmp_path):
    gds, _ = ringgds.build(ringgds.load("single"), tmp_path)
    gds.unlink()
    assert ringcheck.check(gds) == [f"{gds}: GDS missing"]


@pytest.mark.parametrize("garble", ["random", "truncated", "random after header"])
def test_garbled_gds(garble, tmp_path):
    gds, _ = ringgds.build(ringgds.load("single"), tmp_path)
    data = gds.read_bytes()
    noise = random.Random(7).randbytes(2000)
    gds.write_bytes({"random": noise, "truncated": data[:len(data) // 2],
                     "random after header": data[:4] + noise}[garble])
    faults = ringcheck.check(gds)
    assert len(faults) == 1
    assert faults[0].startswith(f"{gds}: ")


def test_missing_sidecar(tmp_path):
    gds, rings = ringgds.build(ringgds.load("single"), tmp_path)
    rings.unlink()
    assert ringcheck.check(gds) == [f"{rings}: rings sidecar missing"]


def test_garbled_sidecar(tmp_path):
    gds, rings = ringgds.build(ringgds.load("single"), tmp_path)
    rings.write_text('{"cell": "ring_single", "rings": [')
    faults = ringcheck.check(gds)
    assert len(faults) == 1
    assert faults[0].startswith(f"{rings}: rings sidecar is not JSON")


@pytest.mark.parametrize("key, value, cause", [
    ("width", None, "ring 1 has no key 'width'"),
    ("tap", "x", "ring inner: tap kind 'x' is neither 'p' nor 'n'"),
    ("box", [10, 0, 0, 8], "ring inner: box [10, 0, 0, 8] is inverted"),
    ("box", [0, 0, 0.9, 8], "ring inner: box [0, 0, 0.9, 8] leaves no room inside a ring 0.5 um wide"),
])
def test_sidecar_ring_faults(key, value, cause, tmp_path):
    gds, rings = ringgds.build(ringgds.load("single"), tmp_path)
    sidecar = json.loads(rings.read_text())
    if value is None:
        del sidecar["rings"][0][key]
    else:
        sidecar["rings"][0][key] = value
    rings.write_text(json.dumps(sidecar))
    assert ringcheck.check(gds) == [f"{rings}: {cause}"]


@pytest.mark.parametrize("sidecar, cause", [
    ({"cell": "ring_single", "rings": []}, "lists no rings"),
    ({"rings": []}, "rings sidecar has no key 'cell'"),
])
def test_sidecar_file_faults(sidecar, cause, tmp_path):
    gds, rings = ringgds.build(ringgds.load("single"), tmp_path)
    rings.write_text(json.dumps(sidecar))
    assert ringcheck.check(gds) == [f"{rings}: {cause}"]


def test_top_cell_named_in_sidecar(tmp_path):
    gds, rings = ringgds.build(ringgds.load("single"), tmp_path)
    rings.write_text(rings.read_text().replace("ring_single", "ring_other"))
    assert ringcheck.check(gds) == [f"{gds}: no top cell ring_other (top cells: ring_single)"]


def test_command_line(tmp_path, capsys):
    good, _ = ringgds.build(ringgds.load("single"), tmp_path / "good")
    bad, _ = ringgds.build(ringgds.load("open_side"), tmp_path / "bad")

    assert ringcheck.main([str(good)]) == 0
    assert capsys.readouterr().out == "ring_single: 1 ring(s) closed, contacted and tied (largest contact gap 0.500 um)\n"

    assert ringcheck.main([str(good), str(bad)]) == 1
    printed = capsys.readouterr().out.splitlines()
    assert printed == ringgds.load("open_side")["faults"] + [
        "ring_single: 1 ring(s) closed, contacted and tied (largest contact gap 0.500 um)",
        "ring_open: 1 of 1 ring(s) failed, 2 fault(s)",
    ]


def test_module_runs(tmp_path):
    bad, _ = ringgds.build(ringgds.load("corner_gap"), tmp_path)
    result = subprocess.run([sys.executable, "-m", "tumbleslew.layout.ringcheck", str(bad)],
                            capture_output=True, text=True, cwd=ROOT, env={**os.environ, "PYTHONPATH": str(ROOT)})
    assert result.returncode == 1
    assert ringgds.load("corner_gap")["faults"][0] in result.stdout.splitlines()
