from pathlib import Path

from jinja2 import Environment, PackageLoader, StrictUndefined

from docladder import kit
from docladder.cells import cell as cell_model
from docladder.cells import gm_unit
from docladder.errors import DesignError, choice, read_text, read_toml
from docladder.proto import parse_frequency

# the kit MIM unit whose capacitance the cell bench measures at its corner
MIM_UNIT_UM = 20.0
# outputs' distance from VCM where the loaded cell's DC gain is also measured
OUTPUT_OFFSET_V = 0.25


def check_netlist(path, cell="gm_unit", ports=gm_unit.PORTS):
    """A netlist file that defines the cell with its ports in order, checked before any simulation."""
    lines = [line.split() for line in read_text(path, "netlist").splitlines()]
    heads = [words for words in lines if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell]
    if not heads:
        raise DesignError(f"{path}: no .subckt {cell} in the netlist")
    given = tuple(word for word in heads[0][2:] if "=" not in word)
    if given != tuple(ports):
        raise DesignError(f"{path}: .subckt {cell} has ports {' '.join(given)}, not {' '.join(ports)}")
    if not any(words and words[0].lower() == ".ends" for words in lines):
        raise DesignError(f"{path}: .subckt {cell} has no .ends")
    return Path(path)


def environment():
    return Environment(loader=PackageLoader("docladder"), undefined=StrictUndefined,
                       keep_trailing_newline=True, trim_blocks=False)


def netlist(name, sizes_file):
    model = cell_model(name)
    sizes = model.read_sizes(sizes_file)
    template = environment().get_template(f"{name}.spice.j2")
    extra = model.netlist_context(sizes) if hasattr(model, "netlist_context") else {}
    return template.render(cell=name, title=model.TITLE, instances=model.instances(sizes), ports=" ".join(model.PORTS),
                           sizes_file=Path(sizes_file).as_posix(), **extra)


def range_ends(spec_file, limits_file):
    """VCM, the cutoff and the tuning range's two ends in Hz, from the specification and its locked limits."""
    table = read_toml(spec_file, "specification")
    try:
        cutoff = parse_frequency(str(table["filter"]["fc"]))
        vcm = float(table["supply"]["vcm_v"])
    except (KeyError, TypeError, ValueError):
        raise DesignError(f"{spec_file}: needs [filter] fc and [supply] vcm_v") from None
    rows = {row.get("name"): row for row in read_toml(limits_file, "limits file").get("spec", [])}
    try:
        return vcm, cutoff, float(rows["fc_low_hz"]["max"]), float(rows["fc_high_hz"]["min"])
    except (KeyError, TypeError, ValueError):
        raise DesignError(f"{limits_file}: needs the rows fc_low_hz with a max and fc_high_hz with a min") from None


def bench(name, sizes_file, spec_file="spec/lpf5_8k.toml", limits_file="signoff/lpf5_8k.limits.toml",
          spectrum=None, variant=None):
    """A cell's bench, or one of its variants: the filter's common values, and the cell's own from its data model."""
    model = cell_model(name)
    if variant is not None:
        choice(variant, getattr(model, "VARIANTS", ()), f"{name} bench variant")
    sizes = model.read_sizes(sizes_file)
    vcm, cutoff, low, high = range_ends(spec_file, limits_file)
    # spec reads the gm/id corners, and gm/id renders through this module
    from docladder.spec import read_spec
    spec = read_spec(spec_file)
    common = dict(sizes=sizes, vcm=vcm, vdd=spec.supply["vdd_v"], output_offset=OUTPUT_OFFSET_V, mim_unit_um=MIM_UNIT_UM,
                  mim_typical_ff=round(kit.mim_unit_ff(MIM_UNIT_UM, MIM_UNIT_UM), 4),
                  low_ratio=low / cutoff, high_ratio=high / cutoff, cutoff=cutoff, low_hz=low, high_hz=high,
                  reference_ibias=float(f"{spec.supply['ibias_ua']:.12g}e-6"), sizes_file=Path(sizes_file).as_posix(),
                  spectrum=spectrum)
    template = environment().get_template(f"{name}_{variant}_bench.sp.j2" if variant else f"{name}_bench.sp.j2")
    return template.render(**common, **model.bench_context(sizes, spec.prototype))
