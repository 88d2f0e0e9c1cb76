import math
import re

import numpy as np
import pytest
import scipy.signal

from docladder import cli, proto
from docladder.errors import DesignError
from docladder.ladder import Ladder


def published_khz(root):
    text = (root / "tests/fixtures/tan_gray_table1.txt").read_text()
    values = [float(value) for value in re.findall(r"([0-9]+\.[0-9]+) kHz", text)]
    assert len(values) == 5
    return values


def rounded_khz(g, fc=8000.0):
    return [round(fc / value / 1e3, 4) for value in g]


def test_unity_frequencies_equal_the_published_table_exactly(root):
    prototype = proto.synthesise("cheby", 5, 0.1, 8000.0)
    assert rounded_khz(prototype.g) == published_khz(root)


def test_a_slightly_wrong_g1_misses_the_table(root):
    prototype = proto.synthesise("cheby", 5, 0.1, 8000.0)
    wrong = (1.14685,) + prototype.g[1:]
    assert rounded_khz(wrong)[0] == 6.9756
    assert rounded_khz(wrong) != published_khz(root)


def test_the_rounded_constant_misses_the_table(root):
    beta = math.log(1 / math.tanh(0.1 / 17.37))
    g, _ = proto.chebyshev_values(5, beta)
    assert rounded_khz(g) != published_khz(root)


def test_exact_constant_is_the_closed_form_of_epsilon():
    beta = math.log(1 / math.tanh(0.1 / (40 / math.log(10))))
    g, _ = proto.chebyshev_values(5, beta)
    assert g == pytest.approx(proto.synthesise("cheby", 5, 0.1, 1.0).g, rel=1e-12)


def test_even_order_values_and_load_match_the_standard_table():
    prototype = proto.synthesise("cheby", 4, 0.5, 1.0)
    assert [round(value, 4) for value in prototype.g] == [1.6703, 1.1926, 2.3661, 0.8419]
    assert round(prototype.load, 4) == 1.9841


def test_butterworth_values():
    prototype = proto.synthesise("butter", 3, 0, 1.0)
    assert prototype.g == pytest.approx((1.0, 2.0, 1.0))
    assert prototype.f3db_ratio == 1.0


def test_f3db_ratio_of_the_fifth_order():
    assert proto.synthesise("cheby", 5, 0.1, 8000.0).f3db_ratio == pytest.approx(1.134718, abs=5e-7)


@pytest.mark.parametrize("family, order, ripple", [("cheby", 5, 0.1), ("cheby", 4, 0.5), ("cheby", 9, 1.0),
                                                   ("butter", 3, 0), ("butter", 8, 0)])
def test_ladder_poles_equal_scipy_prototype(family, order, ripple):
    prototype = proto.synthesise(family, order, ripple, 8000.0)
    if family == "cheby":
        _, poles, _ = scipy.signal.cheby1(order, ripple, 1, analog=True, output="zpk")
    else:
        _, poles, _ = scipy.signal.butter(order, 1, analog=True, output="zpk")
    expected = np.sort_complex(poles * 2 * math.pi * 8000.0)
    model = np.sort_complex(Ladder(prototype).poles())
    assert np.allclose(model, expected, rtol=1e-9, atol=1e-6)


def test_swapped_elements_move_the_poles():
    prototype = proto.synthesise("cheby", 5, 0.1, 8000.0)
    g = list(prototype.g)
    g[0], g[1] = g[1], g[0]
    swapped = proto.Prototype("cheby", 5, 0.1, 8000.0, tuple(g), 1.0)
    reference = np.sort_complex(Ladder(prototype).poles())
    assert not np.allclose(np.sort_complex(Ladder(swapped).poles()), reference, rtol=1e-3)


@pytest.mark.parametrize("text", ["8k", "8000", "8e3", "8 kHz", "8.0k"])
def test_frequency_forms(text):
    assert proto.parse_frequency(text) == 8000.0


@pytest.mark.parametrize("text, message", [("8kk", "'8kk' is not a frequency"), ("-8k", "'-8k' must be above 0 Hz"),
                                           ("0", "'0' must be above 0 Hz"), ("", "'' is not a frequency"),
                                           ("k", "'k' is not a frequency"), ("8m", "'8m' is not a frequency")])
def test_garbled_frequency_fails(text, message):
    with pytest.raises(DesignError, match=f"^fc {message}"):
        proto.parse_frequency(text)


@pytest.mark.parametrize("text, message", [("1", "order 1 is outside 2 to 9"), ("10", "order 10 is outside 2 to 9"),
                                           ("x", "order 'x' is not a whole number"),
                                           ("5.5", "order '5.5' is not a whole number")])
def test_bad_order_fails(text, message):
    with pytest.raises(DesignError, match=f"^{re.escape(message)}$"):
        proto.parse_order(text)


def test_unknown_family_fails():
    with pytest.raises(DesignError, match="unknown family"):
        proto.synthesise("nokit", 5, 0.1, 8000.0)


@pytest.mark.parametrize("words", [["--fc", "8kk"], ["--fc", "-8k"], ["--fc", "0"], ["--order", "1"],
                                   ["--order", "10"], ["--family", "nokit"], ["--ripple", "abc"]])
def test_cli_bad_input_gives_one_line_and_exit_2(words, capsys):
    status = cli.main(["proto", *words])
    captured = capsys.readouterr()
    assert status == 2
    assert captured.err.count("\n") == 1 and captured.err.startswith("docladder: ")
    assert captured.out == ""


def test_cli_prints_the_published_frequencies(capsys):
    assert cli.main(["proto", "--family", "cheby", "--order", "5", "--ripple", "0.1", "--fc", "8k"]) == 0
    output = capsys.readouterr().out
    assert "f1_khz = 6.9759" in output and "f3_khz = 4.0506" in output
    assert "g1 = 1.146813" in output and "f3db_ratio = 1.134718" in output


def test_cli_names_the_even_order_termination(capsys):
    assert cli.main(["proto", "--order", "4", "--ripple", "0.5"]) == 0
    output = capsys.readouterr().out
    assert "g5 = 1.984056" in output and "termination cell of 0.504018 times the unit Gm" in output
