import math
from pathlib import Path

import numpy as np

from docladder import ngspice
from docladder.errors import DesignError
from docladder.ladder import DB_3, Ladder, passband
from docladder.render import environment

GM = 1e-6
R0 = 1 / GM
DATA_FILE = "ac.txt"
TIMEOUT_S = 120


def cell_count(node):
    """Cells driving a node of the gm-C ladder, each loading it with gm / dc_gain."""
    return 4 if node == 1 else 2


def network(prototype, element_scales=None, dc_gain=math.inf):
    """Elements, output node and load resistance of the ladder at impedance level R0."""
    order = prototype.order
    scales = tuple(element_scales) if element_scales is not None else (1.0,) * order
    if len(scales) != order or not all(math.isfinite(scale) and scale > 0 for scale in scales):
        raise DesignError(f"element scales {scales} must be {order} positive numbers")
    if not dc_gain > 0:
        raise DesignError(f"dc gain {dc_gain} must be positive")

    omega = 2 * math.pi * prototype.fc
    elements = []
    for node, (g, scale) in enumerate(zip(prototype.g, scales), start=1):
        loss = cell_count(node) / dc_gain
        if node % 2:
            elements.append((f"c{node}", f"n{node}", "0", g * scale / (omega * R0)))
            if loss:
                elements.append((f"rloss{node}", f"n{node}", "0", R0 / loss))
        else:
            inner = f"m{node}" if loss else f"n{node + 1}"
            elements.append((f"l{node}", f"n{node - 1}", inner, g * scale * R0 / omega))
            if loss:
                elements.append((f"rloss{node}", inner, f"n{node + 1}", loss * R0))

    # g(n+1) is a resistance after a shunt capacitor and a conductance after a series inductor
    load = prototype.load * R0 if order % 2 else R0 / prototype.load
    output = f"n{order if order % 2 else order + 1}"
    return elements, output, load


def deck(prototype, frequencies, element_scales=None, dc_gain=math.inf):
    elements, output, load = network(prototype, element_scales, dc_gain)
    template = environment()
    template.trim_blocks = True
    template.lstrip_blocks = True
    return template.get_template("rlc_ladder.sp.j2").render(
        family=prototype.family, order=prototype.order, fc=f"{prototype.fc:.10g}", source=number(R0),
        elements=[(name, first, second, number(value)) for name, first, second, value in elements],
        output=output, load=number(load), frequencies=[number(frequency) for frequency in frequencies],
        data_file=DATA_FILE)


def number(value):
    return f"{value:.15g}"


def frequency_list(frequencies):
    frequencies = np.atleast_1d(np.asarray(frequencies, float))
    if frequencies.ndim != 1 or len(frequencies) == 0:
        raise DesignError("no frequencies to simulate")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise DesignError("every frequency must be a positive number")
    return frequencies


def simulate(prototype, frequencies, folder, element_scales=None, dc_gain=math.inf):
    """Vout/Vs of the passive ladder from ngspice, scaled so the lossless passband maximum is 1."""
    frequencies = frequency_list(frequencies)
    _, _, load = network(prototype, element_scales, dc_gain)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "rlc.sp").write_text(deck(prototype, frequencies, element_scales, dc_gain))
    data = folder / DATA_FILE
    data.unlink(missing_ok=True)
    ngspice.run(folder, "rlc.sp", digits=15, timeout=TIMEOUT_S)

    gains = read_gains(data, frequencies)
    # the peak of |Vout/Vs| is sqrt(RL/RS)/2 at maximum power transfer
    return gains * 2 * math.sqrt(R0 / load)


def read_gains(path, frequencies):
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise DesignError(f"{path}: ngspice wrote no ac data") from None
    try:
        table = np.array(rows, float)
    except ValueError:
        raise DesignError(f"{path}: ac data is not three numbers a line") from None
    if table.shape != (len(frequencies), 3):
        raise DesignError(f"{path}: {len(rows)} ac rows for {len(frequencies)} frequencies")
    if not np.allclose(table[:, 0], frequencies, rtol=1e-12, atol=0):
        raise DesignError(f"{path}: ac frequencies differ from those asked for")
    if not np.all(np.isfinite(table[:, 1:])):
        raise DesignError(f"{path}: ac data is not finite")
    return table[:, 1] + 1j * table[:, 2]


def model(prototype, element_scales=None, dc_gain=math.inf):
    """The gm-C model with the same planted element errors and losses."""
    scales = element_scales if element_scales is not None else (1.0,) * prototype.order
    return Ladder(prototype, gm=GM, dc_gain=dc_gain, integrator_errors=tuple(scale - 1 for scale in scales))


def agreement(prototype, frequencies, folder, element_scales=None, dc_gain=math.inf):
    """Rows of frequency, ngspice gain (dB), model gain (dB), and the differences in dB and degrees."""
    frequencies = frequency_list(frequencies)
    spice = simulate(prototype, frequencies, folder, element_scales, dc_gain)
    gm_c = model(prototype, element_scales, dc_gain).response(frequencies)
    ratio = spice / gm_c
    return [(float(frequency), 20 * math.log10(abs(a)), 20 * math.log10(abs(b)),
             20 * math.log10(abs(r)), math.degrees(np.angle(r)))
            for frequency, a, b, r in zip(frequencies, spice, gm_c, ratio)]


def f3db(prototype, folder, element_scales=None, dc_gain=math.inf, points=41, rounds=4):
    """The -3 dB frequency of the ngspice ladder: a sweep brackets the last crossing and finer sweeps close in."""
    low, high = prototype.f3db / 3, prototype.f3db * 3
    for _ in range(rounds):
        grid = np.geomspace(low, high, points)
        level = 20 * np.log10(np.abs(simulate(prototype, grid, folder, element_scales, dc_gain))) + DB_3
        above = np.nonzero(level > 0)[0]
        if len(above) == 0 or above[-1] == len(grid) - 1:
            raise DesignError(f"no -3 dB crossing between {low:.4g} and {high:.4g} Hz")
        low, high = grid[above[-1]], grid[above[-1] + 1]
    # log-linear interpolation inside the last bracket, a few ppm wide
    left, right = level[above[-1]], level[above[-1] + 1]
    return float(low * (high / low) ** (left / (left - right)))


def tuned_ripple(prototype, folder, element_scales=None, dc_gain=math.inf):
    """Ripple over 10 Hz to fc once every element is scaled in frequency so that f_3dB / ratio lands on fc.

    Scaling every gm scales the ladder in frequency, so the tuned band maps onto the untuned ladder
    divided by the tuning scale.
    """
    untuned = f3db(prototype, folder, element_scales, dc_gain)
    scale = prototype.f3db / untuned
    band = passband(prototype.fc)
    gains = 20 * np.log10(np.abs(simulate(prototype, band / scale, folder, element_scales, dc_gain)))
    return {"f3db_untuned": untuned, "scale": scale, "ripple_db": float(gains.max() - gains.min()),
            "min_db": float(gains.min()), "max_db": float(gains.max())}
