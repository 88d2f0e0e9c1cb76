import math

import numpy as np
import pytest

from docladder.errors import DesignError
from docladder.ladder import Ladder, cell_list, cutoff, f3db, gain_db, passband, ripple_db, tune
from docladder.proto import synthesise

FIFTH = synthesise("cheby", 5, 0.1, 8000.0)
ABOUT_DB = 0.02


def tuned(**imperfections):
    ladder, ok = tune(Ladder(FIFTH, **imperfections))
    assert ok
    return ladder


def test_twelve_cells_and_unity_dc_gain():
    assert len(cell_list(5)) == 12
    assert gain_db(Ladder(FIFTH), [1.0])[0] == pytest.approx(0.0, abs=1e-6)


def test_nominal_cutoff_and_ripple():
    ladder = Ladder(FIFTH)
    assert f3db(ladder) == pytest.approx(9077.744, abs=0.01)
    assert cutoff(ladder) == pytest.approx(8000.0, abs=0.01)
    assert round(ripple_db(ladder), 3) == 0.100


def test_passband_has_200_points_a_decade_to_fc():
    band = passband(8000.0)
    assert band[0] == 10.0 and band[-1] == pytest.approx(8000.0)
    assert len(band) == round(200 * math.log10(800)) + 1


def test_c2_times_1p3_reads_about_0p54_db_after_tuning():
    assert ripple_db(tuned(integrator_errors=(0, 0.3, 0, 0, 0))) == pytest.approx(0.54, abs=ABOUT_DB)


@pytest.mark.xfail(strict=True, reason="listed miss: the review's 0.205 dB is not reproduced; this model gives 0.236 dB")
def test_c2_times_1p15_reads_about_0p205_db_after_tuning():
    assert ripple_db(tuned(integrator_errors=(0, 0.15, 0, 0, 0))) == pytest.approx(0.205, abs=ABOUT_DB)


def test_dc_gain_150_reads_about_0p29_db_after_tuning():
    assert ripple_db(tuned(dc_gain=150)) == pytest.approx(0.29, abs=ABOUT_DB)


def test_tuning_moves_the_cutoff_to_8_khz():
    ladder = tuned(integrator_errors=(0, 0.3, 0, 0, 0))
    assert abs(cutoff(ladder) - 8000.0) <= 4.0
    assert ladder.scale > 1.05


def test_unbracketed_target_is_reported_and_left_at_the_nearer_end():
    ladder, ok = tune(Ladder(FIFTH), target=40000.0)
    assert not ok
    assert ladder.scale == pytest.approx(2.0, rel=1e-6)


def test_no_crossing_fails():
    with pytest.raises(DesignError, match="no -3 dB crossing"):
        f3db(Ladder(FIFTH), low=100.0, high=1000.0)


def test_every_cell_reaches_the_output_with_half_its_noise_at_low_frequency():
    gains = np.abs(Ladder(FIFTH).noise_gains([10.0]))[:, 0]
    assert gains == pytest.approx(np.full(12, 0.5), rel=1e-3)


def test_lag_and_lead_each_raise_the_ripple_and_finite_gain_offsets_a_lag():
    assert ripple_db(tuned(second_pole_hz=6976.0 * 573)) > 0.15
    assert ripple_db(tuned(lead_s=23e-9)) > 0.15
    lag = ripple_db(tuned(second_pole_hz=6976.0 * 1700))
    assert ripple_db(tuned(dc_gain=1000, second_pole_hz=6976.0 * 1700)) < lag


def test_wrong_count_of_integrator_errors_fails():
    with pytest.raises(DesignError, match="integrator errors"):
        Ladder(FIFTH, integrator_errors=(0.1,))
