import math
from dataclasses import dataclass
from pathlib import Path

from docladder.devices import LENGTH
from docladder.errors import DesignError, choice, read_toml
from docladder.gmid import CORNERS as PROCESS_CORNERS
from docladder.proto import parse_frequency, synthesise

UNITS = {"v": "V", "ua": "uA", "uvrms": "uVrms", "um2": "um2", "pct": "%", "db": "dB", "c": "C", "deg": "degrees",
         "us": "uS"}

SCHEMA = {
    "filter": {"name": str, "family": str, "order": int, "ripple_db": float, "fc": "frequency"},
    "supply": {"vdd_v": float, "vcm_v": float, "ibias_ua": float},
    "targets": {"noise_uvrms": float, "supply_ua": float, "thd_pct": float, "area_um2": float,
                "cell_supply_ua": float, "cell_gm_min_us": float, "cell_gm_max_us": float,
                "cell_dc_gain": float, "cell_phase_deg": float, "cell_thd_pct": float},
}
CORNER_KEYS = {"process": str, "temp_c": float}
SEARCH_KEYS = ("gm_target_us", "input_w", "input_l", "degen_l", "tail_w", "tail_l", "source_w", "source_l",
               "cascode_w", "cascode_l")
NEEDED_CORNERS = ("tt", "ss_hot", "ff_cold")
SEARCH_MAX = {"um": 100.0, "uS": 1000.0}
VDD_MAX = 5.5
TEMP_RANGE = (-55.0, 150.0)


@dataclass(frozen=True)
class Spec:
    path: Path
    name: str
    prototype: object
    supply: dict
    targets: dict
    corners: dict
    search: dict


def unit_of(key):
    suffix = key.rsplit("_", 1)[-1]
    return UNITS.get(suffix, "")


def value(section, key, kind, raw, where):
    if kind == "frequency":
        if isinstance(raw, (int, float)) and not isinstance(raw, bool):
            raw = str(raw)
        try:
            return parse_frequency(raw)
        except DesignError:
            raise DesignError(f"{where}: [{section}] {key} = {raw!r} is not a frequency in Hz") from None
    if kind is str:
        if not isinstance(raw, str) or not raw:
            raise DesignError(f"{where}: [{section}] {key} takes a name, not {raw!r}")
        return raw
    if isinstance(raw, str):
        unit = unit_of(key)
        raise DesignError(f"{where}: [{section}] {key} takes a number{' in ' + unit if unit else ''}, not {raw!r}")
    if isinstance(raw, bool) or not isinstance(raw, (int, float)) or not math.isfinite(raw):
        raise DesignError(f"{where}: [{section}] {key} = {raw!r} is not a number")
    if kind is int:
        if int(raw) != raw:
            raise DesignError(f"{where}: [{section}] {key} = {raw!r} is not a whole number")
        return int(raw)
    return float(raw)


def read_spec(path):
    path = Path(path)
    table = read_toml(path, "specification")

    known = set(SCHEMA) | {"corners", "search"}
    extra = sorted(set(table) - known)
    if extra:
        raise DesignError(f"{path}: unknown section [{extra[0]}]")
    parsed = {}
    for section, keys in SCHEMA.items():
        given = table.get(section)
        if not isinstance(given, dict):
            raise DesignError(f"{path}: no [{section}] section")
        unknown = sorted(set(given) - set(keys))
        if unknown:
            raise DesignError(f"{path}: [{section}] has an unknown key {unknown[0]}")
        parsed[section] = {}
        for key, kind in keys.items():
            if key not in given:
                raise DesignError(f"{path}: [{section}] has no {key}")
            parsed[section][key] = value(section, key, kind, given[key], path)
        for key, number in parsed[section].items():
            if isinstance(number, float) and number <= 0 and key != "temp_c":
                raise DesignError(f"{path}: [{section}] {key} must be above 0")

    supply = parsed["supply"]
    if supply["vdd_v"] > VDD_MAX:
        raise DesignError(f"{path}: [supply] vdd_v = {supply['vdd_v']:g} V is beyond the {VDD_MAX:g} V rating of g5v0d10v5 devices")
    if not supply["vcm_v"] < supply["vdd_v"]:
        raise DesignError(f"{path}: [supply] vcm_v = {supply['vcm_v']:g} V must lie below vdd_v")

    corners = table.get("corners")
    if not isinstance(corners, dict):
        raise DesignError(f"{path}: no [corners] section")
    for name in NEEDED_CORNERS:
        if name not in corners:
            raise DesignError(f"{path}: no [corners.{name}]")
    parsed_corners = {}
    for name, entry in corners.items():
        if not isinstance(entry, dict) or sorted(entry) != sorted(CORNER_KEYS):
            raise DesignError(f"{path}: [corners.{name}] needs exactly process and temp_c")
        parsed_corners[name] = {key: value(f"corners.{name}", key, kind, entry[key], path)
                                for key, kind in CORNER_KEYS.items()}
        choice(parsed_corners[name]["process"], PROCESS_CORNERS, f"process of [corners.{name}]")
        temp = parsed_corners[name]["temp_c"]
        if not TEMP_RANGE[0] <= temp <= TEMP_RANGE[1]:
            raise DesignError(f"{path}: [corners.{name}] temp_c = {temp:g} lies outside the models' "
                              f"{TEMP_RANGE[0]:g} to {TEMP_RANGE[1]:g} C")

    search = table.get("search")
    if not isinstance(search, dict):
        raise DesignError(f"{path}: no [search] section")
    unknown = sorted(set(search) - set(SEARCH_KEYS))
    if unknown:
        raise DesignError(f"{path}: [search] has an unknown key {unknown[0]}")
    ranges = {}
    for key in SEARCH_KEYS:
        pair = search.get(key)
        unit = "uS" if key.endswith("_us") else "um"
        if not (isinstance(pair, list) and len(pair) == 2 and all(
                isinstance(item, (int, float)) and not isinstance(item, bool) and math.isfinite(item) for item in pair)):
            raise DesignError(f"{path}: [search] {key} needs [low, high] in {unit}, two finite numbers")
        if not 0 < pair[0] < pair[1]:
            raise DesignError(f"{path}: [search] {key} needs 0 < low < high")
        if pair[1] > SEARCH_MAX[unit]:
            raise DesignError(f"{path}: [search] {key} reaches {pair[1]:g} {unit}, beyond {SEARCH_MAX[unit]:g} {unit}")
        if key.endswith("_l") and pair[0] < LENGTH[0]:
            raise DesignError(f"{path}: [search] {key} starts at {pair[0]:g} um, below the kit's {LENGTH[0]:g} um")
        ranges[key] = (float(pair[0]), float(pair[1]))

    filter_ = parsed["filter"]
    prototype = synthesise(filter_["family"], filter_["order"], filter_["ripple_db"], filter_["fc"])
    return Spec(path, filter_["name"], prototype, parsed["supply"], parsed["targets"], parsed_corners, ranges)
