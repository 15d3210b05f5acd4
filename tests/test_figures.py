"""beglif.figures: the one reader of `name = number` figures, for logs of ngspice, post scripts and benches."""
import pytest

from beglif.figures import FigureError, figure, read_figures


def test_the_printed_values_the_last_of_a_repeated_one():
    log = "noise line\nron_max = 1.790000e+03\nron_vcm             =  9.1e+02\nron_max = 1.8e+03\n"
    assert read_figures(log, ["ron_max", "ron_vcm"]) == {"ron_max": 1.8e3, "ron_vcm": 910.0}
    assert figure(log, "ron_vcm") == 910.0


@pytest.mark.parametrize("log", ["ron_vcm = 1\n", "ron_max_x = 1\n", "", " ron_max = 1\n"])
def test_a_figure_not_printed_raises(log):
    with pytest.raises(FigureError, match="not printed"):
        read_figures(log, ["ron_max"])


@pytest.mark.parametrize("log", ["ron_max = nan\n", "ron_max = inf\n", "ron_max = 1.2k\n", "ron_max = failed\n",
                                 "ron_max =\n", "ron_max = 1 2\n"])
def test_a_value_that_is_not_one_finite_number_raises(log):
    with pytest.raises(FigureError, match="ron_max"):
        read_figures(log, ["ron_max"])


@pytest.mark.parametrize("log", ["ron_max = 1e3\nron_max = failed\n", "ron_max = garbled\nron_max = 1e3\n"])
def test_a_repeated_figure_with_one_garbled_line_raises(log):
    with pytest.raises(FigureError, match="not a number"):
        read_figures(log, ["ron_max"])


def test_once_fails_a_figure_printed_twice():
    log = "draw x.delvto_uv = 3.5\ndraw y.delvto_uv = -8\ndraw x.delvto_uv = 3.5\n"
    assert read_figures(log, ["draw y.delvto_uv"], once=True) == {"draw y.delvto_uv": -8.0}
    with pytest.raises(FigureError, match="printed 2 times"):
        read_figures(log, ["draw x.delvto_uv"], once=True)
    assert read_figures(log, ["draw x.delvto_uv"]) == {"draw x.delvto_uv": 3.5}
