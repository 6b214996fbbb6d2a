from pathlib import Path

import pytest

import drawn

from tumbleslew.driver.shifters import LEVEL_SHIFT, PMOS
from tumbleslew.netlist import write_cell
from tumbleslew.sim import handcalc, measure, ngspice

CASES = Path(__file__).parent / "cases"
CORNER, TEMP, VDD, VDDIO = "fs", -40, 1.8, 3.63


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    path = tmp_path_factory.mktemp("shifter_handcalc") / "level_shift.spice"
    write_cell(LEVEL_SHIFT, path, "level_shift")
    return path


@pytest.fixture(scope="module")
def simulated(netlist):
    head = ngspice.header(netlist, CORNER, temp=TEMP, vdd=VDD, params={"vddio": VDDIO})
    log = ngspice.run(ngspice.deck((CASES / "shifter_ratio.sp").read_text(), head), netlist.parent / "ratio")
    return measure.figures(log, ["pull_ua", "cross_ua", "ratio"])


@pytest.fixture(scope="module")
def devices(netlist):
    """Device name and netlist parameters of each instance, by instance name."""
    _, instances = drawn.parse(netlist.read_text())
    return {name: (model.removeprefix("sky130_fd_pr__"), {key: value.strip("'") for key, value in given.items()})
            for name, (_, model, given) in instances.items()}


@pytest.fixture(scope="module")
def section():
    return handcalc.section_parameters(CORNER)


@pytest.fixture(scope="module")
def estimate(devices, section):
    pull, enable, cross = (handcalc.transistor(*devices[name], section, CORNER, TEMP)
                           for name in ("xpdaf0", "xenaf0", "xcrossa"))

    # AF settles where the pull-down's current, on a source lifted off VSS, meets the enable device's
    def unbalance(foot):
        return (handcalc.drain_current(pull, VDD - foot, VDDIO / 2 - foot, foot)
                - handcalc.drain_current(enable, VDDIO, foot))

    foot = handcalc.bisect(unbalance, 0.0, VDD / 2)
    pull_ua = 1e6 * handcalc.drain_current(enable, VDDIO, foot)

    # B at VSS gives the PMOS on A its whole VDDIO of gate drive, and half VDDIO across it
    # leaves it in its linear region.
    cross_ua = 1e6 * handcalc.drain_current(cross, VDDIO, VDDIO / 2)
    return {"pull_ua": pull_ua, "cross_ua": cross_ua, "ratio": pull_ua / cross_ua, "foot_v": foot}


def test_fs_shifts_the_thresholds_only(devices, section):
    """fs slows the 5 V NMOS and speeds the 5 V PMOS through delvto, and the kit leaves mulu0 and mulvsat out."""
    for name in ("xpdaf0", "xcrossa"):
        device, given = devices[name]
        values = handcalc.subcircuit_values(handcalc.model_file(device, CORNER), device,
                                            {"w": given["w"], "l": given["l"]}, section)
        assert 0.05 < values["delvto"] < 0.15
        assert "mulu0" not in values and "mulvsat" not in values


# ngspice takes phv_model.47, the bin below, for the PMOS's 1 um, where bin_card takes phv_model.46
def test_bins_meet_at_cross_length():
    w, l = LEVEL_SHIFT.cross_w, LEVEL_SHIFT.cross_l
    path = handcalc.model_file(PMOS, CORNER)
    card, below = handcalc.bin_card(path, PMOS, w, l), handcalc.bin_card(path, PMOS, w, l * (1 - 1e-6))
    assert below.name != card.name
    for key in ("vth0", "kt1", "u0", "ute", "ua", "vsat", "at"):
        assert below.binned(key, w, l) == pytest.approx(card.binned(key, w, l), rel=1e-3)


def test_enable_device_drop_is_small(estimate):
    assert 0.05 < estimate["foot_v"] < 0.25


def test_pull_down_current_matches_hand_calculation(simulated, estimate):
    assert simulated["pull_ua"] == pytest.approx(estimate["pull_ua"], rel=0.25)


def test_cross_current_matches_hand_calculation(simulated, estimate):
    assert simulated["cross_ua"] == pytest.approx(estimate["cross_ua"], rel=0.25)


def test_ratio_matches_hand_calculation(simulated, estimate):
    assert simulated["ratio"] == pytest.approx(estimate["ratio"], rel=0.25)


# nominal values

def test_nominal_takes_draws_at_their_mean():
    names = {"MC_SWITCH": 1, "l": 0.5, "w": 4}
    assert handcalc.nominal("{0.045*2+MC_SWITCH*AGAUSS(0.01,1.0,1)/sqrt(l*w*2)}", names) == pytest.approx(0.095)
    assert handcalc.nominal("'0.29 / w'", names) == pytest.approx(0.0725)
    with pytest.raises(handcalc.CardError, match="not a number"):
        handcalc.nominal("{exp(w)}", names)


def test_section_parameters_follow_includes(tmp_path):
    (tmp_path / "shifts.spice").write_text(
        ".param sw_vth0 = {0.0+corner_factor*0.045}\n"
        ".param\n+ sw_polycd = {0.0+corner_factor*0.0} + MC_PR_SWITCH*AGAUSS(0,1.5e-09,1)\n"
        "+ scaled = 1.0u ; suffix\n"
        ".subckt inner a b\n.param sw_vth0 = 7\n.ends inner\n")
    library = tmp_path / "corners.lib.spice"
    library.write_text("* corners\n.lib slow\n.param corner_factor=2 MC_PR_SWITCH=0\n.include shifts.spice\n.endl slow\n")
    values = handcalc.section_parameters("slow", library)
    assert values["sw_vth0"] == pytest.approx(0.09)
    assert values["sw_polycd"] == 0
    assert "scaled" not in values


def test_subcircuit_values_take_the_given_size(tmp_path):
    path = tmp_path / "models.spice"
    path.write_text(
        ".subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b mult=1\n"
        ".param l = 1 w = 1 as = 0 nrd = {0.14/w}\n+ swx_vth = {sw_vth0+0.01}\n"
        "Msky130_fd_pr__nfet_g5v0d10v5 d g s b nhv_model l = {l} w = {w} as = {as} nrd = {nrd}\n"
        "* + mulu0 = 0.9\n"
        "+ delvto = {swx_vth*(0.1*8/l+0.9)+sw_mm*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}\n"
        ".ends sky130_fd_pr__nfet_g5v0d10v5\n")
    values = handcalc.subcircuit_values(path, "nfet_g5v0d10v5", {"w": 4, "l": "0.5", "nrd": "0.29 / w"},
                                        {"sw_vth0": 0.04, "sw_mm": 0.008, "MC_MM_SWITCH": 0})
    assert values["nrd"] == pytest.approx(0.0725)
    assert values["delvto"] == pytest.approx(0.05 * 2.5)
    assert values["as"] == 0
    assert "mulu0" not in values
    with pytest.raises(handcalc.CardError, match="delvto of sky130_fd_pr__nfet_g5v0d10v5"):
        handcalc.subcircuit_values(path, "nfet_g5v0d10v5", {"w": 4, "l": 0.5}, {"sw_vth0": 0.04})
