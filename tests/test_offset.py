from pathlib import Path

import numpy
import pytest

from tumbleslew.sim import measure, ngspice, offset

CASES = Path(__file__).parent / "cases"


def samples(mean, sigma, count=40):
    spread = numpy.linspace(-1, 1, count)
    spread = (spread - spread.mean()) / spread.std(ddof=1)
    return mean + sigma * spread


@pytest.mark.parametrize("mean, sigma, passed, worst", [
    (1.0, 7.01 / 3, False, 8.01),
    (-1.0, 7.01 / 3, False, -8.01),
    (1.0, 6.99 / 3, True, 7.99),
    (-1.0, 6.99 / 3, True, -7.99),
    (2.0, 1.0, True, 5.0),
    (-2.0, 1.0, True, -5.0),
    (9.0, 0.1, False, 9.3),
    (-9.0, 0.1, False, -9.3),
])
def test_judge(mean, sigma, passed, worst):
    verdict = offset.judge(samples(mean, sigma))
    assert verdict.passed is passed
    assert verdict.worst_mv == pytest.approx(worst)
    assert (verdict.target_name, verdict.target_mv) == ("design target", 8.0)


@pytest.mark.parametrize("values", [[1.0], [1.0, float("nan"), 2.0], [[1.0, 2.0], [3.0, 4.0]]])
def test_judge_refuses_bad_samples(values):
    with pytest.raises(ValueError):
        offset.judge(values)


def test_reads_offset():
    assert measure.figure((CASES / "offset_good.txt").read_text(), "offset_mv") == 2.116541


@pytest.mark.parametrize("case", ["nan", "double_point", "failed", "missing", "twice"])
def test_bad_output_fails(case):
    with pytest.raises(measure.MeasureError):
        measure.figure((CASES / f"offset_{case}.txt").read_text(), "offset_mv")


def test_pelgrom_needs_models(tmp_path):
    with pytest.raises(FileNotFoundError):
        offset.kit_avt(models=tmp_path / "models_global.spice")

    other = tmp_path / "other.spice"
    other.write_text(".param\n+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 1.200e-02\n")
    with pytest.raises(ValueError):
        offset.kit_avt(models=other)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SimulationError):
        ngspice.run("empty\n.end\n", tmp_path / "run")


def test_library_section_written_out():
    cards = list(ngspice.section_cards(ngspice.library(), "tt_mm"))
    assert ".param MC_MM_SWITCH=1" in cards
    assert not any(card.startswith(".lib") for card in cards)
    assert any(card.endswith("continuous/models_fet.spice") for card in cards)


def test_library_section_missing(tmp_path):
    with pytest.raises(ValueError, match="no section nokit"):
        list(ngspice.section_cards(ngspice.library(), "nokit"))
    with pytest.raises(FileNotFoundError):
        list(ngspice.section_cards(tmp_path / "sky130.lib.spice", "tt"))


@pytest.mark.parametrize("mean, code, word", [(0.5, 0, "design target: met at +/- 8 mV"),
                                              (4.5, 1, "design target: missed at +/- 8 mV")])
def test_command_line(mean, code, word, monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(offset, "run_samples", lambda *args, **kwargs: list(samples(mean, 1.2)))
    assert offset.main([str(tmp_path / "pair_cmp.spice"), "--folder", str(tmp_path)]) == code
    printed = capsys.readouterr().out
    assert word in printed
    assert f"high_mv = {mean + 3.6:.4f}" in printed


@pytest.mark.parametrize("case", ["nan", "double_point", "failed", "missing", "twice"])
def test_command_line_fails_on_bad_output(case, monkeypatch, tmp_path):
    log = (CASES / f"offset_{case}.txt").read_text()
    monkeypatch.setattr(offset.ngspice, "run", lambda *args, **kwargs: log)
    monkeypatch.setattr(offset.ngspice, "header", lambda *args, **kwargs: "* header\n")
    with pytest.raises(measure.MeasureError):
        offset.main([str(tmp_path / "pair_cmp.spice"), "--samples", "3", "--workers", "1",
                     "--folder", str(tmp_path)])
