import pytest

from tumbleslew.driver import ptat_plot


def test_figure_is_read():
    assert ptat_plot.figure("start_ratio=1, ptat_v=0.90673, bias_ua=3.9363", "ptat_v") == 0.90673


@pytest.mark.parametrize("printed, message", [
    ("start_ratio=1, bias_ua=3.9363", "not in"),
    ("start_ratio=1, ptat_v=0.9o67", "not a number"),
    ("start_ratio=1, ptat_v", "can't read"),
    ("", "can't read"),
])
def test_bad_line_fails(printed, message):
    with pytest.raises(ptat_plot.PlotError, match=message):
        ptat_plot.figure(printed, "ptat_v")


def test_plot_is_written(tmp_path):
    points = [{"corner": curve, "temp": temp, "vddio": 3.3, "ptat_v": 0.9 + 0.003 * temp}
              for curve in ptat_plot.CURVES for temp in ptat_plot.TEMPS]
    ptat_plot.plot(points, tmp_path / "ptat.png")
    assert (tmp_path / "ptat.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
