"""Off-grid sizes are refused alike by the layout and the netlist command lines, with one line naming the parameter."""

import dataclasses

import pytest

from tumbleslew.cells import CELLS
from tumbleslew.layout.__main__ import main as layout_main
from tumbleslew.netlist.__main__ import main as netlist_main
from tumbleslew.params import grid_nm
from tumbleslew import kit

# float fields that are not lengths, and lengths that only take the kit's drawn resistor widths
NOT_LENGTHS = {"total", "least_area", "switch_resistance"}
RESISTOR_WIDTHS = {("ref_ladder", "w"), ("bias_gen", "res_w"), ("cmp_n", "load_w"), ("cmp_p", "load_w")}


def float_fields(params, prefix=""):
    """Dotted names and values of every float field of a parameter set, nested sets included."""
    found = []
    for field in dataclasses.fields(params):
        current = getattr(params, field.name)
        if dataclasses.is_dataclass(current):
            found += float_fields(current, f"{prefix}{field.name}.")
        elif isinstance(current, float):
            found.append((f"{prefix}{field.name}", current))
    return found


LENGTHS = [(cell, name, default) for cell in CELLS for name, default in float_fields(CELLS[cell].params)
           if name.rsplit(".", 1)[-1] not in NOT_LENGTHS and (cell, name) not in RESISTOR_WIDTHS]
DRAWN = [(cell, name, default) for cell, name, default in LENGTHS if CELLS[cell].build is not None]


def run(main, cell, out, settings, capsys, name="x_grid"):
    """Exit status and the stderr lines of one command line."""
    try:
        status = main([cell, str(out), "--name", name, *(part for text in settings for part in ("--set", text))])
    except SystemExit as stop:
        status = stop.code
    return status or 0, capsys.readouterr().err.splitlines()


def refused_by_both(cell, settings, parameter, tmp_path, capsys):
    for main, out in ((layout_main, tmp_path / "x_grid.gds"), (netlist_main, tmp_path / "x_grid.spice")):
        status, lines = run(main, cell, out, settings, capsys)
        assert (status, len(lines)) == (2, 1), (main.__module__, lines)
        assert lines[0].startswith(f"{parameter}: "), lines
        assert not out.exists()


# every length of every cell

def test_every_length_is_found():
    names = {name for _, name, _ in LENGTHS}
    assert {"w", "l", "cascode_l", "source_l", "ring.pitch", "ring.space", "ring.width", "res_l",
            "mirror.cascode_l", "chain.source_l", "reset_w", "switch_l", "cross_l", "pull_up.w", "pull_down.l",
            "input_l", "nmos_w", "pmos_l"} <= names
    assert len(LENGTHS) == 2 + 2 * 5 + 6 + 2 + 4 + (17 + 6) + 2 + 3 * 6 + 11 + 4 + (13 + 11) + (11 + 3) + 4 + 2 * 24


@pytest.mark.parametrize("cell, name, default", LENGTHS, ids=[f"{cell}-{name}" for cell, name, _ in LENGTHS])
def test_off_grid_length_refused_by_both(cell, name, default, tmp_path, capsys):
    refused_by_both(cell, [f"{name}={default + 0.005:.3f}"], name, tmp_path, capsys)


@pytest.mark.parametrize("cell, name, default", DRAWN, ids=[f"{cell}-{name}" for cell, name, _ in DRAWN])
def test_length_beside_accepted_by_both(cell, name, default, tmp_path, capsys):
    settings = [f"{name}={default + 0.01:.2f}"]
    assert run(layout_main, cell, tmp_path / "x_grid.gds", settings, capsys)[0] == 0
    assert run(netlist_main, cell, tmp_path / "x_grid.spice", settings, capsys)[0] == 0
    assert (tmp_path / "x_grid.gds").stat().st_size and (tmp_path / "x_grid.spice").stat().st_size


@pytest.mark.parametrize("cell, name, default", [length for length in LENGTHS if length not in DRAWN],
                         ids=[f"{cell}-{name}" for cell, name, default in LENGTHS if (cell, name, default) not in DRAWN])
def test_length_beside_accepted_by_both_on_a_schematic_cell(cell, name, default, tmp_path, capsys):
    """The layout command passes the parameter and refuses only the missing layout, naming the cell."""
    settings = [f"{name}={default + 0.01:.2f}"]
    assert run(layout_main, cell, tmp_path / "x_grid.gds", settings, capsys) == (
        2, [f"cell: {cell} has no layout yet, only a schematic"])
    assert run(netlist_main, cell, tmp_path / "x_grid.spice", settings, capsys)[0] == 0


@pytest.mark.parametrize("cell, name", sorted(RESISTOR_WIDTHS))
def test_resistor_width_takes_the_kit_widths_only(cell, name, tmp_path, capsys):
    widths = kit.resistor(CELLS[cell].params.device if cell == "ref_ladder" else CELLS[cell].params.resistor).widths
    refused_by_both(cell, [f"{name}={widths[1] + 0.005:.3f}"], name, tmp_path, capsys)
    refused_by_both(cell, [f"{name}={widths[1] + 0.01:.2f}"], name, tmp_path, capsys)
    assert run(netlist_main, cell, tmp_path / "x_grid.spice", [f"{name}={widths[-1]}"], capsys)[0] == 0


# the cases that showed the fault

@pytest.mark.parametrize("cell, text, parameter", [
    ("mirror_bias", "cascode_l=6.005", "cascode_l"),
    ("mirror_bias", "w=5.005", "w"),
    ("mirror_bias", "l=1.005", "l"),
    ("legs_pfet", "w=4.001", "w"),
    ("follower_p", "source_l=14.005", "source_l"),
    ("ring_nfet", "ring.pitch=1.575", "ring.pitch"),
    ("ring2_pfet", "ring.pitch=2.005", "ring.pitch"),
    ("ring2_pfet", "ring.width=0.52", "ring.width"),
    ("bias_gen", "mirror.cascode_l=0.805", "mirror.cascode_l"),
    ("mirror_bias", "w=inf", "w"),
    ("mirror_bias", "w=nan", "w"),
    ("mirror_bias", "w=wide", "w"),
])
def test_reported_case_refused_by_both(cell, text, parameter, tmp_path, capsys):
    refused_by_both(cell, [text], parameter, tmp_path, capsys)


def test_pair_under_any_name_drawn_and_netlisted(tmp_path, capsys):
    assert run(layout_main, "pair_cmp", tmp_path / "v_pair_cmp_x.gds", [], capsys, "v_pair_cmp_x")[0] == 0
    assert run(netlist_main, "pair_cmp", tmp_path / "v_pair_cmp_x.spice", [], capsys, "v_pair_cmp_x")[0] == 0


# the grid itself

@pytest.mark.parametrize("microns, expected", [
    (0.42, 420), (0.53, 530), (0.69, 690), (1.41, 1410), (5.73, 5730), (14.0, 14000), (0.58, 580), (60.0, 60000),
])
def test_on_grid(microns, expected):
    assert grid_nm("l", microns) == expected


@pytest.mark.parametrize("microns, beside", [
    (6.005, "6 and 6.01"), (0.415, "0.41 and 0.42"), (6.0000001, "6 and 6.01"), (5.9999999, "5.99 and 6"),
    (1.575, "1.57 and 1.58"), (0.001, "0 and 0.01"),
])
def test_off_grid(microns, beside):
    with pytest.raises(ValueError, match=f"^l: {microns} um is off the 10 nm grid .* beside it are {beside} um"):
        grid_nm("l", microns)
