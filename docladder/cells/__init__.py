from docladder.cells import cmfb, gm_unit, lpf5_8k, tune_bias
from docladder.errors import choice

CELLS = {"gm_unit": gm_unit, "tune_bias": tune_bias, "cmfb": cmfb, "lpf5_8k": lpf5_8k}


def cell(name):
    """The data model of a cell: its ports, sizes reader and device table."""
    return CELLS[choice(name, CELLS, "cell")]


def sizes_file(name):
    return f"design/lpf5_8k/{name}_adopted.toml"
