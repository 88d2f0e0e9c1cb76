import os
import re
from pathlib import Path

from docladder.errors import DesignError, choice, read_text

COMBINED = "sky130A/libs.tech/combined"
TECH = "sky130A/libs.tech/magic/sky130A.tech"
# sides of a cap_mim_m3_1 unit that the kit's Magic generator draws (its wmin and wmax)
MIM_SIDE_UM = (2.0, 30.0)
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


def metal3_coefficients():
    """Metal3 area and perimeter capacitance to substrate of the first extraction style's default variant."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DesignError(f"PDK_ROOT is not set; the kit's {TECH} is read from $PDK_ROOT")
    path = Path(root, TECH)
    lines = read_text(path, "Magic tech file").splitlines()
    section = False
    style = None
    active = False
    found = {}
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if not section:
            section = words == ["extract"]
            continue
        if words[0] == "end" and len(words) == 1:
            break
        if words[0] == "style":
            if style is not None:
                break
            style = words[1]
            active = True
        elif words[0] == "variants":
            names = " ".join(words[1:])
            active = names == "*" or "()" in re.split(r"\s*,\s*", names)
        elif active and words[0] in ("defaultareacap", "defaultperimeter") and words[1:3] == ["allm3", "metal3"]:
            key = "area_af_um2" if words[0] == "defaultareacap" else "perimeter_af_um"
            try:
                found.setdefault(key, float(words[3]))
            except (IndexError, ValueError):
                raise DesignError(f"{path}: {words[0]} of metal3 has no number") from None
    for key, word in (("area_af_um2", "defaultareacap"), ("perimeter_af_um", "defaultperimeter")):
        if key not in found:
            raise DesignError(f"{path}: no {word} of metal3 in the first extraction style")
    return found
