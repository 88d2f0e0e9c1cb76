import tomllib
from pathlib import Path


class DesignError(Exception):
    """A bad input or a failed step, reported as one line."""


def read_toml(path, what):
    """A TOML file as a table; a missing or garbled file is one DesignError line."""
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DesignError(f"{path}: no such {what}") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not TOML ({error})") from None
