import random
from pathlib import Path

import pytest

from tumbleslew.sim import ngspice, slewfit

CASE = Path(__file__).parent / "cases" / "slew_ramp.sp"


@pytest.fixture(scope="module")
def raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("slew_ramp")
    ngspice.run(CASE.read_text(), folder)
    return folder / "slew_ramp.raw"


def test_known_rise(raw):
    found = slewfit.fit(raw, "pad", 0, 3.3, "rise", 0, 25e-9)
    assert found.slew == pytest.approx(0.5, rel=1e-3)
    assert found.points >= 30


def test_known_fall(raw):
    assert slewfit.fit(raw, "pad", 0, 3.3, "fall", 25e-9, 50e-9).slew == pytest.approx(0.8, rel=1e-3)


def test_rise_read_as_fall_fails(raw):
    with pytest.raises(slewfit.SlewError, match="is a rise, not a fall"):
        slewfit.fit(raw, "pad", 0, 3.3, "fall", 0, 25e-9)


def test_fall_read_as_rise_fails(raw):
    with pytest.raises(slewfit.SlewError, match="is a fall, not a rise"):
        slewfit.fit(raw, "pad", 0, 3.3, "rise", 25e-9, 50e-9)


def test_two_edges_in_the_window_fail(raw):
    with pytest.raises(slewfit.SlewError, match="2 edges"):
        slewfit.fit(raw, "pad", 0, 3.3, "rise")


def test_edge_short_of_the_band_fails(raw):
    # 79 % of the swing never reaches the band's top
    with pytest.raises(slewfit.SlewError, match="no edge crosses"):
        slewfit.fit(raw, "short", 0, 3.3, "rise", 0, 25e-9)
    # against a swing of 3.25 V the same edge reaches 80.2 % and counts
    assert slewfit.fit(raw, "short", 0, 3.25, "rise", 0, 25e-9).slew == pytest.approx(2.607 / 6, rel=1e-3)


def test_too_few_samples_fail(raw):
    with pytest.raises(slewfit.SlewError, match="samples in the band"):
        slewfit.fit(raw, "steep", 0, 3.3, "rise")


def test_missing_node_fails(raw):
    with pytest.raises(slewfit.SlewError, match="no v\\(nokit\\)"):
        slewfit.fit(raw, "nokit", 0, 3.3, "rise")


def test_missing_raw_fails(tmp_path):
    with pytest.raises(slewfit.SlewError, match="does not exist"):
        slewfit.fit(tmp_path / "none.raw", "pad", 0, 3.3, "rise")


@pytest.mark.parametrize("garble", ["random", "truncated"])
def test_garbled_raw_fails(raw, tmp_path, garble):
    data = raw.read_bytes()
    bad = tmp_path / "bad.raw"
    bad.write_bytes(random.Random(3).randbytes(4000) if garble == "random" else data[:len(data) // 2])
    with pytest.raises(slewfit.SlewError):
        slewfit.fit(bad, "pad", 0, 3.3, "rise", 0, 25e-9)


def test_command_line(raw, capsys):
    assert slewfit.main([str(raw), "pad", "fall", "--high", "3.3", "--start", "25e-9"]) == 0
    assert capsys.readouterr().out.splitlines()[0] == "fall_slew_v_ns = 0.8"
    assert slewfit.main([str(raw), "pad", "rise", "--high", "3.3", "--start", "25e-9"]) == 1
    assert "is a fall, not a rise" in capsys.readouterr().err
