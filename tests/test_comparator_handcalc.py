"""Hand checks of the comparators: the pairs' offset against Pelgrom and the latch's resolve time against C/gm."""

import math
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest

from tumbleslew import kit
from tumbleslew.driver.comparators import CMP_N, CMP_P
from tumbleslew.driver.ladder import REF_LADDER
from tumbleslew.netlist import write_cell
from tumbleslew.params import Instance
from tumbleslew.sim import measure, ngspice, offset

CASES = Path(__file__).parent / "cases"
COMPARATORS = {"n": CMP_N, "p": CMP_P}
VDD, VDDIO, TEMP = 1.8, 3.3, 27
BIAS_CURRENT = 1e-6
SEEDS = range(1, 41)

# each polarity at the middle of the taps that it reads
TAPS = {"n": ("p_upper", "p_lower"), "p": ("n_upper", "n_lower")}

PELGROM_TOLERANCE = 0.3
RESOLVE_FACTOR = 1.5


# One polarity's tests run together, so that pytest's workers take a Monte Carlo each.
@pytest.fixture(scope="module", params=["n", "p"])
def polarity(request):
    return request.param


def common_mode(polarity):
    taps = dict(REF_LADDER.taps)
    return sum(taps[name] for name in TAPS[polarity]) / 2


# offset of the pair against Pelgrom
#
# At tt_mm, 27 C and 3.3 V on 2026-12-21, seeds 1 to 40 gave these sigmas. The half pair's estimate
# is 1.37 and 1.32 times the simulated sigma.
#
#   pair                  common mode   A_vt       sigma     Pelgrom   half pair
#   NMOS, 4 x 5/2 um      0.579 VDDIO   8.2 mV um  1.892 mV  1.834 mV  2.593 mV
#   PMOS, 4 x 12/2 um     0.479 VDDIO   12 mV um   1.850 mV  1.732 mV  2.449 mV


def pair_offsets(polarity, folder):
    params = COMPARATORS[polarity]
    cell = f"pair_cmp_{polarity}"
    netlist = folder / f"{cell}.spice"
    write_cell(params.pair, netlist, cell)
    bench = (CASES / f"comparator_pair_{polarity}.sp").read_text()
    given = {"vddio": VDDIO, "tail_current": params.tail_ratio * BIAS_CURRENT, "common_mode": common_mode(polarity)}

    # one run at a time, so that pytest's two workers keep to two cores
    found = []
    for seed in SEEDS:
        head = ngspice.header(netlist, "tt_mm", seed=seed, temp=TEMP, vdd=VDD, params=given)
        log = ngspice.run(ngspice.deck(bench, head), folder / f"seed{seed}")
        found.append(measure.figure(log, "offset_mv"))
    return offset.statistics(found)


def pelgrom_miss(sigma, pair):
    """How far a pair's Pelgrom estimate lies from a simulated sigma, as a fraction of that sigma."""
    return abs(offset.pelgrom_sigma_mv(pair) / sigma - 1)


def test_pair_offset_matches_pelgrom(polarity, tmp_path):
    pair = COMPARATORS[polarity].pair
    result = pair_offsets(polarity, tmp_path)
    estimate = offset.pelgrom_sigma_mv(pair)
    assert pelgrom_miss(result.sigma, pair) <= PELGROM_TOLERANCE, \
        f"MC sigma {result.sigma:.3f} mV, Pelgrom {estimate:.3f} mV"

    # PairParams can't put half of these fingers in a common centroid, so the half pair is its sizes alone
    half = SimpleNamespace(device=pair.device, w=pair.w, l=pair.l, fingers=pair.fingers // 2)
    assert pelgrom_miss(result.sigma, half) > PELGROM_TOLERANCE, \
        f"MC sigma {result.sigma:.3f} mV, Pelgrom of the half pair {offset.pelgrom_sigma_mv(half):.3f} mV"


# resolve time against the latch's regeneration
#
# At tt, 27 C and 3.3 V on 2026-12-21, with 2 mV of overdrive:
#
#           gm_n + gm_p  C        tau       preamp    start     estimate  simulated  regeneration alone
#   cmp_n   154.8 uS     18.0 fF  0.116 ns  14.43 mV  0.220 ns  0.771 ns  0.963 ns   0.551 ns
#   cmp_p   134.2 uS     18.9 fF  0.141 ns  21.41 mV  0.658 ns  1.270 ns  1.542 ns   0.612 ns


def probes(params):
    """ngspice lines for gm_n_us, gm_p_us, c_ff and vt_other of the latch's output OA."""
    devices = [device for device in params.devices() if isinstance(device, Instance)]

    def name(device):
        return f"@m.xdut.x{device.name}.m{kit.model(device.device)}"

    def total(terms):
        if not terms:
            raise ValueError(f"no device of the {params.polarity} comparator's latch gives this term")
        return " + ".join(terms)

    on_source = [device.name for device in devices if "OA" in (device.source, device.bulk)]
    if on_source:
        raise ValueError(f"{', '.join(on_source)} have a source or bulk on OA, which c_ff leaves out")

    cross = [device for device in devices if device.drain == "OA" and device.gate == "OB"]
    other = [device for device in cross if kit.device(device.device).polarity != params.polarity]
    if len(cross) != 2 or len(other) != 1:
        raise ValueError(f"expected one NMOS and one PMOS from OA to OB, found {[device.name for device in cross]}")

    lines = [f"let gm_{polarity}_us = 1e6*(" + total([f"{name(device)}[gm]" for device in cross
                                                        if kit.device(device.device).polarity == polarity]) + ")"
             for polarity in ("n", "p")]
    lines.append(f"let vt_other = abs({name(other[0])}[vth])")

    # Every capacitance on OA, with the overlaps between OA and OB once more, because the two
    # outputs move apart in regeneration.
    terms = []
    for device in devices:
        if device.gate == "OA":
            terms += [f"{name(device)}[{key}]" for key in ("cgg", "cgso", "cgdo")]
        if device.drain == "OA":
            terms += [f"{name(device)}[{key}]" for key in ("cdd", "capbd", "cgdo")]
        if {device.drain, device.gate} == {"OA", "OB"}:
            terms.append(f"{name(device)}[cgdo]")
    lines.append("let c_ff = 1e15*(" + total(terms) + ")")
    return lines


def test_probes_refuse_a_latch_they_cannot_read():
    devices = CMP_N.devices()
    without = SimpleNamespace(polarity="n", devices=lambda: [device for device in devices if device.name != "lcoa"])
    with pytest.raises(ValueError, match="one NMOS and one PMOS from OA to OB"):
        probes(without)

    sourced = replace(next(device for device in devices if device.name == "lria"), source="OA")
    extra = SimpleNamespace(polarity="n", devices=lambda: devices + [sourced])
    with pytest.raises(ValueError, match="lria have a source or bulk on OA"):
        probes(extra)


def resolve_figures(polarity, folder):
    params = COMPARATORS[polarity]
    cell = f"cmp_{polarity}"
    netlist = folder / f"{cell}.spice"
    write_cell(params, netlist, cell)
    deck = (CASES / "comparator_resolve.sp").read_text().replace("@CELL@", cell)
    deck = deck.replace("@PROBES@", "\n".join(probes(params)))

    load_rail, _ = params.rails
    given = {"vddio": VDDIO, "common_mode": common_mode(polarity),
             "bias_into": BIAS_CURRENT if polarity == "n" else -BIAS_CURRENT,
             "reset_level": VDDIO if load_rail == "VDDIO" else 0.0}
    head = ngspice.header(netlist, "tt", temp=TEMP, vdd=VDD, params=given)
    log = ngspice.run(ngspice.deck(deck, head), folder / "resolve")
    return measure.figures(log, ["balance_mv", "gm_n_us", "gm_p_us", "c_ff", "vt_other", "preamp_mv",
                                 "resolve_ns", "start_ns", "start_mv", "growth_tau_ns"])


def regeneration_ns(found):
    """tau ln(swing / initial difference), with tau = C / (gm_n + gm_p) at the balanced point."""
    tau = found["c_ff"] / (found["gm_n_us"] + found["gm_p_us"])
    return tau * math.log(1000 * VDDIO / 2 / found["preamp_mv"])


def test_resolve_time_matches_regeneration(polarity, tmp_path):
    found = resolve_figures(polarity, tmp_path)
    assert found["balance_mv"] < 1, f"the latch's operating point is not balanced: {found}"

    # Regeneration starts when the outputs have moved off their reset rail by the threshold of
    # the cross-coupled device of the other type, and that delay is read from the run.
    estimate = found["start_ns"] + regeneration_ns(found)
    ratio = found["resolve_ns"] / estimate
    assert 1 / RESOLVE_FACTOR < ratio < RESOLVE_FACTOR, f"estimate {estimate:.3f} ns: {found}"

    # regeneration alone, as if it started at the clock's rise
    assert found["resolve_ns"] / regeneration_ns(found) > RESOLVE_FACTOR, found
