"""The 20-80 % slew of one edge in a raw file, as the slope of a least-squares line through the band."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from tumbleslew.sim.raw import RawError, waveforms

BAND = (0.2, 0.8)
# fewer points than this in the band can't hold a line against the simulator's own steps
LEAST_POINTS = 5


class SlewError(ValueError):
    """A raw file or an edge that can't give a slew."""


@dataclass(frozen=True)
class Edge:
    direction: str
    slew: float
    start: float
    end: float
    points: int


def waveform(raw, node):
    """Time in s and the node's voltage, from an ngspice raw file."""
    try:
        time, nets = waveforms(raw)
    except RawError as error:
        raise SlewError(str(error)) from None
    if node.lower() not in nets:
        raise SlewError(f"{raw}: no v({node.lower()}) among {len(nets)} traces")
    volts = nets[node.lower()]
    if not numpy.all(numpy.isfinite(volts)):
        raise SlewError(f"{raw}: v({node.lower()}) holds a value that is not finite")
    return time, volts


def edge(time, volts, low, high, direction, start=None, stop=None):
    """The one edge in [start, stop] between the low and high levels, fitted over its 20-80 % band.

    The window must hold exactly one edge, in the expected direction, that crosses the whole band.
    """
    if direction not in ("rise", "fall"):
        raise SlewError(f"direction: {direction!r} is neither rise nor fall")
    if not high > low:
        raise SlewError(f"levels: high {high} V is not above low {low} V")
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise SlewError(f"window {start:g} to {stop:g} s holds no run")
    time, volts = time[inside], volts[inside]

    bottom, top = (low + fraction * (high - low) for fraction in BAND)
    # each sample's side of the band: -1 below, +1 above, 0 in it
    side = numpy.where(volts < bottom, -1, numpy.where(volts > top, 1, 0))
    outside = numpy.flatnonzero(side != 0)
    crossings = numpy.flatnonzero(numpy.diff(side[outside]) != 0)
    if len(crossings) == 0:
        raise SlewError(f"no edge crosses {bottom:.3g} to {top:.3g} V between {start:g} and {stop:g} s")
    if len(crossings) > 1:
        raise SlewError(f"{len(crossings)} edges cross the band between {start:g} and {stop:g} s; narrow the window")
    begin, end = outside[crossings[0]], outside[crossings[0] + 1]
    found = "rise" if side[begin] < 0 else "fall"
    if found != direction:
        raise SlewError(f"the edge between {start:g} and {stop:g} s is a {found}, not a {direction}")

    band = slice(begin + 1, end)
    points = end - begin - 1
    if points < LEAST_POINTS:
        raise SlewError(f"only {points} samples in the band of the {found} near {time[end]:g} s; "
                        "write the raw file with a smaller step")
    slope = numpy.polyfit(time[band], volts[band], 1)[0]
    if (slope > 0) != (direction == "rise"):
        raise SlewError(f"the line through the {found}'s band slopes the other way ({slope:g} V/s)")
    return Edge(found, abs(slope) * 1e-9, time[begin], time[end], points)


def fit(raw, node, low, high, direction, start=None, stop=None):
    """The 20-80 % slew in V/ns of one edge of a node in a raw file."""
    time, volts = waveform(raw, node)
    return edge(time, volts, low, high, direction, start, stop)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tumbleslew.sim.slewfit", description=__doc__)
    parser.add_argument("raw", type=Path)
    parser.add_argument("node")
    parser.add_argument("direction", choices=("rise", "fall"))
    parser.add_argument("--low", type=float, default=0.0, help="low level, V")
    parser.add_argument("--high", type=float, required=True, help="high level, V")
    parser.add_argument("--start", type=float, help="window start, s")
    parser.add_argument("--stop", type=float, help="window end, s")
    args = parser.parse_args(argv)
    try:
        found = fit(args.raw, args.node, args.low, args.high, args.direction, args.start, args.stop)
    except SlewError as error:
        print(f"slew fit: {error}", file=sys.stderr)
        return 1
    print(f"{args.direction}_slew_v_ns = {found.slew:.6g}")
    print(f"band from {found.start:.6g} to {found.end:.6g} s, {found.points} samples")
    return 0


if __name__ == "__main__":
    sys.exit(main())
