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
    assert spec.search["degen_l"] == (4.0, 60.0) and spec.search["tail_l"] == (4.0, 80.0)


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
    ("input_w = [8, 40]", "input_w = [8, inf]", "two finite numbers"),
    ("input_w = [8, 40]", "input_w = [nan, 40]", "two finite numbers"),
    ("input_w = [8, 40]", "input_w = [8, 100.1]", "beyond 100 um"),
    ("gm_target_us = [0.8, 2.0]", "gm_target_us = [0.8, 1000.1]", "beyond 1000 uS"),
    ("tail_l = [4, 80]", "tail_l = [4, 100.1]", "tail_l reaches 100.1 um, beyond 100 um"),
    ("degen_l = [4, 60]", "degen_l = [0.49, 60]", "degen_l starts at 0.49 um, below the kit's 0.5 um"),
    ("vdd_v = 3.3", "vdd_v = 5.51", "beyond the 5.5 V rating"),
    ("vcm_v = 1.65", "vcm_v = 3.3", "must lie below vdd_v"),
    ("temp_c = -40", "temp_c = -55.1", "outside the models' -55 to 150 C"),
    ("temp_c = 85", "temp_c = 150.1", "outside the models' -55 to 150 C"),
    ("temp_c = 85", "temp_c = nan", "is not a number"),
    ('process = "ss"', 'process = "nokit"', "unknown process of \\[corners.ss_hot\\] nokit"),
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


@pytest.mark.parametrize("old, new", [("input_w = [8, 40]", "input_w = [8, 100]"), ("tail_l = [4, 80]", "tail_l = [4, 100]"),
                                      ("degen_l = [4, 60]", "degen_l = [0.5, 60]"), ("vdd_v = 3.3", "vdd_v = 5.5"),
                                      ("temp_c = -40", "temp_c = -55"), ("temp_c = 85", "temp_c = 150")])
def test_a_specification_at_the_end_of_a_range_reads(tmp_path, root, old, new):
    read_spec(edited(tmp_path, root, old, new))
