import math

import klayout.db
import pytest

from docladder import render, size, sizing
from docladder.errors import DesignError
from docladder.layout import gm_unit
from docladder.proto import synthesise
from docladder.spec import read_spec

HAND = {"gm_target_us": 1.25, "input_w": 20, "input_l": 14, "degen_l": 10, "tail_w": 3, "tail_l": 20,
        "source_w": 4, "source_l": 20, "cascode_w": 16, "cascode_l": 4}


def test_space_keeps_to_the_specification_on_its_grid(root):
    spec = read_spec(root / "spec/lpf5_8k.toml")
    for parameter in size.space(spec):
        low, high = spec.search[parameter.name]
        assert low <= parameter.low < parameter.high <= high
        steps = (parameter.high - parameter.low) / parameter.step
        assert abs(steps - round(steps)) < 1e-9


def test_trial_sizes_read_back_as_the_hand_design(tmp_path, root):
    path = tmp_path / "sizes.toml"
    path.write_text(size.sizes_text(HAND, 1.25e-6))
    devices, tuning, bias = render.read_sizes(path)
    hand, hand_tuning, hand_bias = render.read_sizes(root / "design/gm_unit/sizes.toml")
    for group in render.GROUPS:
        assert (devices[group].w, devices[group].l, devices[group].nf) == (hand[group].w, hand[group].l, hand[group].nf)
    assert tuning == hand_tuning and bias == hand_bias


def test_filter_area_by_hand(root):
    spec = read_spec(root / "spec/lpf5_8k.toml")
    capacitance = 7.011056 * 1.25e-6 / (2 * math.pi * 8000)
    expected = 12 * 3000 + 1.5 * capacitance / 2e-15 + 40000
    assert size.filter_area_um2(spec, 1.25e-6, 3000) == pytest.approx(expected, rel=1e-5)


@pytest.mark.xfail(strict=True, reason="listed miss: the area is the generator's bounds, 93.45 x 36.675 um, but the "
                                       "GDS that Magic writes spans 93.93 x 36.935 um with its hvi and psdm")
def test_cell_area_is_the_drawn_cells(tmp_path, root):
    sizes = root / "design/gm_unit/sizes.toml"
    devices, _, _ = render.read_sizes(sizes)
    layout = klayout.db.Layout()
    layout.read(str(gm_unit.build(sizes, tmp_path)["gds"]))
    box = layout.top_cell().dbbox()
    # a 5 nm grid step on each edge
    assert size.cell_area_um2(devices) == pytest.approx(box.width() * box.height(),
                                                        abs=0.005 * (box.width() + box.height()))


def test_every_cell_adds_a_quarter_of_its_noise_power_at_low_frequency():
    weight = sizing.ladder_noise_weight(synthesise("cheby", 5, 0.1, 8000.0), [10.0])
    assert weight[0] == pytest.approx(12 * 0.25, rel=1e-3)


def test_the_hand_design_is_a_start_point_of_the_search(root):
    spec = read_spec(root / "spec/lpf5_8k.toml")
    params = size.params_of(root / "design/gm_unit/sizes.toml")
    assert params == HAND
    from docladder.optimize import check_point
    check_point(size.space(spec), params)


def test_a_start_with_other_fingers_is_refused(tmp_path, root):
    text = (root / "design/gm_unit/sizes.toml").read_text().replace("w = 16\nl = 4\nnf = 2", "w = 16\nl = 4\nnf = 4")
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    with pytest.raises(DesignError, match="fingers"):
        size.params_of(path)
