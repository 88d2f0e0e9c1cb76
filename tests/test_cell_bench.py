import re

import pytest

from docladder import kit, ngspice, render
from docladder.errors import DesignError
from docladder.figures import read_figures

HAND_START = "design/gm_unit/hand_start.toml"

# a behavioural stand-in for gm_unit whose Gm is known in every band:
# units on times unit_gm per volt above 1.5 V, with 1, 2, 3 and 4 units in bands 0 to 3
STAND_IN = """
.param unit_gm=1e-6 band0_units=1 band1_units=2
.subckt gm_unit INP INN OUTP OUTN VTUNE VSEG0 VSEG1 VBN VCP CMFB VDD VSS
bgm gm 0 v={unit_gm}*(1+band0_units*v(VSEG0)/v(VTUNE)+band1_units*v(VSEG1)/v(VTUNE))*(v(VTUNE)-1.5)
bp 0 OUTP i=v(gm)*(v(INP)-v(INN))
bn 0 OUTN i=-v(gm)*(v(INP)-v(INN))
rp OUTP VSS 1e9
rn OUTN VSS 1e9
.ends gm_unit
"""

FIGURES = ("c_ratio", "gm_tuned_us", "band_tuned", "vtune_tuned_v", "tuned_ok", "band_v", "vtune_v", "tune_ok",
           "range_low_ok", "range_high_ok", "band_low", "vtune_low_v", "band_high", "vtune_high_v")


def bench_text(root):
    return render.bench("gm_unit", root / HAND_START, root / "spec/lpf5_8k.toml", root / "signoff/lpf5_8k.limits.toml")


def run_bench(root, folder, unit_gm=1e-6):
    """The whole bench on the stand-in, without the kit: the MIM unit becomes its typical capacitance and
    each bias replica a resistor, which the stand-in does not read."""
    title, body = bench_text(root).split("\n", 1)
    body = re.sub(r"^xmim .*$", f"cmim mim 0 {kit.mim_unit_ff(20, 20)}f", body, flags=re.M)
    body = re.sub(r"^x(\w+) (\S+) \S+ (\S+) \S+ sky130_fd_pr__\w+ .*$", r"r\1 \2 \3 1meg", body, flags=re.M)
    deck = "\n".join([title, ".param vdd=3.3", STAND_IN.replace("unit_gm=1e-6", f"unit_gm={unit_gm!r}"), body])
    (folder / "bench.sp").write_text(deck)
    return read_figures(ngspice.run(folder, "bench.sp"), FIGURES)


def capacitance_ratio(root, folder, library):
    """The bench's own MIM unit and c_ratio lines under one of the kit's corner libraries."""
    lines = bench_text(root).splitlines()
    unit = [line for line in lines if line.split()[:1] in (["xmim"], ["imim"], ["rmim"])]
    ratio = [line for line in lines if line.startswith(("let c_ratio", 'echo "c_ratio'))]
    assert len(unit) == 3 and len(ratio) == 2
    deck = ["* capacitance ratio", f".lib {ngspice.models()} {library}", *unit, ".control", "ac lin 1 1k 1k",
            *ratio, ".endc", ".end"]
    (folder / "ratio.sp").write_text("\n".join(deck) + "\n")
    return read_figures(ngspice.run(folder, "ratio.sp"), ["c_ratio"])["c_ratio"]


@pytest.fixture(scope="module")
def nominal(root, tmp_path_factory):
    return run_bench(root, tmp_path_factory.mktemp("nominal"))


def test_tuned_point_sits_in_the_lowest_band_that_reaches_it(nominal):
    # 1.25 uS is reached in band 0 at 1.5 + 1.25 V; band 0 tops out at 1.45 uS
    assert nominal["c_ratio"] == pytest.approx(1.0, abs=1e-5)
    assert nominal["gm_tuned_us"] == pytest.approx(1.25, rel=1e-4)
    assert nominal["band_tuned"] == 0
    assert nominal["vtune_tuned_v"] == pytest.approx(2.75, abs=1e-3)
    assert nominal["tuned_ok"] == 1


def test_range_ends_take_the_lowest_band_for_each_target(nominal):
    # 6 kHz: 0.9375 uS in band 0 at 2.4375 V; 10 kHz: 1.5625 uS is past band 0's 1.45 uS, so band 1
    assert nominal["range_low_ok"] == 1 and nominal["range_high_ok"] == 1
    assert (nominal["band_low"], nominal["band_high"]) == (0, 1)
    assert nominal["vtune_low_v"] == pytest.approx(2.4375, abs=1e-3)
    assert nominal["vtune_high_v"] == pytest.approx(1.5 + 1.5625 / 2, abs=1e-3)


@pytest.mark.parametrize("unit_gm, band, vtune", [(0.5e-6, 1, 2.75), (0.3e-6, 2, 1.5 + 1.25 / 0.9)])
def test_a_weaker_cell_moves_to_a_higher_band(root, tmp_path, unit_gm, band, vtune):
    figures = run_bench(root, tmp_path, unit_gm)
    assert figures["band_tuned"] == band
    assert figures["vtune_tuned_v"] == pytest.approx(vtune, abs=1e-3)


def test_a_target_past_every_band_is_not_tuned(root, tmp_path):
    # four units at 2.95 V give 5.8 x 0.2 = 1.16 uS, short of 1.25 uS
    figures = run_bench(root, tmp_path, 0.2e-6)
    assert figures["tuned_ok"] == 0 and figures["tune_ok"] == 0
    assert figures["band_tuned"] == 3


@pytest.mark.parametrize("scale, low_ok", [(0.99, 1), (1.01, 0)])
def test_low_end_just_either_side_of_its_limit(root, tmp_path, scale, low_ok):
    # band 0 at the bottom (2.0 V) carries 0.5 unit_gm; the 6 kHz target is 0.75 x 1.25 uS
    unit_gm = scale * 0.75 * 1.25e-6 / 0.5
    assert run_bench(root, tmp_path, unit_gm)["range_low_ok"] == low_ok


@pytest.mark.parametrize("scale, high_ok", [(1.01, 1), (0.99, 0)])
def test_high_end_just_either_side_of_its_limit(root, tmp_path, scale, high_ok):
    # band 3 at the top (2.95 V) carries 4 x 1.45 unit_gm; the 10 kHz target is 1.25 x 1.25 uS
    unit_gm = scale * 1.25 * 1.25e-6 / (4 * 1.45)
    assert run_bench(root, tmp_path, unit_gm)["range_high_ok"] == high_ok


@pytest.mark.parametrize("library, corner", [("ll", "low"), ("tt", "typical"), ("hh", "high")])
def test_capacitance_ratio_against_the_kits_area_and_perimeter_coefficients(root, tmp_path, library, corner):
    # the bench measures the simulation model; the lin coefficients are a second reading of the kit
    expected = kit.mim_unit_lin_ff(20, 20, corner) / kit.mim_unit_lin_ff(20, 20, "typical")
    ratio = capacitance_ratio(root, tmp_path, library)
    assert ratio == pytest.approx(expected, rel=0.01)
    if corner == "typical":
        assert ratio == pytest.approx(1.0, abs=1e-5)


def test_range_ends_come_from_the_specification_and_its_limits(root):
    vcm, cutoff, low, high = render.range_ends(root / "spec/lpf5_8k.toml", root / "signoff/lpf5_8k.limits.toml")
    assert (vcm, cutoff, low, high) == (1.65, 8000.0, 6000.0, 10000.0)


def test_limits_without_the_range_rows_fail(root, tmp_path):
    limits = tmp_path / "limits.toml"
    text = (root / "signoff/lpf5_8k.limits.toml").read_text()
    limits.write_text(re.sub(r'name = "fc_high_hz"', 'name = "fc_top_hz"', text))
    with pytest.raises(DesignError, match="fc_high_hz"):
        render.range_ends(root / "spec/lpf5_8k.toml", limits)


def test_specification_without_a_cutoff_fails(root, tmp_path):
    spec = tmp_path / "spec.toml"
    spec.write_text((root / "spec/lpf5_8k.toml").read_text().replace('fc = "8 kHz"\n', ""))
    with pytest.raises(DesignError, match="fc"):
        render.range_ends(spec, root / "signoff/lpf5_8k.limits.toml")
