import argparse
import math
import os
import re
import sys
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy import signal

from docladder.cells.lpf5_8k import ORDER
from docladder.cli import Parser
from docladder.errors import DesignError, read_text

# the bench steps its break at this time, and prints the loop's figures in run.log
STEP_AT_S = 20e-6
STEP_FILE = "cm_step.txt"
# the last twentieth of the run must lie this near the step's own size
SETTLED = 0.1
# crossover over zero frequency of the model loop, wide enough for 25 to 89 degrees
RATIOS = np.logspace(-0.35, 1.8, 90)


def pi_step(ratio):
    """Overshoot (fraction) and peak time (times the crossover) of the closed loop
    T = wc (s + wc / ratio) / s^2, an integrating node under a proportional-integral cmfb."""
    loop = signal.lti([1.0, 1.0 / ratio], [1.0, 1.0, 1.0 / ratio])
    time = np.linspace(0.0, 15.0, 3000)
    time, response = signal.step(loop, T=time)
    peak = int(np.argmax(response))
    return float(response[peak] - 1.0), float(time[peak])


@lru_cache(maxsize=1)
def model():
    rows = [pi_step(ratio) for ratio in RATIOS]
    return np.array([row[0] for row in rows]), np.array([row[1] for row in rows])


def read_step(path):
    """Time and response columns as ngspice's wrdata writes them."""
    rows = []
    for number, line in enumerate(read_text(path, "step waveform").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise DesignError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
        if len(values) != 2 or not all(math.isfinite(value) for value in values):
            raise DesignError(f"{path}:{number}: needs a finite time and response")
        rows.append(values)
    if len(rows) < 50:
        raise DesignError(f"{path}: {len(rows)} rows, too few for a step response")
    time, response = np.array(rows).T
    if np.any(np.diff(time) <= 0):
        raise DesignError(f"{path}: time does not rise row by row")
    return time, response


def measure(time, response, step_at=STEP_AT_S):
    """Overshoot over the step and time from the step to the peak. The response is normalised to
    the step, and the loop's DC gain puts its final value at 1; the slow integral tail may
    still be moving at the end of the run, so the peak is taken against 1, not the last value."""
    after = time > step_at
    tail = time >= time[-1] - 0.05 * (time[-1] - step_at)
    if after.sum() < 20 or after.all():
        raise DesignError("the step response holds too few points before or after the step")
    # the transient's own operating point sits a little off the one it settles to, so the
    # response is taken from the last point before the step
    response = response - response[~after][-1]
    final = float(np.mean(response[tail]))
    spread = float(np.ptp(response[tail]))
    if not abs(final - 1.0) <= SETTLED or spread > 0.02:
        raise DesignError(f"the loop does not settle after the step (final {final:.3g}, spread {spread:.3g})")
    peak = int(np.argmax(np.where(after, response, -np.inf)))
    return float(response[peak] - 1.0), float(time[peak] - step_at)


def second_opinion(overshoot, peak_s):
    """Phase margin (degrees) and crossover (kHz) of the model loop with this overshoot and peak time."""
    overshoots, peaks = model()
    if not overshoots[-1] <= overshoot <= overshoots[0]:
        raise DesignError(f"an overshoot of {100 * overshoot:.3g} % lies outside the model's "
                          f"{100 * overshoots[-1]:.3g} to {100 * overshoots[0]:.3g} %")
    ratio = float(np.interp(overshoot, overshoots[::-1], RATIOS[::-1]))
    peak_scaled = float(np.interp(overshoot, overshoots[::-1], peaks[::-1]))
    return math.degrees(math.atan(ratio)), peak_scaled / (2 * math.pi * peak_s) / 1e3


def prefix(node=None):
    return "cm" if node is None else f"cm{node}"


def inputs(node=None):
    """The double-injection figures that the bench prints in run.log."""
    return tuple(f"{prefix(node)}_{name}" for name in ("pm_deg", "fc_khz"))


def outputs(node=None):
    return tuple(f"{prefix(node)}_{name}" for name in ("overshoot_pct", "peak_us", "pm_step_deg", "fc_step_khz",
                                                      "pm_step_error_deg", "fc_step_ratio"))


def read_figures(path, node=None):
    text = read_text(path, "bench log")
    found = {}
    for name in inputs(node):
        values = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(values) != 1:
            raise DesignError(f"{path}: {len(values)} lines of {name}, not one")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise DesignError(f"{path}: {name} = {values[0]!r} is not a number") from None
    return found


def report(folder, node=None):
    folder = Path(folder)
    pm_deg, fc_khz = read_figures(folder / "run.log", node).values()
    overshoot, peak_s = measure(*read_step(folder / STEP_FILE))
    pm_step, fc_step = second_opinion(overshoot, peak_s)
    values = (100 * overshoot, 1e6 * peak_s, pm_step, fc_step, abs(pm_deg - pm_step), fc_khz / fc_step)
    return dict(zip(outputs(node), values))


def node_number(text):
    low, high = 1, ORDER[1]
    if not text.isdigit() or not low <= int(text) <= high:
        raise argparse.ArgumentTypeError(f"{text!r} is not a node number from {low} to {high}")
    return int(text)


def main(argv=None):
    parser = Parser(prog="python3 -m docladder.cm_step")
    parser.add_argument("--node", type=node_number)
    args = parser.parse_args(argv)
    bench = "cmfb" if args.node is None else "lpf5_8k_loops"
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise DesignError(f"SIGNOFF_DIR is not set; this runs after the {bench} bench under signoff")
        figures = report(folder, args.node)
    except DesignError as error:
        print(f"docladder: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
