from pathlib import Path

import pytest

from tumbleslew.sim import raw

CASES = Path(__file__).parent / "cases"


def test_two_points_read():
    time, nets = raw.waveforms(CASES / "raw_two_points.txt")
    assert time.tolist() == [0.0, 1e-9]
    assert {name: wave.tolist() for name, wave in nets.items()} == {"out": [1.0, 2.0]}


def test_one_point_fails():
    with pytest.raises(raw.RawError, match="holds 1 points, too few"):
        raw.waveforms(CASES / "raw_one_point.txt")
