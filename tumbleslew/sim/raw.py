"""Waveforms of an ngspice transient from its raw file."""

import re
from pathlib import Path

import numpy
from spicelib import RawRead


class RawError(ValueError):
    """A raw file that can't give whole waveforms."""


def waveforms(raw):
    """Time axis in s and node voltages by lower-case net name (v(...) taken off) of a transient's raw file."""
    raw = Path(raw)
    if not raw.is_file():
        raise RawError(f"raw file {raw} does not exist")
    try:
        data = RawRead(raw, "*", verbose=False)
    except Exception as error:
        # spicelib raises many kinds of error on a garbled file
        raise RawError(f"raw file {raw} can't be read: {error}") from error

    if len(data.plots) != 1:
        raise RawError(f"raw file {raw} holds {len(data.plots)} plots, not one")
    names = data.get_trace_names()
    if names[0].lower() != "time":
        raise RawError(f"raw file {raw} has no time axis ({data.get_plot_names()[0]})")
    # spicelib reads a cut last number of an ASCII file as it stands
    if data.raw_type == "values:" and not raw.read_bytes().endswith(b"\n"):
        raise RawError(f"raw file {raw} is cut short")
    if data.nPoints < 2:
        raise RawError(f"raw file {raw} holds {data.nPoints} points, too few for a waveform")

    time = numpy.asarray(data.get_axis(), dtype=float)
    if numpy.any(numpy.diff(time) < 0):
        raise RawError(f"raw file {raw}: time runs backwards")
    nets = {re.sub(r"^v\((.*)\)$", r"\1", name.lower()): numpy.asarray(data.get_wave(name), dtype=float)
            for name in names[1:]}
    return time, nets
