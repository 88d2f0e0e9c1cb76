import pytest
from conftest import edited_copy

from docladder.errors import DesignError
from docladder.spec import read_spec


def edited(tmp_path, root, old, new):
    return edited_copy(root / "spec/lpf5_8k.toml", tmp_path / "spec.toml", old, new)


def test_the_project_specification_reads(root):
    spec = read_spec(root / "spec/lpf5_8k.toml")
    assert spec.name == "lpf5_8k" and spec.prototype.fc == 8000.0 and spec.prototype.order == 5
    assert set(spec.corners) == {"tt", "ss_hot", "ff_cold"}
    assert spec.targets["noise_uvrms"] == 120.0


@pytest.mark.parametrize("old, new, message", [
    ("noise_uvrms = 120", "", "has no noise_uvrms"),
    ("noise_uvrms = 120", 'noise_uvrms = "120 mV"', "takes a number in uVrms"),
    ('fc = "8 kHz"', 'fc = "8 ms"', "is not a frequency"),
    ("order = 5", "order = 5.5", "not a whole number"),
    ("ripple_db = 0.1", 'ripple_db = "x"', "takes a number in dB"),
    ("vdd_v = 3.3", "vdd_v = 3.3\nvss_v = 0", "unknown key vss_v"),
    ("[corners.ff_cold]", "[corners.ff]", r"no \[corners.ff_cold\]"),
    ("input_w = [8, 40]", "input_w = [40, 8]", "0 < low < high"),
    ("input_w = [8, 40]", 'input_w = "8 to 40"', "needs \\[low, high\\]"),
    ('family = "cheby"', 'family = "nokit"', "unknown family"),
    ("supply_ua = 42", "supply_ua = -42", "must be above 0"),
])
def test_a_bad_specification_fails_with_one_line(tmp_path, root, old, new, message):
    with pytest.raises(DesignError, match=message):
        read_spec(edited(tmp_path, root, old, new))


def test_missing_or_garbled_file(tmp_path):
    with pytest.raises(DesignError, match="no such specification"):
        read_spec(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[filter\nname = 1")
    with pytest.raises(DesignError, match="not TOML"):
        read_spec(garbled)
