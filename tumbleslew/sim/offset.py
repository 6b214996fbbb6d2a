"""Offset of the differential pair from mismatch, simulated and estimated."""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from tumbleslew import kit
from tumbleslew.sim import measure, ngspice

BENCH = Path(__file__).resolve().parents[2] / "benches" / "pair_mc.sp"
TARGET_MV = 8.0
TARGET_NAME = "design target"


@dataclass(frozen=True)
class Statistics:
    count: int
    mean: float
    sigma: float

    @property
    def low(self):
        return self.mean - 3 * self.sigma

    @property
    def high(self):
        return self.mean + 3 * self.sigma


@dataclass(frozen=True)
class Verdict:
    target_name: str
    target_mv: float
    statistics: Statistics
    worst_mv: float
    passed: bool


def statistics(samples):
    """Mean and sample sigma (n - 1) of offsets in mV."""
    values = numpy.asarray(samples, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ValueError(f"need at least 2 samples, got {values.size}")
    if not numpy.all(numpy.isfinite(values)):
        raise ValueError("samples hold a value that is not finite")
    return Statistics(int(values.size), float(values.mean()), float(values.std(ddof=1)))


def judge(samples):
    """Mean - 3 sigma and mean + 3 sigma must both lie within the comparators' design target."""
    result = statistics(samples)
    worst = result.high if abs(result.high) >= abs(result.low) else result.low
    passed = -TARGET_MV <= result.low and result.high <= TARGET_MV
    return Verdict(TARGET_NAME, TARGET_MV, result, worst, passed)


def kit_avt(device="nfet_g5v0d10v5", models=None):
    """The kit's threshold matching constant of one device, in V um."""
    if models is None:
        models = kit.pdk_root() / "sky130A" / "libs.tech" / "combined" / "continuous" / "models_global.spice"
    models = Path(models)
    if not models.is_file():
        raise FileNotFoundError(f"{models} does not exist")

    name = f"sw_mm_vth0_{kit.model(device)}"
    pattern = re.compile(rf"^\s*\+?\s*{re.escape(name)}\s*=\s*([^\s;]+)", re.MULTILINE)
    values = pattern.findall(models.read_text())
    if len(values) != 1:
        raise ValueError(f"{models} defines {name} {len(values)} times, expected once")
    if not re.fullmatch(measure.NUMBER, values[0]):
        raise ValueError(f"{name} = {values[0]} in {models} is not a plain number")
    return float(values[0])


def pelgrom_sigma_mv(params, avt=None):
    """Sigma of the pair's input offset, sqrt(2) A_vt / sqrt(W L fingers), in mV."""
    if avt is None:
        avt = kit_avt(params.device)
    return 1000 * math.sqrt(2) * avt / math.sqrt(params.w * params.l * params.fingers)


def run_samples(netlist, folder, count=40, workers=2, corner="tt", temp=27, vdd=3.3, bench=BENCH):
    """Offset in mV of seeds 1 to count, each run in its own folder."""
    text = Path(bench).read_text()
    folder = Path(folder)

    def sample(seed):
        head = ngspice.header(netlist, section=f"{corner}_mm", seed=seed, temp=temp, vdd=vdd)
        log = ngspice.run(ngspice.deck(text, head), folder / f"seed{seed}")
        return measure.figure(log, "offset_mv")

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(sample, range(1, count + 1)))


def main(argv=None):
    import argparse

    from tumbleslew.params import COMPARATOR_PAIR

    parser = argparse.ArgumentParser(prog="python -m tumbleslew.sim.offset",
                                     description="Monte Carlo offset of the comparator pair at tt, "
                                                 f"against the comparators' {TARGET_MV:g} mV design target")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--folder", type=Path, default=Path("build/offset"))
    args = parser.parse_args(argv)

    samples = run_samples(args.netlist, args.folder, count=args.samples, workers=args.workers)
    verdict = judge(samples)
    result = verdict.statistics
    print(f"samples = {result.count}")
    print(f"mean_mv = {result.mean:.4f}")
    print(f"sigma_mv = {result.sigma:.4f}")
    print(f"pelgrom_sigma_mv = {pelgrom_sigma_mv(COMPARATOR_PAIR):.4f}")
    print(f"low_mv = {result.low:.4f}")
    print(f"high_mv = {result.high:.4f}")
    print(f"{verdict.target_name}: {'met' if verdict.passed else 'missed'} at +/- {verdict.target_mv:g} mV, "
          f"worst {verdict.worst_mv:.4f} mV")
    return 0 if verdict.passed else 1


if __name__ == "__main__":
    raise SystemExit(main())
