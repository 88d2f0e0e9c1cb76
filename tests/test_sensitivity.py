import math

import pytest

from docladder import sensitivity
from docladder.errors import DesignError
from docladder.proto import synthesise
from docladder.sensitivity import mismatch_spread, paper_spread, required, worst

FIFTH = synthesise("cheby", 5, 0.1, 8000.0)


@pytest.mark.parametrize("values, index", [([0.1, -0.3], 1), ([-0.3, 0.1], 0), ([0.2, 0.05, -0.01], 0),
                                           ([-0.01, 0.05, 0.2], 2)])
def test_worst_picks_the_largest_magnitude_in_either_order(values, index):
    assert worst(values) == (index, values[index])


def test_worst_takes_the_first_of_a_tie():
    assert worst([0.2, -0.2]) == (0, 0.2)


@pytest.mark.parametrize("values", [[], [0.1, math.nan], [math.inf]])
def test_worst_of_nothing_or_not_finite_fails(values):
    with pytest.raises(DesignError):
        worst(values)


def test_spread_covers_all_32_combinations_and_exceeds_the_paper():
    worst_db, cases = paper_spread(FIFTH)
    assert cases == 32
    assert 0.15 < abs(worst_db) < 0.22


def test_mismatch_is_repeatable_with_its_seed_and_moves_with_another():
    first = mismatch_spread(FIFTH, samples=40, seed=3)
    assert mismatch_spread(FIFTH, samples=40, seed=3) == first
    assert mismatch_spread(FIFTH, samples=40, seed=4) != first
    maximum, p99, median = first
    assert maximum >= p99 >= median > 0


def test_required_dc_gain_for_the_budget():
    gain = required(FIFTH, 0.06, lambda value: {"dc_gain": value}, 100, 1e5)
    assert 440 < gain < 510


def test_budget_out_of_reach_fails():
    with pytest.raises(DesignError, match="exceeds"):
        required(FIFTH, 0.001, lambda value: {"dc_gain": value}, 100, 200)


def test_lag_of_a_tenth_of_a_degree_is_near_the_paper_figure():
    ratio = 1 / math.tan(math.radians(0.1))
    nominal = sensitivity.tuned_ripple(FIFTH)
    rise = sensitivity.tuned_ripple(FIFTH, **sensitivity.second_pole(FIFTH, ratio)) - nominal
    assert 0.07 < rise < 0.11
