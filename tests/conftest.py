from pathlib import Path

import pytest

from tumbleslew.driver.output import OUT_STAGE
from tumbleslew.driver.predriver import PRE_DRIVER
from tumbleslew.netlist import write_cell
from tumbleslew.sim import ngspice

BENCH = Path(__file__).resolve().parents[1] / "benches" / "code_sweep.sp"


@pytest.fixture(scope="session")
def code_sweep(tmp_path_factory):
    """The code sweep on the schematic pre-driver and output stage at a (corner, temp, vddio), run once a
    session for each point: (log, raw file, folder)."""
    folder = tmp_path_factory.mktemp("code_sweep")
    write_cell(PRE_DRIVER, folder / "pre_driver.spice", "pre_driver")
    write_cell(OUT_STAGE, folder / "out_stage.spice", "out_stage")
    cells = folder / "cells.spice"
    cells.write_text((folder / "pre_driver.spice").read_text() + (folder / "out_stage.spice").read_text())
    runs = {}

    def run(corner, temp, vddio):
        if (corner, temp, vddio) not in runs:
            head = ngspice.header(cells, corner, temp=temp, vdd=1.8, params={"vddio": vddio})
            out = folder / f"{corner}_{temp:g}_{vddio:g}"
            runs[corner, temp, vddio] = (ngspice.run(ngspice.deck(BENCH.read_text(), head), out),
                                         out / "code_sweep.raw", folder)
        return runs[corner, temp, vddio]
    return run
