"""SPICE netlists of the primitives."""

import io
import sys
from pathlib import Path

BACKENDS = ("auto", "hdl21", "jinja2")


def write_cell(params, path, cell, backend="auto"):
    """Write a primitive's parameter set to path as one subcircuit named cell; returns the backend used.

    "auto" takes Hdl21 where it imports and falls back to the jinja2 template,
    saying so on stderr.
    """
    if backend not in BACKENDS:
        raise ValueError(f"backend: {backend!r} is not one of {', '.join(BACKENDS)}")

    if backend in ("auto", "hdl21"):
        try:
            from tumbleslew.netlist import hdl as netlister
            backend = "hdl21"
        except ImportError as error:
            if backend == "hdl21":
                raise
            print(f"netlist: hdl21 does not import ({error}), {cell} is written with jinja2", file=sys.stderr)
            backend = "jinja2"
    if backend == "jinja2":
        from tumbleslew.netlist import spice as netlister

    # whole text first, so a failing backend leaves no partial file
    text = io.StringIO()
    netlister.write(params, text, cell)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text.getvalue())
    return backend
