import math

from tumbleslew.netlist import write_cell
from tumbleslew.params import COMPARATOR_PAIR
from tumbleslew.sim import offset

SAMPLES = 40


def test_offset_sigma_matches_pelgrom(tmp_path):
    netlist = tmp_path / "pair_cmp.spice"
    write_cell(COMPARATOR_PAIR, netlist, "pair_cmp")
    result = offset.statistics(offset.run_samples(netlist, tmp_path / "runs", count=SAMPLES, workers=2))
    estimate = offset.pelgrom_sigma_mv(COMPARATOR_PAIR)

    # 40 samples leave sigma uncertain by about 11 %, so 0.67 to 1.5 is still tight enough to catch a factor of 2
    assert 0.67 < result.sigma / estimate < 1.5, f"MC sigma {result.sigma:.3f} mV, Pelgrom {estimate:.3f} mV"

    # the pair is symmetric, so the mean must lie within 4 standard errors of zero
    assert abs(result.mean) < 4 * result.sigma / math.sqrt(SAMPLES), f"MC mean {result.mean:.3f} mV"
