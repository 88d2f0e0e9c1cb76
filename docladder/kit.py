import os
import re
from pathlib import Path

from docladder.errors import DesignError, choice, read_text

COMBINED = "sky130A/libs.tech/combined"
RESCAP = {"typical": "res_typical__cap_typical__lin.spice", "low": "res_low__cap_low__lin.spice",
          "high": "res_high__cap_high__lin.spice"}


def combined(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DesignError(f"PDK_ROOT is not set; the kit's {relative} is read from $PDK_ROOT/{COMBINED}")
    return Path(root, COMBINED, relative)


def parameter(text, name, path):
    """The nominal value of a kit .param, the constant before its corner and Monte Carlo terms."""
    found = re.search(rf"^\s*[.+]?\s*(?:param\s+)?{name}\s*=\s*\{{?\s*([-+]?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?)", text, re.M)
    if not found:
        raise DesignError(f"{path}: no {name}")
    return float(found.group(1))


def mim_unit_ff(width_um, length_um):
    """Typical capacitance of a cap_mim_m3_1 unit as the kit's simulation model computes it."""
    path = combined("continuous/parameters_cap_nom.spice")
    text = read_text(path, "kit parameter file")
    area = parameter(text, "sw_cap_mim_ca", path)
    offset_um = parameter(text, "sw_cap_mim_dw", path) * 1e6
    return area * (width_um + offset_um) * (length_um + offset_um) * 1e15


def mim_unit_lin_ff(width_um, length_um, corner):
    """Capacitance of a unit from the kit's area and perimeter coefficients of a capacitor corner."""
    path = combined(f"rescap/{RESCAP[choice(corner, RESCAP, 'capacitor corner')]}")
    text = read_text(path, "kit parameter file")
    area = parameter(text, "camimc", path)
    perimeter = parameter(text, "cpmimc", path)
    return (area * width_um * length_um + perimeter * 2 * (width_um + length_um)) * 1e15


def metal3_substrate_af():
    """Metal3's area (aF/um2) and perimeter (aF/um) capacitance to substrate, from the first
    extraction style of the kit's Magic technology file."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DesignError("PDK_ROOT is not set; the kit's Magic technology file is read from $PDK_ROOT/sky130A")
    path = Path(root, "sky130A/libs.tech/magic/sky130A.tech")
    text = read_text(path, "Magic technology file")
    found = {}
    for key in ("defaultareacap", "defaultperimeter"):
        match = re.search(rf"^\s*{key}\s+allm3\s+metal3\s+([0-9.]+)\s*$", text, re.M)
        if not match:
            raise DesignError(f"{path}: no {key} for allm3 over metal3's substrate")
        found[key] = float(match.group(1))
    return found["defaultareacap"], found["defaultperimeter"]
