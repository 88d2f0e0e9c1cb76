import itertools
import math
from dataclasses import dataclass

import numpy as np

from docladder.errors import DesignError
from docladder.ladder import Ladder, gain_db, passband, ripple_db, tune

SYSTEMATIC_BUDGET_DB = 0.06
PAPER_DC_GAIN = 1000
REVIEW_DC_GAIN = 2000
PAPER_POLE_RATIO = 50
PAPER_SPREAD = 0.02
PAPER_SPREAD_DB = 0.1
PAPER_SIGMA = 0.0079
PAPER_SIGMA_DB = 0.05


def worst(values):
    """Index and value of the entry with the largest magnitude; the first one wins a tie."""
    values = list(values)
    if not values:
        raise DesignError("no values to pick a worst case from")
    if any(not math.isfinite(value) for value in values):
        raise DesignError("a value to pick a worst case from is not finite")
    index = max(range(len(values)), key=lambda position: (abs(values[position]), -position))
    return index, values[index]


def tuned_ripple(prototype, **imperfections):
    ladder, tuned = tune(Ladder(prototype, **imperfections), tolerance_hz=0.01)
    if not tuned:
        raise DesignError(f"the ladder with {imperfections} could not be tuned to {prototype.fc:g} Hz")
    return ripple_db(ladder)


def integrator_study(prototype, step=0.01):
    """Ripple change after tuning for a gain error of +-step on each integrator alone."""
    nominal = tuned_ripple(prototype)
    rows = []
    for node in range(prototype.order):
        changes = []
        for sign in (1, -1):
            errors = [0.0] * prototype.order
            errors[node] = 1 / (1 + sign * step) - 1
            changes.append(tuned_ripple(prototype, integrator_errors=tuple(errors)) - nominal)
        rows.append(tuple(changes))
    return nominal, rows


def required(prototype, budget_db, make, low, high, steps=24):
    """The least value of a monotone imperfection parameter (in log) whose ripple rise stays in budget."""
    nominal = tuned_ripple(prototype)

    def rise(value):
        try:
            return tuned_ripple(prototype, **make(value)) - nominal
        except DesignError:
            return math.inf

    if rise(high) > budget_db:
        raise DesignError(f"even {high:g} exceeds the {budget_db} dB budget")
    if rise(low) <= budget_db:
        return low
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if rise(middle) > budget_db:
            low = middle
        else:
            high = middle
    return high


def fastest_integrator(prototype):
    return max(prototype.unity_frequencies)


def second_pole(prototype, ratio):
    return {"second_pole_hz": ratio * fastest_integrator(prototype)}


def paper_spread(prototype, spread=PAPER_SPREAD):
    """Worst passband deviation from nominal over all +-spread combinations of integrator gains, untuned."""
    band = passband(prototype.fc)
    nominal = gain_db(Ladder(prototype), band)
    deviations = []
    for signs in itertools.product((1, -1), repeat=prototype.order):
        errors = tuple(1 / (1 + sign * spread) - 1 for sign in signs)
        change = gain_db(Ladder(prototype, integrator_errors=errors), band) - nominal
        deviations.append(change[worst(change)[0]])
    return worst(deviations)[1], len(deviations)


def mismatch_spread(prototype, samples, seed, sigma=PAPER_SIGMA):
    """Passband deviations from nominal for random integrator gains of the given sigma, untuned."""
    band = passband(prototype.fc)
    nominal = gain_db(Ladder(prototype), band)
    generator = np.random.default_rng(seed)
    deviations = []
    for _ in range(samples):
        errors = tuple(1 / (1 + generator.normal(0, sigma, prototype.order)) - 1)
        change = gain_db(Ladder(prototype, integrator_errors=errors), band) - nominal
        deviations.append(abs(change[worst(change)[0]]))
    deviations = np.array(deviations)
    return float(deviations.max()), float(np.percentile(deviations, 99)), float(np.median(deviations))


@dataclass
class Study:
    nominal_ripple: float
    integrators: list
    dc_gain_alone: float
    dc_gain_half: float
    pole_ratio_alone: float
    pole_ratio_half: float
    combined_rise: float
    lead_alone_ns: float
    ripple_rise_01deg: float
    ripple_rise_paper_gain: float
    ripple_rise_review_gain: float
    ripple_rise_paper_ratio: float
    spread_worst_db: float
    spread_cases: int
    mismatch_max_db: float
    mismatch_p99_db: float
    mismatch_median_db: float


def study(prototype, samples, seed, budget_db=SYSTEMATIC_BUDGET_DB):
    nominal, integrators = integrator_study(prototype)
    half = budget_db / 2
    gain = lambda value: {"dc_gain": value}
    ratio = lambda value: second_pole(prototype, value)
    lead = lambda value: {"lead_s": 1 / value}
    dc_gain_alone = required(prototype, budget_db, gain, 10, 1e6)
    dc_gain_half = required(prototype, half, gain, 10, 1e6)
    pole_ratio_alone = required(prototype, budget_db, ratio, 10, 1e6)
    pole_ratio_half = required(prototype, half, ratio, 10, 1e6)
    lead_rate = required(prototype, budget_db, lead, 1e4, 1e12)
    combined = tuned_ripple(prototype, dc_gain=dc_gain_half, **second_pole(prototype, pole_ratio_half)) - nominal

    # a 0.1 degree lag at the fastest integrator's unity frequency
    ratio_01deg = 1 / math.tan(math.radians(0.1))
    rise_01deg = tuned_ripple(prototype, **second_pole(prototype, ratio_01deg)) - nominal
    rise_paper_gain = tuned_ripple(prototype, dc_gain=PAPER_DC_GAIN) - nominal
    rise_review_gain = tuned_ripple(prototype, dc_gain=REVIEW_DC_GAIN) - nominal
    rise_paper_ratio = tuned_ripple(prototype, **second_pole(prototype, PAPER_POLE_RATIO)) - nominal

    spread_worst, cases = paper_spread(prototype)
    mismatch_max, mismatch_p99, mismatch_median = mismatch_spread(prototype, samples=samples, seed=seed)
    return Study(nominal, integrators, dc_gain_alone, dc_gain_half, pole_ratio_alone, pole_ratio_half, combined,
                 1e9 / lead_rate, rise_01deg, rise_paper_gain, rise_review_gain, rise_paper_ratio, spread_worst, cases,
                 mismatch_max, mismatch_p99, mismatch_median)
