import sys
from pathlib import Path

import pytest

import tumbleslew.netlist
from tumbleslew import kit
from tumbleslew.netlist import write_cell
from tumbleslew.netlist.__main__ import main
from tumbleslew.params import COMPARATOR_PAIR, RING2_PFET, RING_NFET, PairParams
from tumbleslew.sim import measure, ngspice

from drawn import both_backends, parse
from tumbleslew.cells import CELLS

CASES = Path(__file__).parent / "cases"

PAIRS = {
    "comparator": COMPARATOR_PAIR,
    "pfet": PairParams(device="pfet_g5v0d10v5", w=2.5, l=0.5, fingers=4, rows=1, dummies=2),
}


def expected_names(params):
    return {f"r{row}f{index}" for row in range(params.rows) for index in range(len(params.row(row)))}


def test_hdl21_is_the_auto_backend(tmp_path):
    assert write_cell(COMPARATOR_PAIR, tmp_path / "pair.spice", "pair_cmp") == "hdl21"


def test_auto_falls_back_to_jinja2(tmp_path, monkeypatch, capsys):
    monkeypatch.delattr(tumbleslew.netlist, "hdl", raising=False)
    monkeypatch.setitem(sys.modules, "tumbleslew.netlist.hdl", None)
    assert write_cell(COMPARATOR_PAIR, tmp_path / "pair.spice", "pair_cmp") == "jinja2"
    assert "jinja2" in capsys.readouterr().err
    assert parse((tmp_path / "pair.spice").read_text())[0][1] == "pair_cmp"


@pytest.mark.parametrize("case", PAIRS)
def test_backends_agree(case, tmp_path):
    params = PAIRS[case]
    texts = {}
    for backend in ("hdl21", "jinja2"):
        assert write_cell(params, tmp_path / f"{backend}.spice", "pair_cmp", backend=backend) == backend
        texts[backend] = (tmp_path / f"{backend}.spice").read_text()
    subckt, instances = parse(texts["hdl21"])
    template_subckt, template_instances = parse(texts["jinja2"])

    assert subckt == [".SUBCKT", "pair_cmp", *PairParams.PORTS]
    assert template_subckt == subckt
    assert texts["hdl21"].count(".ENDS") == texts["jinja2"].count(".ENDS") == 1

    # one instance a finger, named by row and finger
    assert {name[1:] for name in instances} == expected_names(params)
    assert set(template_instances) == set(instances)
    for name, (nodes, model, values) in instances.items():
        assert template_instances[name] == (nodes, model, values), name
        row, index = map(int, name[2:].split("f"))
        finger = params.row(row)[index]
        assert nodes == (finger.drain, finger.gate, finger.source, "BULK")
        assert model == kit.model(params.device)
        assert float(values["w"].strip("'")) == params.w
        assert float(values["l"].strip("'")) == params.l
        assert values["nf"] == values["m"] == values["mult"] == "'1'"


@pytest.mark.parametrize("cell, params", [("ring_nfet", RING_NFET), ("ring2_pfet", RING2_PFET)])
def test_ringed_device_backends_agree(cell, params, tmp_path):
    parsed = {}
    for backend in ("hdl21", "jinja2"):
        write_cell(params, tmp_path / f"{backend}.spice", cell, backend=backend)
        parsed[backend] = parse((tmp_path / f"{backend}.spice").read_text())
    assert parsed["hdl21"] == parsed["jinja2"]
    subckt, instances = parsed["hdl21"]
    assert subckt == [".SUBCKT", cell, *params.ports]
    assert len(instances) == params.fingers
    for device in params.devices():
        nodes, model, values = instances[f"x{device.name}"]
        assert nodes == (device.drain, device.gate, device.source, params.bulk)
        assert model == kit.model(params.device)
        assert float(values["w"].strip("'")) == params.w


def test_command_line(tmp_path):
    out = tmp_path / "build" / "netlist" / "pair_cmp.spice"
    assert main(["pair_cmp", str(out), "--backend", "jinja2"]) == 0
    subckt, instances = parse(out.read_text())
    assert subckt[1] == "pair_cmp"
    assert len(instances) == 2 * COMPARATOR_PAIR.fingers + 2 * COMPARATOR_PAIR.rows * COMPARATOR_PAIR.dummies


def test_ngspice_reads_pair(tmp_path):
    for backend in ("hdl21", "jinja2"):
        write_cell(COMPARATOR_PAIR, tmp_path / f"pair_{backend}.spice", f"pair_{backend}", backend=backend)
    models = "\n".join(ngspice.section_cards(ngspice.library(), "tt"))
    deck = (CASES / "netlist_pair_op.sp").read_text().replace("@MODELS@", models)
    log = ngspice.run(deck, tmp_path)
    names = [f"i(vsense{side}{backend})" for side in "pn" for backend in "hj"]
    currents = measure.figures(log, names)

    # 200 uA tail split evenly at equal inputs, the same from both netlists
    for backend in ("h", "j"):
        plus, minus = currents[f"i(vsensep{backend})"], currents[f"i(vsensen{backend})"]
        assert 95e-6 < plus < 105e-6 and 95e-6 < minus < 105e-6, currents
        assert plus + minus == pytest.approx(200e-6, rel=1e-3)
    assert currents["i(vsenseph)"] == pytest.approx(currents["i(vsensepj)"], rel=1e-9)


def expressions(values):
    """Instance parameters whose value is not a plain number."""
    found = []
    for key, text in values.items():
        try:
            float(text.strip("'"))
        except ValueError:
            found.append(key)
    return found


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_instance_parameters_are_numbers(cell, tmp_path):
    _, instances = both_backends(CELLS[cell].params, cell, tmp_path)
    assert instances
    for name, (_, model, values) in instances.items():
        assert expressions(values) == [], name
        if model in (kit.model("nfet_g5v0d10v5"), kit.model("pfet_g5v0d10v5")):
            w = float(values["w"].strip("'"))
            assert float(values["ad"].strip("'")) == pytest.approx(w * 0.29, rel=1e-9), name
            assert float(values["pd"].strip("'")) == pytest.approx(2 * (w + 0.29), rel=1e-9), name
            assert float(values["nrs"].strip("'")) == pytest.approx(0.29 / w, rel=1e-9), name


def test_an_expression_is_caught():
    values = {"w": "'4'", "ad": "'int((nf+1)/2) * w/nf * 0.29'", "nrd": "'0.29 / w'", "l": "0.5"}
    assert expressions(values) == ["ad", "nrd"]


def test_diffusion_of_a_narrow_and_a_wide_finger():
    narrow, wide = kit.diffusion(0.42), kit.diffusion(4)
    assert wide["ad"] == wide["as"] == pytest.approx(1.16)
    assert wide["pd"] == wide["ps"] == pytest.approx(8.58)
    assert narrow["nrd"] == narrow["nrs"] == pytest.approx(0.29 / 0.42)
    assert narrow["ad"] < wide["ad"] and narrow["nrd"] > wide["nrd"]
