import math
from dataclasses import dataclass, field

import numpy as np

from docladder.errors import DesignError

DB_3 = 10 * math.log10(2)


@dataclass(frozen=True)
class Cell:
    """One transconductor: source node (0 is the input), driven node, sign and its own imperfections."""
    source: int
    node: int
    sign: int
    role: str
    gain_error: float = 0.0


@dataclass
class Ladder:
    """The gm-C leapfrog ladder of a prototype with equal cells of transconductance gm.

    Node k (1 to n) carries C_k = g_k gm / (2 pi fc) times (1 + integrator error).
    Every cell has the same finite DC gain (its output conductance is gm / dc_gain),
    a second pole at f1 or a lead zero of time constant lead_s.
    """
    prototype: object
    gm: float = 1e-6
    dc_gain: float = math.inf
    second_pole_hz: float = math.inf
    lead_s: float = 0.0
    integrator_errors: tuple = ()
    scale: float = 1.0
    cells: list = field(default_factory=list)

    def __post_init__(self):
        order = self.prototype.order
        if not self.integrator_errors:
            self.integrator_errors = (0.0,) * order
        if len(self.integrator_errors) != order:
            raise DesignError(f"{len(self.integrator_errors)} integrator errors for order {order}")
        if not self.dc_gain > 0 or not self.second_pole_hz > 0:
            raise DesignError("dc gain and second pole must be positive")
        if not self.cells:
            self.cells = cell_list(order)
        omega = 2 * math.pi * self.prototype.fc
        self.capacitance = np.array([g * self.gm / omega * (1 + error)
                                     for g, error in zip(self.prototype.g, self.integrator_errors)])

    def cell_gain(self, s):
        """Transconductance of a unit cell at complex frequency s."""
        return self.scale * self.gm * (1 + s * self.lead_s) / (1 + s / (2 * math.pi * self.second_pole_hz))

    def gm_of(self, cell):
        if cell.role == "termination" and cell.node == self.prototype.order:
            return self.prototype.termination * (1 + cell.gain_error)
        return 1 + cell.gain_error

    def admittance(self, frequencies):
        """Node admittance matrices and input vectors, one per frequency."""
        order = self.prototype.order
        s = 2j * math.pi * np.atleast_1d(np.asarray(frequencies, float))
        unit = self.cell_gain(s)
        matrices = np.zeros((len(s), order, order), complex)
        sources = np.zeros((len(s), order), complex)
        matrices[:, range(order), range(order)] = s[:, None] * self.capacitance
        output_conductance = self.scale * self.gm / self.dc_gain
        for cell in self.cells:
            row = cell.node - 1
            matrices[:, row, row] += output_conductance
            gain = cell.sign * unit * self.gm_of(cell)
            if cell.source == 0:
                sources[:, row] += gain
            else:
                matrices[:, row, cell.source - 1] -= gain
        return matrices, sources

    def response(self, frequencies):
        """Complex gain from the differential input to the differential output."""
        matrices, sources = self.admittance(frequencies)
        return np.linalg.solve(matrices, sources[..., None])[:, -1, 0] * self.prototype.output_scale

    def noise_gains(self, frequencies):
        """Gain from each cell's input-referred noise voltage to the output, one row per cell."""
        frequencies = np.atleast_1d(np.asarray(frequencies, float))
        matrices, _ = self.admittance(frequencies)
        selector = np.zeros((len(frequencies), self.prototype.order, 1), complex)
        selector[:, -1, 0] = 1
        transfer = np.linalg.solve(np.swapaxes(matrices, 1, 2), selector)[:, :, 0]
        unit = self.cell_gain(2j * math.pi * frequencies)
        rows = [unit * self.gm_of(cell) * transfer[:, cell.node - 1] for cell in self.cells]
        return np.array(rows) * self.prototype.output_scale

    def poles(self):
        """Natural frequencies in rad/s of the ideal ladder (no cell imperfections used)."""
        order = self.prototype.order
        coupling = np.zeros((order, order))
        for cell in self.cells:
            if cell.source:
                coupling[cell.node - 1, cell.source - 1] += cell.sign * self.gm * self.gm_of(cell) * self.scale
        return np.linalg.eigvals(coupling / self.capacitance[:, None])


def cell_list(order):
    """Two input cells, a termination at each end and two couplings for each inner pair of nodes."""
    cells = [Cell(0, 1, 1, "input"), Cell(0, 1, 1, "input"), Cell(1, 1, -1, "termination")]
    for node in range(1, order + 1):
        if node < order:
            cells.append(Cell(node + 1, node, -1, "coupling"))
        if node > 1:
            cells.append(Cell(node - 1, node, 1, "coupling"))
    cells.append(Cell(order, order, -1, "termination"))
    return cells


def names(order):
    """Instance name of each cell of cell_list: in1, in2, term1, then back k and fwd k, and term n."""
    counted = {"input": 0}
    result = []
    for cell in cell_list(order):
        if cell.role == "input":
            counted["input"] += 1
            result.append(f"in{counted['input']}")
        elif cell.role == "termination":
            result.append(f"term{cell.node}")
        else:
            result.append(f"back{cell.node}" if cell.source > cell.node else f"fwd{cell.node}")
    return result


def wiring(order, node, inputs):
    """Inputs and outputs of every cell as the ladder connects them: node(k) gives the pair of nets of
    node k, inputs those of the filter input, and a negative cell takes its outputs crossed."""
    rows = []
    for name, cell in zip(names(order), cell_list(order)):
        source = inputs if cell.source == 0 else node(cell.source)
        plus, minus = node(cell.node)
        rows.append((name, tuple(source), (plus, minus) if cell.sign > 0 else (minus, plus)))
    return rows


def gain_db(ladder, frequencies):
    return 20 * np.log10(np.abs(ladder.response(frequencies)))


def f3db(ladder, low=None, high=None, points=20):
    """The -3 dB frequency: a sweep brackets the unique crossing and bisection refines it."""
    nominal = ladder.prototype.f3db * ladder.scale
    low = low or nominal / 3
    high = high or nominal * 3
    grid = np.geomspace(low, high, points)
    level = gain_db(ladder, grid) + DB_3
    above = np.nonzero(level > 0)[0]
    if len(above) == 0 or above[-1] == len(grid) - 1:
        raise DesignError(f"no -3 dB crossing between {low:.4g} and {high:.4g} Hz")
    left, right = grid[above[-1]], grid[above[-1] + 1]
    for _ in range(60):
        middle = math.sqrt(left * right)
        if gain_db(ladder, [middle])[0] + DB_3 > 0:
            left = middle
        else:
            right = middle
    return math.sqrt(left * right)


def cutoff(ladder):
    """Ripple bandwidth from the -3 dB frequency, as the filter benches define it."""
    return f3db(ladder) / ladder.prototype.f3db_ratio


def tune(ladder, target=None, tolerance_hz=4.0, steps=24, low=0.5, high=2.0):
    """Bisect log(scale) on every gm until the cutoff is within tolerance; returns (ladder, tuned)."""
    target = target or ladder.prototype.fc
    for _ in range(steps):
        ladder.scale = math.sqrt(low * high)
        reached = cutoff(ladder)
        if abs(reached - target) <= tolerance_hz:
            return ladder, True
        if reached < target:
            low = ladder.scale
        else:
            high = ladder.scale
    return ladder, False


def passband(fc, start=10.0, points_per_decade=200):
    count = int(round(math.log10(fc / start) * points_per_decade)) + 1
    return np.geomspace(start, fc, count)


def ripple_db(ladder, band=None):
    """Max minus min of the gain over 10 Hz to fc."""
    band = passband(ladder.prototype.fc) if band is None else band
    gains = gain_db(ladder, band)
    return float(gains.max() - gains.min())
