import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("reference_figures", ROOT / "doc" / "reference_figures.py")
figures = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(figures)


def figure(printed, rule, **inputs):
    return {"paper": "wang", "name": "test figure", "where": "Table 2", "printed": printed, "rule": rule,
            "inputs": inputs, "use": "test"}


# the papers' own slips

def test_improvement_that_agrees():
    value, verdict = figures.recompute(figure("26", "improvement", before=0.65, after=0.82))
    assert value == pytest.approx(26.15, abs=0.01)
    assert verdict == "agrees"


def test_improvement_that_does_not_agree():
    value, verdict = figures.recompute(figure("14", "improvement", before=1.40, after=1.63))
    assert value == pytest.approx(16.43, abs=0.01)
    assert verdict == "does not agree"


def test_ata_claim_does_not_hold():
    claim = figure("yes", "all_within", values=[1.00, 1.63, 1.65], low=0.4, high=1.0)
    assert figures.recompute(claim) == (False, "does not agree")


def test_committed_file_gives_the_known_verdicts():
    _, found = figures.read()
    verdicts = {item["name"]: figures.recompute(item)[1] for item in found}
    assert verdicts["Slew improvement at VDDIO 1.8 V (1.40 to 1.63 V/ns)"] == "does not agree"
    assert verdicts["Slew improvement at VDDIO 2.5 V (1.31 to 1.65 V/ns)"] == "does not agree"
    assert verdicts["Slew improvement at VDDIO 0.9 V (0.65 to 0.82 V/ns)"] == "agrees"
    assert verdicts["Eye widening after compensation, 14/15/9/9 %"] == "cannot be recomputed"


def test_committed_tables_are_current(tmp_path):
    doc = tmp_path / "reference_figures.md"
    shutil.copy(figures.DOC, doc)
    figures.write(doc)
    assert doc.read_text() == figures.DOC.read_text()


def test_every_paper_has_figures():
    titles, found = figures.read()
    assert {item["paper"] for item in found} == set(titles)


# the printed digit and bounds

@pytest.mark.parametrize("printed, after, verdict", [
    ("18", 1.0, "agrees"),                  # 17.65
    ("18", 0.85 * 1.175, "agrees"),         # 17.5, half a digit below
    ("18", 0.85 * 1.17499, "does not agree"),
    ("18", 0.85 * 1.185, "agrees"),         # 18.5, half a digit above
    ("18", 0.85 * 1.18501, "does not agree"),
    ("17.6", 1.0, "agrees"),                # 17.647 against a tenth
    ("17.7", 1.0, "does not agree"),
    ("17.5", 1.0, "does not agree"),
])
def test_improvement_within_half_the_last_digit(printed, after, verdict):
    assert figures.recompute(figure(printed, "improvement", before=0.85, after=after))[1] == verdict


@pytest.mark.parametrize("printed, part, verdict", [
    ("<40", 39.99, "agrees"), ("<40", 40.0, "does not agree"),
    (">26", 26.01, "agrees"), (">26", 26.0, "does not agree"),
])
def test_bounds_are_strict(printed, part, verdict):
    assert figures.recompute(figure(printed, "ratio", part=part, whole=100))[1] == verdict


@pytest.mark.parametrize("high, verdict", [(1.0, "agrees"), (0.9999, "does not agree")])
def test_window_edge(high, verdict):
    claim = figure("yes", "all_within", values=[0.4, 1.0], low=0.4, high=high)
    assert figures.recompute(claim)[1] == verdict


@pytest.mark.parametrize("values", [[0.82, 1.65, 1.63], [1.65, 1.63, 0.82]])
def test_greatest_in_either_order(values):
    assert figures.recompute(figure("1.65", "greatest", values=values)) == (1.65, "agrees")


@pytest.mark.parametrize("before, after", [([0.65, 1.31], [0.82, 1.65]), ([1.31, 0.65], [1.65, 0.82])])
def test_greatest_improvement_in_either_order(before, after):
    value, verdict = figures.recompute(figure(">26", "greatest_improvement", before=before, after=after))
    assert value == pytest.approx(26.15, abs=0.01) and verdict == "agrees"


def test_not_a_full_grid():
    assert figures.recompute(figure("yes", "full_grid", count=39, processes=5)) == (False, "does not agree")
    assert figures.recompute(figure("yes", "full_grid", count=45, processes=5)) == (True, "agrees")


def test_derived_figure():
    assert figures.recompute(figure("-", "product", a=0.056, b=0.406))[1] == "not printed; derived"


# garbled and missing inputs

@pytest.mark.parametrize("item, cause", [
    (figure("14", "improvement", before=1.40), "inputs: improvement needs before, after"),
    (figure("14", "improvement", before="1.40", after=1.63), "before: '1.40' is not a number"),
    (figure("14", "improvement", before=float("nan"), after=1.63), "before: nan is not a number"),
    (figure("14", "improvement", before=0, after=1.63), "before: 0.0 is not a slew"),
    (figure("14x", "improvement", before=1.40, after=1.63), "printed: '14x' is not a number"),
    (figure("", "improvement", before=1.40, after=1.63), "printed: '' is not the figure as printed"),
    (figure("14", "guess", value=14), "rule: 'guess' is not one of"),
    (figure("14", "none"), "reason: a figure that is not recomputed must say why"),
    (figure("yes", "improvement", before=1.40, after=1.63), "are not the same kind of figure"),
    (figure("14", "greatest", values=[]), "values: [] is not a list of numbers"),
    (figure(">26", "greatest_improvement", before=[0.65], after=[0.82, 1.0]), "do not pair up"),
    (figure("1", "ratio", part=1, whole=0), "divides by zero"),
])
def test_bad_figure_fails(item, cause):
    with pytest.raises(figures.FigureError) as raised:
        figures.recompute(item)
    assert cause in str(raised.value)


def test_missing_file_fails(tmp_path):
    with pytest.raises(figures.FigureError, match="missing"):
        figures.read(tmp_path / "none.toml")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "figures.toml"
    path.write_text(figures.FIGURES.read_text()[:500] + "\n[[figure\n")
    with pytest.raises(figures.FigureError, match="not TOML"):
        figures.read(path)


def test_figure_without_a_source_fails(tmp_path):
    path = tmp_path / "figures.toml"
    path.write_text(figures.FIGURES.read_text().replace('where = "Table 1"\n', "", 1))
    with pytest.raises(figures.FigureError, match="has no where"):
        figures.read(path)


def test_figure_of_an_unlisted_paper_fails(tmp_path):
    path = tmp_path / "figures.toml"
    path.write_text(figures.FIGURES.read_text().replace('paper = "melikyan"', 'paper = "nokit"', 1))
    with pytest.raises(figures.FigureError, match="'nokit', which is not listed"):
        figures.read(path)


def test_command_line_fails_on_a_bad_figure(tmp_path, capsys):
    path = tmp_path / "figures.toml"
    path.write_text(figures.FIGURES.read_text().replace("inputs = { before = 1.40, after = 1.63 }",
                                                        "inputs = { before = 1.40 }"))
    doc = tmp_path / "reference_figures.md"
    shutil.copy(figures.DOC, doc)
    assert figures.main(["--figures", str(path), "--doc", str(doc)]) == 1
    assert "needs before, after" in capsys.readouterr().err
    assert doc.read_text() == figures.DOC.read_text()


def test_document_without_markers_fails(tmp_path):
    doc = tmp_path / "reference_figures.md"
    doc.write_text("# Reference figures\n")
    with pytest.raises(figures.FigureError, match="markers"):
        figures.write(doc)


def test_definition_is_taken_as_printed():
    assert figures.recompute(figure("20", "equal", value=20)) == (20.0, "as printed; nothing to recompute it from")
