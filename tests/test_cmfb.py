import cmath
import math
import re

import numpy as np
import pytest

from docladder import kit, ngspice, render
from docladder.cells import cmfb
from docladder.errors import DesignError
from docladder.figures import read_figures
from docladder.spec import read_spec

SIZES = "design/lpf5_8k/cmfb_adopted.toml"


def sizes_text(root, old=None, new=None):
    text = (root / SIZES).read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new, 1)
    return text


def test_adopted_sizes_read(root):
    sizes = cmfb.read_sizes(root / SIZES)
    assert (sizes.units, sizes.proportional_units, sizes.cap_units) == (7, 6, 4)
    assert sizes.proportional_ratio == 3.4 and sizes.integrator_ratio == 18
    assert sizes.devices["int_mirror_n"].pieces == 6 and sizes.devices["degen"].pieces == 5


@pytest.mark.parametrize("old, new, message", [
    ("[device.trim]", "[device.spare]", "no \\[device.trim\\] table"),
    ('[device.sink]\nkind = "nfet"', '[device.sink]\nkind = "pfet"', "sink: cmfb draws it as an nfet"),
    ("[device.diode]\nkind = \"pfet\"\nw = 4\nl = 20\nnf = 1", "[device.diode]\nkind = \"pfet\"\nw = 4\nl = 20\nnf = 2",
     "one finger a device"),
    ("units = 7", "units = 1", "units = 1 lies outside"),
    ("units = 7", "units = 33", "units = 33 lies outside"),
    ("units = 7", "units = 7.5", "not a whole number"),
    ("proportional = 6", "proportional = 7", "proportional = 7 lies outside"),
    ("proportional = 6", "proportional = 0", "proportional = 0 lies outside"),
    ("cap_units = 4", "cap_units = 0", "cap_units = 0 lies outside"),
    ("cap_units = 4", "cap_units = 9", "cap_units = 9 lies outside"),
    ("[integrator]\nmirror_ratio = 18\ncap_units = 4", "[integrator]\nmirror_ratio = 18", "needs cap_units"),
    ("mirror_ratio = 3.4", "mirror_ratio = 0.99", "mirror_ratio = 0.99 lies outside"),
    ("mirror_ratio = 3.4", "mirror_ratio = 40.01", "mirror_ratio = 40.01 lies outside"),
    ("mirror_ratio = 3.4", 'mirror_ratio = "3.4"', "takes a number"),
    ("mirror_ratio = 18", "mirror_ratio = nan", "is not finite"),
    ("[proportional]", "[proportional]\ngain = 2", "unknown key gain"),
    ("w = 10.5", "w = 2.8", "narrower than 0.42 um"),
])
def test_bad_sizes_fail_with_one_line(root, tmp_path, old, new, message):
    path = tmp_path / "cmfb.toml"
    path.write_text(sizes_text(root, old, new))
    with pytest.raises(DesignError, match=message):
        cmfb.read_sizes(path)


@pytest.mark.parametrize("units, proportional", [(2, 1), (25, 24)])
def test_sensor_units_at_their_ends(root, tmp_path, units, proportional):
    path = tmp_path / "cmfb.toml"
    text = sizes_text(root, "units = 7", f"units = {units}").replace("proportional = 6", f"proportional = {proportional}")
    path.write_text(text)
    assert cmfb.read_sizes(path).units == units


def test_missing_sizes_file_fails(tmp_path):
    with pytest.raises(DesignError):
        cmfb.read_sizes(tmp_path / "none.toml")


def test_pair_units_split_between_the_paths(root):
    rows = {row.name: row for row in cmfb.instances(cmfb.read_sizes(root / SIZES))}
    unit = 10.5 / 7
    assert rows["MSIA1"].device.w == pytest.approx(unit) and rows["MSIA1"].drain == "MIA"
    assert rows["MSPA1"].device.w == pytest.approx(6 * unit) and rows["MSPA1"].drain == "MPA"
    assert rows["MRPB1"].gate == "VCM" and rows["MSPB1"].gate == "INN" and rows["MSPA1"].gate == "INP"
    # the pair, its degeneration and the gate shift sit in the well of their own tail
    assert rows["MSPA1"].body == "TA" and rows["MRSA1"].body == "TA" and rows["MUA"].body == "QA"
    assert rows["MRSA1"].gate == "GA" and rows["MZA1"].gate == "VBN"


def test_mirror_ratios_scale_the_input_devices(root):
    rows = {row.name: row for row in cmfb.instances(cmfb.read_sizes(root / SIZES))}
    assert rows["MQD"].device.w == pytest.approx(3.4 * 0.42) and rows["MQO"].device.w == pytest.approx(0.42)
    assert rows["MMDB1"].device.w == pytest.approx(18 * 0.42) and rows["MMOB1"].device.w == pytest.approx(0.42)
    assert rows["MMDT"].device.w == pytest.approx(18 * 4) and rows["MMOT"].drain == "INT"


def test_chains_are_connected_end_to_end(root):
    rows = cmfb.instances(cmfb.read_sizes(root / SIZES))
    mirror = [row for row in rows if row.name.startswith("MMOB")]
    assert len(mirror) == 6
    assert mirror[0].drain == "MMOK" and mirror[-1].source == "VSS"
    for first, second in zip(mirror, mirror[1:]):
        assert first.source == second.drain
    names = [row.name for row in rows]
    assert len(names) == len(set(names))


def test_netlist_repeats_instances_and_has_the_ports(root):
    text = render.netlist("cmfb", root / SIZES)
    assert ".subckt cmfb INP INN VCM CMFB VBN VBPC VDD VSS" in text
    assert not re.search(r"\sm\s*=", text)
    assert text.count("sky130_fd_pr__cap_mim_m3_1") == 4
    assert (root / "cells/cmfb.spice").read_text().splitlines()[2:] == text.splitlines()[2:]


def test_node_one_capacitor_halves(root):
    prototype = read_spec(root / "spec/lpf5_8k.toml").prototype
    side, bottom_ff = cmfb.node_one(prototype, 1.25e-6)
    half_ff = prototype.g[0] * 1.25e-6 / (2 * math.pi * 8e3) / 2 * 1e15
    assert kit.mim_unit_ff(side, side) == pytest.approx(half_ff, rel=1e-4)
    assert bottom_ff == pytest.approx((12.37 * side * side + 40.99 * 4 * side) * 1e-3, rel=1e-3)


# behavioural stand-ins whose common-mode loop is known: each cell sinks gs per volt of its
# CMFB pin from each output, and the cmfb drives rd with cx from gcm per volt of common-mode error
GS, RO, CO, CG, GCM, RD, CX = 5e-6, 1e9, 0.5e-12, 0.3e-12, 1e-6, 1e5, 10e-12
STAND_INS = f"""
.subckt gm_unit INP INN OUTP OUTN VTUNE VSEG0 VSEG1 VBN VCP CMFB VDD VSS
gp OUTP VSS CMFB VSS {GS}
gn OUTN VSS CMFB VSS {GS}
ip VSS OUTP {GS * 2.0 + 1.65 / RO}
in VSS OUTN {GS * 2.0 + 1.65 / RO}
rp OUTP VSS {RO}
rn OUTN VSS {RO}
cp OUTP VSS {CO}
cn OUTN VSS {CO}
cg CMFB VSS {CG}
.ends gm_unit
.subckt cmfb INP INN VCM CMFB VBN VBPC VDD VSS
bsense VSS CMFB i={GCM}*(0.5*(v(INP)+v(INN))-v(VCM))
vlevel level VSS 2.0
rd CMFB level {RD}
cx CMFB VSS {CX}
rint int VSS 1
.ends cmfb
"""


def stand_in_loop(frequency, bottom_ff):
    """The loop gain of the stand-ins on node 1: four cells with their gates on the cmfb, and the bottom plate."""
    s = 2j * math.pi * frequency
    node = 1 / (4 / RO + s * (4 * CO + bottom_ff * 1e-15))
    return GCM * RD / (1 + s * RD * (CX + 4 * CG)) * 4 * GS * node


def test_double_injection_reads_the_stand_in_loop(root, tmp_path):
    text = render.bench("cmfb", root / SIZES, root / "spec/lpf5_8k.toml", root / "signoff/lpf5_8k.limits.toml")
    title, body = text.split("\n", 1)
    body = re.sub(r"^x(c1\w) (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 .*$", r"c\1 \2 \3 14p", body, flags=re.M)
    body = re.sub(r"^x(\w+) (\S+) \S+ (\S+) \S+ sky130_fd_pr__\w+ .*$", r"r\1 \2 \3 1meg", body, flags=re.M)
    (tmp_path / "bench.sp").write_text("\n".join([title, ".param vdd=3.3", STAND_INS, body]))
    figures = read_figures(ngspice.run(tmp_path, "bench.sp"), ["cm_pm_deg", "cm_fc_khz", "cm_error_mv"])

    bottom_ff = float(re.search(r"^cbotp n1p 0 (\S+)f$", body, re.M).group(1))
    frequencies = np.logspace(3, 7, 40001)
    loop = stand_in_loop(frequencies, bottom_ff)
    crossing = int(np.argmax(np.abs(loop) < 1))
    expected_pm = 180 + math.degrees(cmath.phase(loop[crossing]))
    assert figures["cm_fc_khz"] == pytest.approx(frequencies[crossing] / 1e3, rel=0.01)
    assert figures["cm_pm_deg"] == pytest.approx(expected_pm, abs=0.5)
    assert figures["cm_error_mv"] < 1


def test_offset_variant_holds_the_same_circuit_and_only_the_operating_point(root):
    args = (root / SIZES, root / "spec/lpf5_8k.toml", root / "signoff/lpf5_8k.limits.toml")
    loop = render.bench("cmfb", *args).split(".control")[0].splitlines()[2:]
    offset = render.bench("cmfb", *args, variant="offset")
    assert offset.split(".control")[0].splitlines()[2:] == loop
    control = offset.split(".control")[1]
    assert "cm_error_mv" in control and "\nac " not in control and "\ntran " not in control


def test_unknown_bench_variant_fails(root):
    with pytest.raises(DesignError, match="unknown cmfb bench variant nokit; one of offset"):
        render.bench("cmfb", root / SIZES, root / "spec/lpf5_8k.toml", root / "signoff/lpf5_8k.limits.toml",
                     variant="nokit")
