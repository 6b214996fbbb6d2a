import pytest

from tumbleslew.driver import code_plot


def log(skip=None, garble=None):
    lines = []
    for edge in ("rise", "fall"):
        for code in range(8):
            name = f"{edge}_slew_{code}"
            if name == skip:
                continue
            value = "0.4x" if name == garble else f"{0.4 + 0.1 * code + (0.05 if edge == 'fall' else 0):.4e}"
            lines.append(f"{name} = {value}")
    return "\n".join(lines) + "\n"


def test_slews_are_read_for_every_code_and_edge():
    found = code_plot.slews(log())
    assert len(found) == 16
    assert found[("rise", 0)] == pytest.approx(0.4)
    assert found[("fall", 7)] == pytest.approx(1.15)


@pytest.mark.parametrize("changes, message", [
    ({"skip": "fall_slew_3"}, "fall_slew_3 is not in the log"),
    ({"garble": "rise_slew_5"}, "rise_slew_5 = 0.4x is not a number"),
])
def test_missing_or_garbled_slew_fails(changes, message):
    with pytest.raises(code_plot.PlotError, match=message):
        code_plot.slews(log(**changes))
