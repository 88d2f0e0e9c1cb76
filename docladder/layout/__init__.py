from importlib import import_module

GENERATORS = {"gm_unit": "docladder.layout.gm_unit"}


def generator(name):
    """The module that draws a cell, with its build(sizes_file, out_dir)."""
    from docladder.cells import cell
    cell(name)
    return import_module(GENERATORS[name])
