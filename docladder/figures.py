import math
import re

from docladder.errors import DesignError

LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def read_figures(text, names, source="bench output"):
    """The figures printed as 'name = number'; every name must appear once with a finite value."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match[1] not in names:
            continue
        name, word = match[1], match[2]
        try:
            value = float(word)
        except ValueError:
            raise DesignError(f"{source}: {name} = {word} is not a number") from None
        if not math.isfinite(value):
            raise DesignError(f"{source}: {name} = {word} is not finite")
        if name in found and found[name] != value:
            raise DesignError(f"{source}: {name} is printed twice with different values")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise DesignError(f"{source}: no figure {missing[0]}")
    return found
