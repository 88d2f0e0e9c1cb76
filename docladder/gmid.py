import math
import os
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from docladder import ngspice
from docladder.devices import LENGTH, PIECE_L
from docladder.errors import DesignError, choice
from docladder.layout.geometry import diffusion
from docladder.render import environment

DEVICES = {"nfet_g5v0d10v5": "n", "pfet_g5v0d10v5": "p"}
CORNERS = {"tt": ("tt", 27.0), "ss": ("ss", 85.0), "ff": ("ff", -40.0), "sf": ("sf", 27.0), "fs": ("fs", 27.0)}
LENGTHS = (0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0, 10.0, 14.0, 20.0, 28.0, 40.0, 60.0, 100.0)
WIDTHS = (0.42, 1.0, 2.0, 5.0, 10.0)
VGS_STOP = 3.3
VGS_STEP = 0.05
VDS = (0.1, 3.3, 0.2)
VSB = (0.0, 0.2, 0.4, 0.6, 0.8, 1.0)
# the gate then reaches at most VGS_STOP + VSB_MAX = 4.95 V, inside the 5 V device's rating
VSB_MAX = 1.65
VDS_NOISE = (0.4, 0.7, 1.0, 1.3)
FREQUENCIES = (10.0, 100.0, 1e3, 1e4)
QUANTITIES = ("id", "gm", "gds", "gmbs", "cgg", "cdd", "cdg", "cds", "csg", "css", "capbd", "capbs")
# ngspice's save takes a limited number of vectors a command (it refuses 1585), and later saves add to it
SAVE_CHUNK = 500
# tables swept before these were saved still read, and refuse only a lookup of them
LATER = ("cdd", "capbd", "capbs")
TIMEOUT_S = 1800

UNITS = {
    "width_um": "um", "length_um": "um", "vgs": "V", "vds": "V", "vsb": "V", "frequency": "Hz",
    "id": "A", "gm": "S", "gds": "S", "gmbs": "S", "cgg": "F", "cdd": "F", "cdg": "F", "capbd": "F", "capbs": "F", "cds": "F", "csg": "F", "css": "F", "gm_id": "1/V", "gm_gds": "1", "id_w": "A/um",
    "cgg_area": "F/um2", "sid": "A2/Hz", "sid_thermal": "A2/Hz", "gds0": "S", "sid0": "A2/Hz",
}


@dataclass(frozen=True)
class Branch:
    """One width and length of the sweep: a device, or the chain of equal pieces the netlist draws."""
    width: float
    length: float

    @property
    def pieces(self):
        return math.ceil(round(self.length / PIECE_L, 9))

    @property
    def piece_length(self):
        return round(self.length / self.pieces, 4)

    @property
    def junctions(self):
        """Drain and source diffusion of one single-finger piece, drawn as the cell's devices are."""
        return diffusion(self.width, self.piece_length, 1)

    def parts(self, index):
        """Instance suffix, drain and source of each piece, drain end first."""
        if self.pieces == 1:
            return [("", f"d{index}", "0")]
        nets = [f"d{index}"] + [f"m{index}_{piece}" for piece in range(1, self.pieces)] + ["0"]
        return [(chr(ord("a") + piece), nets[piece], nets[piece + 1]) for piece in range(self.pieces)]


def axis(start, stop, step):
    """The points of an ngspice sweep from start to stop: every step that does not pass stop."""
    count = int(math.floor((stop - start) / step + 1e-6)) + 1
    return np.round(start + step * np.arange(count), 6)


def parse_list(text, known, what):
    names = [name.strip() for name in str(text).split(",") if name.strip()]
    if not names:
        raise DesignError(f"no {what} given")
    return [choice(name, known, what) for name in names]


def parse_lengths(text):
    try:
        lengths = sorted({float(word) for word in str(text).split(",") if word.strip()})
    except ValueError:
        raise DesignError(f"lengths {text!r} must be numbers in um separated by commas") from None
    if not lengths or not all(math.isfinite(value) for value in lengths) or lengths[0] < LENGTH[0] \
            or lengths[-1] > LENGTH[1]:
        raise DesignError(f"lengths {text!r} must lie between {LENGTH[0]:g} and {LENGTH[1]:g} um")
    return tuple(lengths)


def instance_names(device, branches):
    return [[f"m.x{index}{suffix}.msky130_fd_pr__{device}" for suffix, _, _ in branch.parts(index)]
            for index, branch in enumerate(branches, 1)]


def branch_list(widths, lengths):
    return [Branch(width, length) for width in widths for length in lengths]


def render_deck(device, corner, widths, lengths, vgs_step=VGS_STEP, vsb=VSB):
    choice(device, DEVICES, "device")
    choice(corner, CORNERS, "corner")
    branches = branch_list(widths, lengths)
    names = instance_names(device, branches)
    saved = [f"i(vd{index})" for index in range(1, len(branches) + 1)]
    saved += [f"@{name}[{quantity}]" for group in names for name in group for quantity in QUANTITIES]
    noise = [f"onoise.{name}{part}" for group in names for name in group for part in ("", ".id")]
    process, temp = CORNERS[corner]
    sign = "" if DEVICES[device] == "n" else "-"
    vgs_values = axis(0.0, VGS_STOP, vgs_step)
    return environment().get_template("gmid_sweep.sp.j2").render(
        device=device, corner=corner, models=ngspice.models(), process=process, temp=temp, branches=branches,
        saved=" ".join(saved), save_chunks=[" ".join(saved[start:start + SAVE_CHUNK])
                                           for start in range(0, len(saved), SAVE_CHUNK)],
        noise_vectors=" ".join(noise),
        vsb_values=" ".join(f"{value:g}" for value in vsb), body_sign="-" if sign == "" else "",
        gate_sign=sign, vgs_values=" ".join(f"{value:g}" for value in vgs_values),
        vgs_stop=f"{sign}{VGS_STOP:g}", vgs_step=f"{sign}{vgs_step:g}",
        vds_start=f"{sign}{VDS[0]:g}", vds_stop=f"{sign}{VDS[1]:g}", vds_step=f"{sign}{VDS[2]:g}",
        vds_noise=" ".join(f"{value:g}" for value in VDS_NOISE))


def read_rows(path, columns, rows):
    """A wrdata file as a (rows, columns) array; the scale column is dropped."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise DesignError(f"{path}: ngspice wrote no data") from None
    try:
        table = np.array([[float(word) for word in line] for line in lines])
    except ValueError:
        raise DesignError(f"{path}: a line is not all numbers") from None
    if table.shape != (rows, columns + 1):
        raise DesignError(f"{path}: {table.shape[0]} rows of {table.shape[1] if table.ndim == 2 else 0} "
                          f"columns where {rows} of {columns + 1} were due")
    return table[:, 1:]


def stack(top, bottom):
    """A piece placed on the drain of a device or chain, with the middle node solved."""
    loop = top["gm"] + top["gmbs"] + top["gds"] + bottom["gds"]
    return {
        "gm": bottom["gm"] + bottom["gds"] * (top["gm"] - bottom["gm"]) / loop,
        "gds": bottom["gds"] * top["gds"] / loop,
        "gmbs": bottom["gmbs"] + bottom["gds"] * (top["gmbs"] - bottom["gmbs"]) / loop,
    }


def combine(pieces):
    """Small-signal parameters of one device or of a chain of equal pieces, drain end first.

    The chain's drain capacitances, junction included, are its top piece's and its source's
    are its bottom piece's, which neglects the charge of the inner nodes.
    """
    if len(pieces) == 1:
        return pieces[0]
    chain = pieces[-1]
    for piece in reversed(pieces[:-1]):
        chain = stack(piece, chain)
    top, bottom = pieces[0], pieces[-1]
    return {**chain, "id": bottom["id"], "cgg": sum(piece["cgg"] for piece in pieces),
            "cdd": top["cdd"], "cdg": top["cdg"], "cds": top["cds"], "csg": bottom["csg"], "css": bottom["css"],
            "capbd": top["capbd"], "capbs": bottom["capbs"]}


def build_tables(folder, device, widths, lengths, vgs_step, vsb):
    branches = branch_list(widths, lengths)
    names = instance_names(device, branches)
    vgs = axis(0.0, VGS_STOP, vgs_step)
    vds = axis(*VDS)
    devices = sum(len(group) for group in names)
    columns = len(branches) + devices * len(QUANTITIES)
    saturation = read_rows(folder / "saturation.txt", columns, len(vsb) * len(vgs) * len(vds))
    triode = read_rows(folder / "triode.txt", columns, len(vsb) * len(vgs))
    noise = read_rows(folder / "noise.txt", 2 * devices, len(vsb) * len(vgs) * len(VDS_NOISE) * len(FREQUENCIES))
    noise0 = read_rows(folder / "noise_triode.txt", 2 * devices, len(vsb) * len(vgs) * len(FREQUENCIES))

    # dc sweeps: vgs inside vds inside vsb
    saturation = saturation.reshape(len(vsb), len(vds), len(vgs), columns)
    triode = triode.reshape(len(vsb), len(vgs), columns)
    first = np.cumsum([len(branches)] + [len(group) * len(QUANTITIES) for group in names])

    def parameters(data, index):
        parts = []
        for part in range(len(names[index])):
            start = first[index] + part * len(QUANTITIES)
            parts.append({quantity: np.abs(data[..., start + position]) for position, quantity in enumerate(QUANTITIES)})
        return combine(parts)

    shape = (len(branches), len(vgs), len(vds), len(vsb))
    tables = {quantity: np.empty(shape) for quantity in QUANTITIES}
    gds0 = np.empty((len(branches), len(vgs), len(vsb)))
    for index in range(len(branches)):
        combined = parameters(saturation, index)
        for quantity in QUANTITIES:
            tables[quantity][index] = np.transpose(combined[quantity], (2, 1, 0))
        tables["id"][index] = np.transpose(np.abs(saturation[..., index]), (2, 1, 0))
        gds0[index] = np.transpose(parameters(triode, index)["gds"], (1, 0))

    # noise: frequency inside the noise vds inside vgs inside vsb; a total and a thermal column a device
    def densities(data, thermal, drains):
        data = data.reshape(len(vsb), len(vgs), drains, len(FREQUENCIES), 2 * devices)
        out = np.empty((len(branches), len(vgs), drains, len(vsb), len(FREQUENCIES)))
        position = 0
        for index, group in enumerate(names):
            power = np.zeros(data.shape[:4])
            for _ in group:
                power += data[..., position + (1 if thermal else 0)] ** 2
                position += 2
            out[index] = np.transpose(power, (1, 2, 0, 3))
        return out

    # branches run width outside length
    grid = (len(widths), len(lengths))
    tables = {name: table.reshape(grid + table.shape[1:]) for name, table in tables.items()}
    gds0 = gds0.reshape(grid + gds0.shape[1:])
    noise = {"sid": densities(noise, False, len(VDS_NOISE)), "sid_thermal": densities(noise, True, len(VDS_NOISE)),
             "sid0": densities(noise0, True, 1)[:, :, 0]}
    noise = {name: table.reshape(grid + table.shape[1:]) for name, table in noise.items()}
    width = np.asarray(widths)[:, None, None, None, None]
    length = np.asarray(lengths)[None, :, None, None, None]

    # a density that ngspice gives as nan stays nan and is refused on lookup
    with np.errstate(divide="ignore", invalid="ignore"):
        derived = {
            "gm_id": tables["gm"] / tables["id"],
            "gm_gds": tables["gm"] / tables["gds"],
            "id_w": tables["id"] / width,
            "cgg_area": tables["cgg"] / (width * length),
        }
    return dict(width_um=np.asarray(widths), length_um=np.asarray(lengths), vgs=vgs, vds=vds, vsb=np.asarray(vsb),
                vds_noise=np.asarray(VDS_NOISE), frequency=np.asarray(FREQUENCIES), **tables, **derived, gds0=gds0,
                **noise)


def sweep_corner(device, corner, out_dir, widths=WIDTHS, lengths=LENGTHS, vgs_step=VGS_STEP, vsb=VSB):
    """One ngspice process, one model load: the whole table of a device at a corner."""
    out_dir = Path(out_dir)
    folder = out_dir / "run" / f"{device}_{corner}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "sweep.sp").write_text(render_deck(device, corner, widths, lengths, vgs_step, vsb))
    start = time.monotonic()
    try:
        ngspice.run(folder, "sweep.sp", timeout=TIMEOUT_S, strict=True)
    except DesignError as error:
        raise DesignError(f"{device} {corner}: {error}") from None
    tables = build_tables(folder, device, widths, lengths, vgs_step, vsb)
    process, temp = CORNERS[corner]
    target = out_dir / f"{device}_{corner}.npz"
    axes = ("width_um", "length_um", "vgs", "vds", "vsb", "vds_noise", "frequency")
    tables = {name: table if name in axes else table.astype(np.float32) for name, table in tables.items()}
    np.savez_compressed(target, **tables, device=device, corner=corner, process=process, temp=temp,
                        models=str(ngspice.models()), units=repr(UNITS),
                        generator="docladder gmid sweep", model_loads=1)
    return target, time.monotonic() - start


def sweep(devices, corners, out_dir="build/gmid", widths=WIDTHS, lengths=LENGTHS, vgs_step=VGS_STEP, vsb=VSB, jobs=None):
    """Every device and corner in parallel; a finished corner is kept when another one fails."""
    ngspice.check()
    jobs = jobs or len(os.sched_getaffinity(0))
    tasks = [(device, corner) for device in devices for corner in corners]
    for device, corner in tasks:
        render_deck(device, corner, widths, lengths, vgs_step, vsb)
    written, failures = [], []
    with ProcessPoolExecutor(max_workers=min(jobs, len(tasks))) as pool:
        futures = {pool.submit(sweep_corner, device, corner, out_dir, widths, lengths, vgs_step, vsb): (device, corner)
                   for device, corner in tasks}
        for future in as_completed(futures):
            device, corner = futures[future]
            try:
                target, seconds = future.result()
            except DesignError as error:
                failures.append(str(error))
                continue
            written.append(target)
            if sys.stdout.isatty():
                print(f"gmid {device} {corner}: {target} in {seconds:.1f} s", flush=True)
    if failures:
        raise DesignError(failures[0] + (f" (and {len(failures) - 1} more)" if len(failures) > 1 else ""))
    return sorted(written)


class Table:
    """Interpolating lookup in one device's table at one corner; a point off the table is refused."""

    def __init__(self, path):
        path = Path(path)
        try:
            data = np.load(path, allow_pickle=False)
        except FileNotFoundError:
            raise DesignError(f"{path}: no such gm/id table; run docladder gmid sweep") from None
        except (ValueError, OSError):
            raise DesignError(f"{path}: not a gm/id table") from None
        needed = ("width_um", "length_um", "vgs", "vds", "vsb", "frequency", "gds0", "sid", "sid_thermal", "sid0",
                  "device", "corner", "vds_noise") + tuple(name for name in QUANTITIES if name not in LATER) \
            + ("gm_id", "gm_gds", "id_w", "cgg_area")
        missing = [name for name in needed if name not in data.files]
        if missing:
            raise DesignError(f"{path}: table has no {missing[0]}")
        self.path = path
        self.data = {name: data[name] for name in data.files}
        self.device = str(self.data["device"])
        self.corner = str(self.data["corner"])
        self.logs = {}

    def _axis(self, name, value):
        axis = self.data[name]
        if not axis[0] - 1e-9 <= value <= axis[-1] + 1e-9:
            raise DesignError(f"{self.path.name}: {name} = {value:g} is outside the table, "
                              f"{axis[0]:g} to {axis[-1]:g}")
        if len(axis) == 1:
            return [(0, 1.0)]
        upper = int(np.clip(np.searchsorted(axis, value), 1, len(axis) - 1))
        low, high = axis[upper - 1], axis[upper]
        if name in ("width_um", "length_um"):
            fraction = math.log(value / low) / math.log(high / low)
        else:
            fraction = (value - low) / (high - low)
        fraction = min(max(fraction, 0.0), 1.0)
        if name == "vgs" and 2 <= upper <= len(axis) - 2:
            # a Catmull-Rom cubic on the uniform VGS grid keeps the slope continuous, which the
            # distortion estimate needs; the outermost cells stay linear
            t = fraction
            return [(upper - 2, (-t + 2 * t**2 - t**3) / 2), (upper - 1, (2 - 5 * t**2 + 3 * t**3) / 2),
                    (upper, (t + 4 * t**2 - 3 * t**3) / 2), (upper + 1, (-t**2 + t**3) / 2)]
        return [(upper - 1, 1 - fraction), (upper, fraction)]

    def _interpolate(self, name, coordinates):
        """Multilinear interpolation of the logarithm over the leading axes, with width and length in log too.

        Every tabled quantity is a positive magnitude that changes exponentially below threshold,
        where a straight line between 50 mV steps would bend the curve and invent distortion.
        """
        with np.errstate(divide="ignore", invalid="ignore"):
            return np.exp(self._interpolate_linear(name, coordinates))

    def _interpolate_linear(self, name, coordinates):
        table = self.logs.get(name)
        if table is None:
            with np.errstate(divide="ignore", invalid="ignore"):
                table = np.where(self.data[name] > 0, np.log(np.where(self.data[name] > 0, self.data[name], 1.0)),
                                 np.nan)
            self.logs[name] = table
        weights = [self._axis(axis, value) for axis, value in coordinates]
        total = 0.0
        for corner in np.ndindex(*[len(axis) for axis in weights]):
            weight = 1.0
            index = []
            for axis, position in zip(weights, corner):
                index.append(axis[position][0])
                weight *= axis[position][1]
            if weight == 0.0:
                continue
            value = table[tuple(index)]
            if not np.all(np.isfinite(value)):
                raise DesignError(f"{self.path.name}: {name} has no valid value near "
                                  + ", ".join(f"{axis} = {value:g}" for axis, value in coordinates))
            total = total + weight * value
        return total

    def lookup(self, quantity, width, length, vgs, vds, vsb):
        if quantity not in QUANTITIES + ("gm_id", "gm_gds", "id_w", "cgg_area"):
            raise DesignError(f"no quantity {quantity} in a gm/id table")
        if quantity not in self.data:
            raise DesignError(f"{self.path}: table has no {quantity}; run docladder gmid sweep again")
        return float(self._interpolate(quantity, [("width_um", width), ("length_um", length), ("vgs", vgs),
                                                  ("vds", vds), ("vsb", vsb)]))

    def width_of(self, device):
        """The tabled width a device is read at, and the factor that scales it to the whole device."""
        widths = self.data["width_um"]
        width = min(max(device.w / device.nf, float(widths[0])), float(widths[-1]))
        return width, device.w / width

    def triode(self, width, length, vgs, vsb):
        """Channel conductance at VDS = 0, indexed by VG minus VS."""
        return float(self._interpolate("gds0", [("width_um", width), ("length_um", length), ("vgs", vgs),
                                                ("vsb", vsb)]))

    def noise(self, kind, width, length, vgs, vsb, frequency, vds=None):
        """Drain current noise (A2/Hz) at a VDS of the noise axis (sid, sid_thermal) or at VDS = 0 (sid0)."""
        if kind not in ("sid", "sid_thermal", "sid0"):
            raise DesignError(f"no noise table {kind}")
        frequencies = list(self.data["frequency"])
        if frequency not in frequencies:
            raise DesignError(f"noise is tabled at {', '.join(f'{value:g}' for value in frequencies)} Hz, "
                              f"not {frequency:g} Hz")
        coordinates = [("width_um", width), ("length_um", length), ("vgs", vgs)]
        if kind != "sid0":
            if vds is None:
                raise DesignError(f"{kind} needs the drain voltage")
            coordinates.append(("vds_noise", vds))
        densities = self._interpolate(kind, coordinates + [("vsb", vsb)])
        return float(densities[frequencies.index(frequency)])

    def vgs_for_gm_id(self, gm_id, width, length, vds, vsb):
        """VGS at which gm/ID has the given value, on the side of the curve above its peak."""
        curve = np.array([self.lookup("gm_id", width, length, value, vds, vsb) for value in self.data["vgs"][1:]])
        vgs = self.data["vgs"][1:]
        peak = int(np.argmax(curve))
        falling, voltages = curve[peak:], vgs[peak:]
        if not falling[-1] <= gm_id <= falling[0]:
            raise DesignError(f"{self.path.name}: gm/ID = {gm_id:g} is outside {falling[-1]:.3g} to "
                              f"{falling[0]:.3g} at W = {width:g}, L = {length:g}")
        return float(np.interp(gm_id, falling[::-1], voltages[::-1]))
