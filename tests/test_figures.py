import pytest

from docladder.errors import DesignError
from docladder.figures import read_figures


def test_reads_every_named_figure():
    text = "noise\ngm_us = 1.37\nthd_pct = 0.297\nother = 5\n"
    assert read_figures(text, ["gm_us", "thd_pct"]) == {"gm_us": 1.37, "thd_pct": 0.297}


def test_missing_figure_fails():
    with pytest.raises(DesignError, match="no figure thd_pct"):
        read_figures("gm_us = 1.37\n", ["gm_us", "thd_pct"])


def test_garbled_figure_fails():
    with pytest.raises(DesignError, match="not a number"):
        read_figures("gm_us = 1.3.7\n", ["gm_us"])


@pytest.mark.parametrize("word", ["nan", "NaN", "inf", "-inf"])
def test_nan_or_infinite_figure_fails(word):
    with pytest.raises(DesignError, match="not finite"):
        read_figures(f"gm_us = {word}\n", ["gm_us"])


@pytest.mark.parametrize("first, second", [("1.0", "2.0"), ("2.0", "1.0")])
def test_figure_printed_twice_with_unequal_values_fails(first, second):
    with pytest.raises(DesignError, match="twice"):
        read_figures(f"gm_us = {first}\ngm_us = {second}\n", ["gm_us"])


def test_empty_output_fails():
    with pytest.raises(DesignError, match="no figure gm_us"):
        read_figures("", ["gm_us"])
