import functools
import itertools
import math
import re

import numpy as np
import pytest

from docladder import report, sensitivity
from docladder.errors import DesignError
from docladder.proto import synthesise
from docladder.sensitivity import mismatch_spread, paper_spread, required, worst

FIFTH = synthesise("cheby", 5, 0.1, 8000.0)
DB_3 = 10 * math.log10(2)


def chain_gain(prototype, frequencies, scale=1.0, dc_gain=math.inf, pole_hz=math.inf, lead_s=0.0, errors=None):
    """Twice Vout/Vs of the doubly terminated RLC ladder that the gm-C ladder stands for, by chain matrices.

    Dividing every node equation by the cell's gm(s) leaves 1 ohm terminations and turns each integrator
    into an element (s C + n gm / dc_gain) / gm(s), where n cells load the node (four at the first node,
    two elsewhere) and a series element carries the same expression as an impedance.
    """
    s = 2j * math.pi * np.asarray(frequencies, float)
    scale = np.asarray(scale, float)
    cell = scale * (1 + s * lead_s) / (1 + s / (2 * math.pi * np.asarray(pole_hz, float)))
    errors = (0.0,) * prototype.order if errors is None else errors
    omega = 2 * math.pi * prototype.fc
    a, b, c, d = 1.0, 1.0, 0.0, 1.0
    for node, (g, error) in enumerate(zip(prototype.g, errors), start=1):
        loss = (4 if node == 1 else 2) * scale / np.asarray(dc_gain, float)
        element = (s * g * (1 + error) / omega + loss) / cell
        if node % 2:
            a, c = a + b * element, c + d * element
        else:
            b, d = a * element + b, c * element + d
    return 2 / (a + b)


def band(fc):
    return np.geomspace(10, fc, int(round(200 * math.log10(fc / 10))) + 1)


def chain_ripple(prototype, errors=None, **imperfections):
    """Ripple over 10 Hz to fc, one per value of the imperfection arrays, at the scale that puts -3 dB on f_3dB.

    The scale is bisected on the gain at f_3dB itself, not on a swept cutoff as ladder.tune does.
    """
    values = {name: np.asarray(value, float) for name, value in imperfections.items()}
    shape = np.broadcast_shapes(*(value.shape for value in values.values()))
    low, high = np.full(shape, 0.5), np.full(shape, 2.0)
    for _ in range(60):
        middle = np.sqrt(low * high)
        above = np.abs(chain_gain(prototype, prototype.f3db, middle, errors=errors, **values)) > 10 ** (-DB_3 / 20)
        low, high = np.where(above, low, middle), np.where(above, middle, high)
    columns = {name: value[..., None] for name, value in values.items()}
    gains = 20 * np.log10(np.abs(chain_gain(prototype, band(prototype.fc), np.sqrt(low * high)[..., None],
                                            errors=errors, **columns)))
    return gains.max(axis=-1) - gains.min(axis=-1)


@functools.cache
def threshold(name, budget_db, low, high, points):
    """Brute-force log scan: the grid values either side of where the ripple rise enters the budget."""
    grid = np.geomspace(low, high, points)
    values = {"dc_gain": grid, "pole_hz": grid * max(FIFTH.unity_frequencies), "lead_s": grid}[name]
    within = chain_ripple(FIFTH, **{name: values}) - chain_ripple(FIFTH) <= budget_db
    # more gain or a farther pole helps, more lead hurts
    if name == "lead_s":
        within = within[::-1]
        grid = grid[::-1]
    first = int(np.argmax(within))
    assert 0 < first and within[first:].all() and not within[:first].any(), f"{name} rise is not monotone"
    return tuple(sorted((grid[first - 1], grid[first])))


def test_chain_model_of_the_nominal_ladder_ripples_0p1_db():
    assert chain_ripple(FIFTH) == pytest.approx(0.1, abs=1e-4)


@pytest.mark.parametrize("values, index", [([0.1, -0.3], 1), ([-0.3, 0.1], 0), ([0.2, 0.05, -0.01], 0),
                                           ([-0.01, 0.05, 0.2], 2)])
def test_worst_picks_the_largest_magnitude_in_either_order(values, index):
    assert worst(values) == (index, values[index])


def test_worst_takes_the_first_of_a_tie():
    assert worst([0.2, -0.2]) == (0, 0.2)


@pytest.mark.parametrize("values, message", [([], "no values to pick a worst case from"),
                                             ([0.1, math.nan], "a value to pick a worst case from is not finite"),
                                             ([math.inf], "a value to pick a worst case from is not finite")])
def test_worst_of_nothing_or_not_finite_fails(values, message):
    with pytest.raises(DesignError, match=f"^{message}$"):
        worst(values)


def chain_spread(prototype, spread=0.02):
    """Worst untuned deviation over every +-spread combination, by the chain model; the first of a tie wins."""
    frequencies = band(prototype.fc)
    nominal = 20 * np.log10(np.abs(chain_gain(prototype, frequencies)))
    deviations = []
    for signs in itertools.product((1, -1), repeat=prototype.order):
        errors = tuple(1 / (1 + sign * spread) - 1 for sign in signs)
        change = 20 * np.log10(np.abs(chain_gain(prototype, frequencies, errors=errors))) - nominal
        deviations.append(change[np.argmax(np.abs(change))])
    return deviations[int(np.argmax(np.abs(deviations)))], len(deviations)


def test_spread_covers_all_32_combinations_and_exceeds_the_paper():
    worst_db, cases = paper_spread(FIFTH)
    # -0.1844 dB by the chain model
    expected_db, expected_cases = chain_spread(FIFTH)
    assert cases == expected_cases == 32
    assert worst_db == pytest.approx(expected_db, abs=1e-6)
    assert abs(worst_db) > sensitivity.PAPER_SPREAD_DB


def test_mismatch_is_repeatable_with_its_seed_and_moves_with_another():
    first = mismatch_spread(FIFTH, samples=40, seed=3)
    assert mismatch_spread(FIFTH, samples=40, seed=3) == first
    assert mismatch_spread(FIFTH, samples=40, seed=4) != first
    maximum, p99, median = first
    assert maximum >= p99 >= median > 0


def test_mismatch_spread_equals_the_chain_model_on_the_same_draws():
    generator = np.random.default_rng(5)
    frequencies = band(FIFTH.fc)
    nominal = 20 * np.log10(np.abs(chain_gain(FIFTH, frequencies)))
    deviations = []
    for _ in range(12):
        errors = tuple(1 / (1 + generator.normal(0, sensitivity.PAPER_SIGMA, 5)) - 1)
        change = 20 * np.log10(np.abs(chain_gain(FIFTH, frequencies, errors=errors))) - nominal
        deviations.append(np.max(np.abs(change)))
    expected = (np.max(deviations), np.percentile(deviations, 99), np.median(deviations))
    assert mismatch_spread(FIFTH, samples=12, seed=5) == pytest.approx(expected, rel=1e-9)


def test_required_dc_gain_for_the_budget():
    gain = required(FIFTH, 0.06, lambda value: {"dc_gain": value}, 100, 1e5)
    # a 0.1 % log scan of the chain model, 474 by the closing notes
    below, above = threshold("dc_gain", 0.06, 200, 2000, 2304)
    assert below * (1 - 1e-6) < gain <= above * (1 + 1e-6)


def test_budget_out_of_reach_fails():
    with pytest.raises(DesignError, match="exceeds"):
        required(FIFTH, 0.001, lambda value: {"dc_gain": value}, 100, 200)


def test_lag_of_a_tenth_of_a_degree_is_near_the_paper_figure():
    ratio = 1 / math.tan(math.radians(0.1))
    nominal = sensitivity.tuned_ripple(FIFTH)
    rise = sensitivity.tuned_ripple(FIFTH, **sensitivity.second_pole(FIFTH, ratio)) - nominal
    assert 0.07 < rise < 0.11


def test_study_prints_the_figures_of_the_chain_model(root):
    # about 35 s: the study tunes some 140 ladders
    lines = report.study_lines(FIFTH, samples=40, seed=1)

    figures = [line for line in lines if not line.startswith("# ")]
    assert all(re.fullmatch(r"\w+ = -?[0-9]+(\.[0-9]+)?", line) for line in figures), figures
    printed = dict(line.split(" = ") for line in figures)
    assert len(printed) == len(figures)
    value = {name: float(text) for name, text in printed.items()}
    assert value["systematic_budget_db"] == 0.06
    assert value["mismatch_samples"] == 40 and value["mismatch_seed"] == 1
    assert value["spread_cases"] == 32

    # the reference's +-2 % spread and its 0.79 % matching sigma, sqrt(0.75^2 + 0.24^2)
    assert value["spread_pct"] == 2
    assert value["mismatch_sigma_pct"] == pytest.approx(math.hypot(0.75, 0.24), abs=0.005)

    # the paper's own figures, as its text gives them
    text = (root / "tests/fixtures/tan_gray_sensitivity.txt").read_text()
    assert re.search(r"\+\}\{2\}\$ % variations", text) and re.search(r"maximum deviation is less than 0\.1 dB", text)
    assert value["paper_spread_worst_db"] == 0.1
    assert re.search(r"a DC gain of about 1000 is sufficient", text)
    assert value["paper_dc_gain"] == 1000
    assert re.search(r"0\.79\$ %\. This will introduce a worst case deviation of less than 0\.05 dB", text)
    assert value["paper_mismatch_worst_db"] == 0.05

    # thresholds: inside the scan's bracket, widened by the printed rounding
    for name, kind, budget, low, high, points, factor, half_unit in [
            ("dc_gain_for_budget", "dc_gain", 0.06, 200, 2000, 2304, 1, 0.5),
            ("dc_gain_for_half_budget", "dc_gain", 0.03, 200, 2000, 2304, 1, 0.5),
            ("pole_ratio_for_budget", "pole_hz", 0.06, 300, 3000, 2304, 1, 0.5),
            ("pole_ratio_for_half_budget", "pole_hz", 0.03, 300, 3000, 2304, 1, 0.5),
            ("lead_ns_for_budget", "lead_s", 0.06, 5e-9, 1e-7, 2996, 1e9, 0.005)]:
        below, above = threshold(kind, budget, low, high, points)
        assert factor * below - half_unit <= value[name] <= factor * above + half_unit, name

    # single points: the chain model's tuned ripple, to the printed four decimals
    fastest = max(FIFTH.unity_frequencies)
    nominal = chain_ripple(FIFTH)
    rises = {
        "ripple_rise_paper_dc_gain_db": chain_ripple(FIFTH, dc_gain=1000),
        "ripple_rise_dc_gain_2000_db": chain_ripple(FIFTH, dc_gain=2000),
        "ripple_rise_paper_pole_ratio_db": chain_ripple(FIFTH, pole_hz=50 * fastest),
        "ripple_rise_lag_0p1deg_db": chain_ripple(FIFTH, pole_hz=fastest / math.tan(math.radians(0.1))),
        "ripple_rise_half_budget_pair_db": chain_ripple(FIFTH, dc_gain=value["dc_gain_for_half_budget"],
                                                        pole_hz=value["pole_ratio_for_half_budget"] * fastest),
    }
    for index in range(5):
        for sign, step in (("plus", 0.01), ("minus", -0.01)):
            errors = [0.0] * 5
            errors[index] = 1 / (1 + step) - 1
            rises[f"ripple_rise_i{index + 1}_{sign}1pct_db"] = chain_ripple(FIFTH, errors=tuple(errors))
    for name, ripple in rises.items():
        assert value[name] == pytest.approx(float(ripple) - nominal, abs=1e-4), name
    assert value["ripple_nominal_db"] == pytest.approx(nominal, abs=1e-4)
    assert value["spread_worst_db"] == pytest.approx(chain_spread(FIFTH)[0], abs=1e-4)
