import os
import re
from pathlib import Path

import pytest

from docladder import kit
from docladder.errors import DesignError

NOMINAL = "continuous/parameters_cap_nom.spice"


def kit_parameter(name):
    """A .param's constant as the kit file writes it, read without docladder."""
    text = Path(os.environ["PDK_ROOT"], kit.COMBINED, NOMINAL).read_text()
    return float(re.search(rf"\.param\s+{name}\s*=\s*\{{([0-9.eE+-]+)\+", text).group(1))


def test_mim_unit_at_the_typical_corner_follows_the_kit_model():
    area = kit_parameter("sw_cap_mim_ca")
    offset_um = kit_parameter("sw_cap_mim_dw") * 1e6
    expected = area * (20 + offset_um) ** 2 * 1e15
    assert kit.mim_unit_ff(20, 20) == pytest.approx(expected, rel=1e-6)
    assert kit.mim_unit_ff(20, 20) == pytest.approx(812.045, rel=1e-6)


def test_mim_unit_of_unequal_sides_is_the_same_both_ways():
    assert kit.mim_unit_ff(10, 30) == pytest.approx(kit.mim_unit_ff(30, 10), rel=1e-12)
    assert kit.mim_unit_ff(10, 30) != pytest.approx(kit.mim_unit_ff(20, 20), rel=1e-3)


@pytest.mark.parametrize("corner, capacitance_ff", [("low", 713.6), ("typical", 815.2), ("high", 920.4)])
def test_mim_unit_at_each_capacitor_corner(corner, capacitance_ff):
    assert kit.mim_unit_lin_ff(20, 20, corner) == pytest.approx(capacitance_ff, rel=1e-6)


def test_unknown_capacitor_corner_fails():
    with pytest.raises(DesignError, match="^unknown capacitor corner nokit; one of typical, low, high$"):
        kit.mim_unit_lin_ff(20, 20, "nokit")


@pytest.mark.parametrize("root", [None, ""])
def test_missing_pdk_root_fails_with_one_line(monkeypatch, root):
    if root is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", root)
    with pytest.raises(DesignError, match="^PDK_ROOT is not set") as error:
        kit.mim_unit_ff(20, 20)
    assert "\n" not in str(error.value)


def test_missing_parameter_file_fails_with_one_line(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(DesignError, match="parameters_cap_nom.spice: no such kit parameter file") as error:
        kit.mim_unit_ff(20, 20)
    assert "\n" not in str(error.value)
    with pytest.raises(DesignError, match="res_low__cap_low__lin.spice: no such kit parameter file"):
        kit.mim_unit_lin_ff(20, 20, "low")


def test_file_without_the_parameter_fails_with_one_line(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    folder = tmp_path / kit.COMBINED
    (folder / "continuous").mkdir(parents=True)
    (folder / "rescap").mkdir()
    (folder / NOMINAL).write_text(".param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0}\n")
    (folder / "rescap" / kit.RESCAP["high"]).write_text(".param\n+ camimc=  2.231e-15\n")
    with pytest.raises(DesignError, match="parameters_cap_nom.spice: no sw_cap_mim_ca$") as error:
        kit.mim_unit_ff(20, 20)
    assert "\n" not in str(error.value)
    with pytest.raises(DesignError, match="res_high__cap_high__lin.spice: no cpmimc$"):
        kit.mim_unit_lin_ff(20, 20, "high")
