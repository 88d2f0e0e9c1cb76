import math
import os
import sys
from pathlib import Path

import numpy as np

from docladder.errors import DesignError, read_text

# each tone's differential output swing (Vpp), the file that the bench writes for it, and its THD figure
TONES = ((0.3, "tones_030.txt", "thd_03_pct"), (1.0, "tones_100.txt", "thd_10_pct"), (1.5, "tones_150.txt", "thd_15_pct"))
RIPPLE_VPP = 1.0
TONE_HZ = 1e3
STOP_S = 6e-3

# the first settled and the last millisecond, the four whole periods of the offset and THD, and the
# start of the excursion
FIRST_S = (2e-3, 3e-3)
LAST_S = (5e-3, 6e-3)
PERIODS_S = (2e-3, 6e-3)
EXCURSION_FROM_S = 1e-3
OFFSET_LIMIT_MV = 2.0
HARMONICS = range(2, 10)
# uniform resampling of the last four periods, points per period
RESAMPLE = 1000
WINDOW_ROWS = 50
# the growth is given to two decimals: halving the tones' 1 us step moved it by up to 0.0017, so a
# steady ripple reads 1.00 and not a step's noise either side of it
GROWTH_DECIMALS = 2
# the line that the bench prints, in its run.log, when the tones did not run for want of a working point
NO_WORKING_POINT = "no working point:"
FIGURES = ("cm_offset_mv", *[figure for _, _, figure in TONES], "cm_excursion_mv", "cm_ripple_mv", "cm_growth")


def read_tone(path):
    """Time and named columns of one tone, as wrdata writes them with wr_singlescale and wr_vecnames."""
    lines = [line for line in read_text(path, "tone waveform").splitlines() if line.strip()]
    if not lines:
        raise DesignError(f"{path}: empty")
    names = lines[0].split()
    nodes = len(names) - 3
    if nodes < 1 or names != ["time", "diff", *[f"cm{k}" for k in range(1, nodes + 1)], "lowest"]:
        raise DesignError(f"{path}: header {' '.join(names)!r} is not time, diff, cm1 to cmN and lowest")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise DesignError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
        if len(values) != len(names) or not all(math.isfinite(value) for value in values):
            raise DesignError(f"{path}:{number}: needs {len(names)} finite numbers")
        rows.append(values)
    if not rows:
        raise DesignError(f"{path}: no rows")
    table = np.array(rows)
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise DesignError(f"{path}: time does not rise row by row")
    if time[-1] < STOP_S * (1 - 1e-6):
        raise DesignError(f"{path}: the run stops at {1e3 * time[-1]:.4g} ms, before {1e3 * STOP_S:g} ms")
    for start, stop in (FIRST_S, LAST_S):
        held = np.count_nonzero((time >= start) & (time <= stop))
        if held < WINDOW_ROWS:
            raise DesignError(f"{path}: {held} rows from {1e3 * start:g} to {1e3 * stop:g} ms, fewer than {WINDOW_ROWS}")
    return time, table[:, 1], table[:, 2:2 + nodes].T, table[:, -1]


def window(time, values, span):
    inside = (time >= span[0]) & (time <= span[1])
    return values[..., inside]


def resampled(time, values):
    """Values on a uniform grid over the whole periods of PERIODS_S, the last point left out."""
    periods = round((PERIODS_S[1] - PERIODS_S[0]) * TONE_HZ)
    grid = PERIODS_S[0] + np.arange(periods * RESAMPLE) / (RESAMPLE * TONE_HZ)
    return np.array([np.interp(grid, time, row) for row in np.atleast_2d(values)])


def thd_pct(time, diff):
    """THD of harmonics 2 to 9 by a DFT of the uniform resampling; with whole periods the tone's
    harmonic h falls exactly in bin h times the number of periods."""
    periods = round((PERIODS_S[1] - PERIODS_S[0]) * TONE_HZ)
    spectrum = np.abs(np.fft.rfft(resampled(time, diff)[0]))
    fundamental = spectrum[periods]
    if not fundamental > 0:
        raise DesignError("the output holds no 1 kHz tone")
    return 100 * math.sqrt(sum(spectrum[h * periods] ** 2 for h in HARMONICS)) / fundamental


def tone_figures(time, diff, common):
    """Per node: peak to peak of the first settled and the last millisecond (mV), mean over the
    whole periods (mV), largest distance from VCM after EXCURSION_FROM_S (mV); and the tone's THD."""
    first = np.ptp(window(time, common, FIRST_S), axis=1) * 1e3
    last = np.ptp(window(time, common, LAST_S), axis=1) * 1e3
    offset = np.abs(resampled(time, common).mean(axis=1)) * 1e3
    excursion = np.max(np.abs(window(time, common, (EXCURSION_FROM_S, math.inf))), axis=1) * 1e3
    return dict(first=first, last=last, offset=offset, excursion=excursion, thd=thd_pct(time, diff))


def declined(folder):
    """The bench's own line saying that the tones did not run, or None; a run.log that is missing
    fails, because then nothing tells a run that declined from one that lost its files."""
    for line in read_text(Path(folder) / "run.log", "the bench's log").splitlines():
        if line.startswith(NO_WORKING_POINT):
            return line.strip()
    return None


def report(folder):
    """Figures to print, and the reason for any that are withheld."""
    folder = Path(folder)
    reason = declined(folder)
    if reason:
        return {}, f"every tone figure withheld: {reason}"
    tones = {}
    for vpp, name, _ in TONES:
        time, diff, common, _ = read_tone(folder / name)
        tones[vpp] = tone_figures(time, diff, common)
    counts = {len(tone["offset"]) for tone in tones.values()}
    if len(counts) != 1:
        raise DesignError(f"{folder}: the tone files hold different numbers of nodes")

    figures = {}
    worst = max(((tone["offset"][k], vpp, k + 1) for vpp, tone in tones.items() for k in range(len(tone["offset"]))))
    figures["cm_offset_mv"] = worst[0]
    for vpp, _, figure in TONES:
        figures[figure] = tones[vpp]["thd"]
    figures["cm_excursion_mv"] = max(float(np.max(tone["excursion"])) for tone in tones.values())
    if worst[0] > OFFSET_LIMIT_MV:
        return figures, (f"cm_ripple_mv and cm_growth withheld: node {worst[2]} averages {worst[0]:.4g} mV from VCM "
                         f"at {worst[1]:g} Vpp, more than {OFFSET_LIMIT_MV:g} mV")

    figures["cm_ripple_mv"] = float(np.max(tones[RIPPLE_VPP]["last"]))
    growth = []
    for vpp, tone in tones.items():
        for k, (first, last) in enumerate(zip(tone["first"], tone["last"]), start=1):
            if not first > 0:
                raise DesignError(f"node {k} at {vpp:g} Vpp has no common-mode ripple from "
                                  f"{1e3 * FIRST_S[0]:g} to {1e3 * FIRST_S[1]:g} ms, so its growth is undecided")
            growth.append(last / first)
    figures["cm_growth"] = round(max(growth), GROWTH_DECIMALS)
    return figures, None


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise DesignError("SIGNOFF_DIR is not set; this runs after the tones bench under signoff")
        figures, withheld = report(folder)
    except DesignError as error:
        print(f"docladder: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if withheld:
        print(withheld)
    return 0


if __name__ == "__main__":
    sys.exit(main())
