from importlib import import_module

GENERATORS = {"gm_unit": "docladder.layout.gm_unit"}


def generator(name):
    """The module that draws a cell, with its build(sizes_file, out_dir)."""
    from docladder.cells import cell
    from docladder.errors import DesignError
    cell(name)
    if name not in GENERATORS:
        raise DesignError(f"{name} has no layout generator yet; one of {', '.join(GENERATORS)}")
    return import_module(GENERATORS[name])
