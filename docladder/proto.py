import math
import re
from dataclasses import dataclass

from docladder.errors import DesignError, choice

FAMILIES = ("cheby", "butter")
ORDERS = range(2, 10)
SUFFIX = {"": 1.0, "k": 1e3, "meg": 1e6}
FC_RANGE = (10.0, 100e6)


def parse_frequency(text):
    """A frequency in Hz from 8k, 8000 or 8e3."""
    match = re.fullmatch(r"\s*(-?[0-9]*\.?[0-9]+(?:[eE][+-]?[0-9]+)?)\s*(k|K|meg|Meg|MEG)?\s*(?:Hz)?\s*", str(text))
    if not match:
        raise DesignError(f"fc {text!r} is not a frequency (examples: 8k, 8000, 8e3)")
    value = float(match[1]) * SUFFIX[(match[2] or "").lower()]
    if not math.isfinite(value):
        raise DesignError(f"fc {text!r} is not a finite frequency")
    if not value > 0:
        raise DesignError(f"fc {text!r} must be above 0 Hz")
    if not FC_RANGE[0] <= value <= FC_RANGE[1]:
        raise DesignError(f"fc {text!r} lies outside {FC_RANGE[0]:g} Hz to {FC_RANGE[1]:g} Hz")
    return value


def parse_order(text):
    if not re.fullmatch(r"\s*[+-]?[0-9]+\s*", str(text)):
        raise DesignError(f"order {text!r} is not a whole number")
    order = int(text)
    if order not in ORDERS:
        raise DesignError(f"order {order} is outside 2 to 9")
    return order


def parse_ripple(text, family="cheby"):
    """The passband ripple in dB; a Butterworth filter has none, so it takes only 0 or nothing."""
    if family == "butter" and text is None:
        return 0.0
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DesignError(f"ripple {text!r} is not a number of dB") from None
    if family == "butter":
        if value != 0:
            raise DesignError(f"ripple {text} dB: a Butterworth filter has no passband ripple; give 0 or leave it out")
        return 0.0
    if not 0 < value < 3:
        raise DesignError(f"ripple {text} dB must lie between 0 and 3 dB")
    return value


@dataclass(frozen=True)
class Prototype:
    family: str
    order: int
    ripple_db: float
    fc: float
    g: tuple
    load: float

    @property
    def unity_frequencies(self):
        return tuple(self.fc / value for value in self.g)

    @property
    def f3db_ratio(self):
        if self.family == "butter":
            return 1.0
        return math.cosh(math.acosh(1 / epsilon(self.ripple_db)) / self.order)

    @property
    def f3db(self):
        return self.f3db_ratio * self.fc

    @property
    def termination(self):
        """Gain of the last node's termination cell relative to a unit cell."""
        return 1 / self.load

    @property
    def output_scale(self):
        """Output over the last node's voltage, normalised to a passband maximum of 1.

        Where the last element is a series inductor the output is the load's voltage, 1/load
        times the node's, and the maximum power transfer into an unequal load is sqrt(load) short of 1.
        """
        return 1 / math.sqrt(self.load) if self.order % 2 == 0 else 1.0


def epsilon(ripple_db):
    return math.sqrt(10 ** (ripple_db / 10) - 1)


def synthesise(family, order, ripple_db, fc):
    """Element values of the doubly terminated lowpass prototype, source 1 ohm, first element a shunt capacitor."""
    choice(family, FAMILIES, "family")
    if not isinstance(order, int) or order not in ORDERS:
        raise DesignError(f"order {order} is outside 2 to 9")
    if family == "cheby" and not (isinstance(ripple_db, (int, float)) and 0 < ripple_db < 3):
        raise DesignError(f"ripple {ripple_db} dB must lie between 0 and 3 dB")
    if not fc > 0:
        raise DesignError(f"fc {fc} must be above 0 Hz")

    angles = [math.sin((2 * k - 1) * math.pi / (2 * order)) for k in range(1, order + 1)]
    if family == "butter":
        return Prototype(family, order, 3.0103, fc, tuple(2 * a for a in angles), 1.0)

    beta = 2 * math.asinh(1 / epsilon(ripple_db))
    g, load = chebyshev_values(order, beta)
    return Prototype(family, order, ripple_db, fc, g, load)


def chebyshev_values(order, beta):
    """Element values and load from beta = ln coth(Ap / (40 / ln 10)), which equals 2 asinh(1 / epsilon)."""
    angles = [math.sin((2 * k - 1) * math.pi / (2 * order)) for k in range(1, order + 1)]
    gamma = math.sinh(beta / (2 * order))
    g = [2 * angles[0] / gamma]
    for k in range(2, order + 1):
        b_previous = gamma**2 + math.sin((k - 1) * math.pi / order) ** 2
        g.append(4 * angles[k - 2] * angles[k - 1] / (b_previous * g[-1]))
    load = 1.0 if order % 2 else 1 / math.tanh(beta / 4) ** 2
    return tuple(g), load
