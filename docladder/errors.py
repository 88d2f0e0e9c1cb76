import math
import tomllib
from pathlib import Path


class DesignError(Exception):
    """A bad input or a failed step, reported as one line."""


def read_text(path, what):
    """A text file's contents; a missing, unreadable or binary file is one DesignError line."""
    path = Path(path)
    if path.is_dir():
        raise DesignError(f"{path}: a folder, not a {what}")
    try:
        return path.read_text()
    except FileNotFoundError:
        raise DesignError(f"{path}: no such {what}") from None
    except UnicodeDecodeError:
        raise DesignError(f"{path}: not a text file, so not a {what}") from None
    except OSError as error:
        raise DesignError(f"{path}: the {what} cannot be read ({error.strerror})") from None


def read_toml(path, what):
    """A TOML file as a table; a missing, binary or garbled file is one DesignError line."""
    text = read_text(path, what)
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{Path(path)}: not TOML ({error})") from None


def choice(name, known, what, where=None):
    """The name if it is one of the known ones."""
    if name not in known:
        prefix = f"{where}: " if where else ""
        raise DesignError(f"{prefix}unknown {what} {name}; one of {', '.join(known)}")
    return name


def number_in(value, low, high, what, unit=""):
    """A finite number inside [low, high], else one DesignError line."""
    unit = f" {unit}" if unit else ""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{what} takes a number{' in' + unit if unit else ''}, not {value!r}")
    if not math.isfinite(value):
        raise DesignError(f"{what} = {value} is not finite")
    if not low <= value <= high:
        raise DesignError(f"{what} = {value:g}{unit} lies outside {low:g} to {high:g}{unit}")
    return value


def new_file(path, what):
    """A path where a file can be written: not a folder, and not under a file."""
    path = Path(path)
    if path.is_dir():
        raise DesignError(f"{path}: a folder, so the {what} cannot be written there")
    for parent in path.parents:
        if parent.exists() and not parent.is_dir():
            raise DesignError(f"{parent}: a file, so {path} cannot be written")
    return path


def new_folder(path, what):
    """A path where a folder can be made or reused: not a file, and not under a file."""
    path = Path(path)
    for place in (path, *path.parents):
        if place.exists() and not place.is_dir():
            raise DesignError(f"{place}: a file, so the {what} cannot be written in {path}")
    return path
