import math
from dataclasses import dataclass

from docladder.errors import DesignError, choice, number_in
from docladder.layout.geometry import diffusion, island_fingers

# kit ranges of a g5v0d10v5 device, per finger, in um
FINGER_W = (0.42, 100.0)
LENGTH = (0.5, 100.0)
FINGERS = (1, 100)
VDD = 3.3
DEVICE_KEYS = ("kind", "w", "l", "nf")

# the kit's g5v0d10v5 models stop at this length, so a longer channel is drawn as a
# chain of equal devices in series, of at most CHAIN_L in all
PIECE_L = 20.0
CHAIN_L = 600.0


class Device:
    def __init__(self, group, table, where="device"):
        if not isinstance(table, dict):
            raise DesignError(f"{where} {group}: needs a table of kind, w, l and nf, not {table!r}")
        missing = [key for key in DEVICE_KEYS if key not in table]
        if missing:
            raise DesignError(f"{where} {group}: has no {missing[0]}")
        unknown(table, DEVICE_KEYS, f"{where} {group}")
        self.kind = table["kind"]
        if self.kind not in ("nfet", "pfet"):
            raise DesignError(f"{where} {group}: kind is nfet or pfet, not {self.kind!r}")
        nf = table["nf"]
        if isinstance(nf, bool) or not isinstance(nf, (int, float)) or not math.isfinite(nf) or int(nf) != nf:
            raise DesignError(f"{where} {group}: nf = {nf!r} is not a whole number")
        self.nf = int(number_in(int(nf), *FINGERS, f"{where} {group}: nf"))
        self.w = float(number_in(table["w"], 0.0, math.inf, f"{where} {group}: w", "um"))
        self.l = float(number_in(table["l"], 0.0, math.inf, f"{where} {group}: l", "um"))
        finger = self.w / self.nf
        if not (FINGER_W[0] <= finger <= FINGER_W[1] and LENGTH[0] <= self.l <= CHAIN_L):
            raise DesignError(f"{where} {group}: w={self.w:g} l={self.l:g} nf={self.nf} is not a legal g5v0d10v5 size "
                              f"({FINGER_W[0]:g} to {FINGER_W[1]:g} um a finger, l {LENGTH[0]:g} to {CHAIN_L:g} um)")
        self.pieces = math.ceil(round(self.l / PIECE_L, 9))
        self.piece_l = round(self.l / self.pieces, 4)
        junctions = diffusion(self.w, self.piece_l, self.nf, island_fingers(group, self.nf))
        self.ad, self.as_, self.pd, self.ps = junctions.ad, junctions.as_, junctions.pd, junctions.ps
        self.group = group


def unknown(table, known, where):
    for key in sorted(set(table) - set(known)):
        choice(key, known, "key", where)


def section(table, name, path):
    given = table.get(name)
    if not isinstance(given, dict):
        raise DesignError(f"{path}: no [{name}] table" if given is None else f"{path}: {name} must be a table, not {given!r}")
    return given


def whole(value, low, high, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or int(value) != value:
        raise DesignError(f"{what} = {value!r} is not a whole number")
    return int(number_in(int(value), low, high, what))


ARTICLES = {"nfet": "an nfet", "pfet": "a pfet"}


@dataclass(frozen=True)
class Instance:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    group: str
    device: Device


def chain(name, drain, gate, source, body, group, device, numbered=False):
    """A device, or the chain of equal pieces that draws a channel longer than the kit's models.
    Pieces are lettered A, B and on, or numbered from 1 where a chain may pass 26 pieces."""
    if device.pieces == 1:
        return [Instance(name, drain, gate, source, body, group, device)]
    nets = [drain] + [f"{name[1:]}_{index}" for index in range(1, device.pieces)] + [source]
    suffix = (lambda index: str(index + 1)) if numbered else (lambda index: chr(ord("A") + index))
    return [Instance(f"{name}{suffix(index)}", nets[index], gate, nets[index + 1], body, group, device)
            for index in range(device.pieces)]


def read_devices(table, kinds, path, cell):
    """The [device.GROUP] tables of a sizes file, each of the kind that the cell draws."""
    devices = section(table, "device", path)
    missing = [group for group in kinds if group not in devices]
    if missing:
        raise DesignError(f"{path}: no [device.{missing[0]}] table")
    unknown(devices, tuple(kinds), f"{path}: [device]")
    devices = {group: Device(group, devices[group], f"{path}: device") for group in kinds}
    for group, kind in kinds.items():
        if devices[group].kind != kind:
            raise DesignError(f"{path}: device {group}: {cell} draws it as {ARTICLES[kind]}, "
                              f"not {ARTICLES[devices[group].kind]}")
    return devices
