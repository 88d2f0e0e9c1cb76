import math
import re

import numpy as np
import pytest

from docladder import cm_tones
from docladder.errors import DesignError

NODES = 5
STEP_S = 2e-6


def tone_time(stop=cm_tones.STOP_S, step=STEP_S):
    return np.arange(round(stop / step) + 1) * step


def write_tone(path, time, diff, common, lowest=None):
    lowest = np.full_like(time, 0.5) if lowest is None else lowest
    names = ["time", "diff", *[f"cm{k}" for k in range(1, len(common) + 1)], "lowest"]
    rows = np.column_stack([time, diff, *common, lowest])
    path.write_text(" " + " ".join(f"{name:<15}" for name in names) + "\n"
                    + "".join(" " + " ".join(f"{value: .8e}" for value in row) + " \n" for row in rows))
    return path


def ripple(time, first_mv, last_mv, offset_mv=0.0):
    """A common mode at twice the tone with first_mv peak to peak before 4 ms and last_mv after,
    about offset_mv; its peaks fall on the 2 us grid."""
    size = np.where(time < 4e-3, first_mv, last_mv) * 1e-3 / 2
    return offset_mv * 1e-3 + size * np.cos(2 * math.pi * 2 * cm_tones.TONE_HZ * time)


def write_folder(folder, vpp_ripple=None, growth=None, offsets=None, diff=None):
    """The three tone files and the bench's log; each node has 1 mV of steady ripple unless given otherwise."""
    (folder / "run.log").write_text("band = 1\ntune_ok = 1\ncm_error_mv = 0.1\n")
    time = tone_time()
    for vpp, name, _ in cm_tones.TONES:
        common = [ripple(time, 1.0, 1.0) for _ in range(NODES)]
        if vpp == cm_tones.RIPPLE_VPP and vpp_ripple:
            common = [ripple(time, value, value) for value in vpp_ripple]
        if growth and vpp in growth:
            common = [ripple(time, 1.0, value) for value in growth[vpp]]
        if offsets and vpp in offsets:
            common = [ripple(time, 1.0, 1.0, value) for value in offsets[vpp]]
        wave = diff(time, vpp) if diff else vpp / 2 * np.sin(2 * math.pi * cm_tones.TONE_HZ * time)
        write_tone(folder / name, time, wave, common)
    return folder


def figures_of(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def test_clean_tones_print_every_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(write_folder(tmp_path)))
    assert cm_tones.main() == 0
    out = capsys.readouterr().out
    figures = figures_of(out)
    assert set(figures) == set(cm_tones.FIGURES)
    assert len(out.splitlines()) == len(cm_tones.FIGURES)
    assert figures["cm_ripple_mv"] == pytest.approx(1.0, abs=1e-5)
    assert figures["cm_growth"] == pytest.approx(1.0, abs=1e-5)
    assert figures["cm_offset_mv"] == pytest.approx(0.0, abs=1e-5)
    assert figures["cm_excursion_mv"] == pytest.approx(0.5, abs=1e-5)
    for _, _, name in cm_tones.TONES:
        assert figures[name] == pytest.approx(0.0, abs=1e-4)


def test_thd_of_known_harmonics_on_an_uneven_grid():
    rng = np.random.default_rng(3)
    time = np.sort(np.concatenate([[0.0, cm_tones.STOP_S], rng.uniform(0, cm_tones.STOP_S, 6000)]))
    phase = 2 * math.pi * cm_tones.TONE_HZ * time
    wave = 0.5 * np.sin(phase) + 0.005 * np.sin(3 * phase + 0.3) + 0.0025 * np.cos(2 * phase) + 0.001 * np.sin(9 * phase)
    expected = 100 * math.sqrt(0.005 ** 2 + 0.0025 ** 2 + 0.001 ** 2) / 0.5
    assert cm_tones.thd_pct(time, wave) == pytest.approx(expected, rel=1e-3)


def test_thd_leaves_out_the_tenth_harmonic():
    time = tone_time()
    phase = 2 * math.pi * cm_tones.TONE_HZ * time
    assert cm_tones.thd_pct(time, np.sin(phase) + 0.01 * np.sin(10 * phase)) == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("value", [1.99, 2.01])
def test_ripple_just_under_and_over_the_limit_is_read_as_it_is(tmp_path, value):
    figures, withheld = cm_tones.report(write_folder(tmp_path, vpp_ripple=[1.0, value, 0.5, 1.2, 0.8]))
    assert withheld is None
    assert figures["cm_ripple_mv"] == pytest.approx(value, abs=1e-5)


def test_ripple_is_taken_at_one_volt_only(tmp_path):
    figures, _ = cm_tones.report(write_folder(tmp_path, growth={1.5: [1.0, 1.0, 3.0, 1.0, 1.0]}))
    assert figures["cm_ripple_mv"] == pytest.approx(1.0, abs=1e-5)


@pytest.mark.parametrize("order", [(0.99, 1.01), (1.01, 0.99)])
def test_growth_is_the_greatest_in_either_node_order(tmp_path, order):
    figures, _ = cm_tones.report(write_folder(tmp_path, growth={0.3: [1.0, order[0], 1.0, order[1], 1.0]}))
    assert figures["cm_growth"] == pytest.approx(1.01, abs=1e-6)


@pytest.mark.parametrize("ratio, printed", [(1.004, 1.0), (1.006, 1.01), (0.996, 1.0)])
def test_growth_is_given_to_its_resolution(tmp_path, ratio, printed):
    figures, _ = cm_tones.report(write_folder(tmp_path, growth={1.0: [1.0, ratio, 1.0, 1.0, 1.0]}))
    assert figures["cm_growth"] == printed


def test_growth_just_under_one(tmp_path):
    figures, _ = cm_tones.report(write_folder(tmp_path, growth={vpp: [0.99] * NODES for vpp, _, _ in cm_tones.TONES}))
    assert figures["cm_growth"] == pytest.approx(0.99, abs=1e-6)


@pytest.mark.parametrize("order", [(0.5, -1.5), (-1.5, 0.5)])
def test_offset_is_the_largest_magnitude_in_either_order(tmp_path, order):
    figures, _ = cm_tones.report(write_folder(tmp_path, offsets={1.5: [0.0, order[0], 0.0, 0.0, order[1]]}))
    assert figures["cm_offset_mv"] == pytest.approx(1.5, abs=1e-5)


def test_offset_just_inside_prints_ripple_and_growth(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(write_folder(tmp_path, offsets={1.0: [0.0, 0.0, 1.99, 0.0, 0.0]})))
    assert cm_tones.main() == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["cm_offset_mv"] == pytest.approx(1.99, abs=1e-5)
    assert "cm_ripple_mv" in figures and "cm_growth" in figures


@pytest.mark.parametrize("offset", [2.01, -2.01])
def test_offset_just_outside_withholds_ripple_and_growth(tmp_path, monkeypatch, capsys, offset):
    monkeypatch.setenv("SIGNOFF_DIR", str(write_folder(tmp_path, offsets={0.3: [0.0, 0.0, 0.0, offset, 0.0]})))
    assert cm_tones.main() == 0
    out = capsys.readouterr().out
    figures = figures_of(out)
    assert figures["cm_offset_mv"] == pytest.approx(2.01, abs=1e-5)
    assert "cm_ripple_mv" not in figures and "cm_growth" not in figures
    assert {"thd_03_pct", "thd_10_pct", "thd_15_pct"} <= set(figures)
    reason = [line for line in out.splitlines() if not re.match(r"^\w+ = \S+$", line)]
    assert len(reason) == 1 and "node 4" in reason[0] and "0.3 Vpp" in reason[0]


def test_excursion_before_one_millisecond_is_left_out(tmp_path):
    folder = write_folder(tmp_path)
    time = tone_time()
    common = [ripple(time, 1.0, 1.0) for _ in range(NODES)]
    common[2] = np.where(time < 0.9e-3, 0.05, 0.0) + np.where((time > 1.2e-3) & (time < 1.3e-3), -0.003, 0.0) \
        + np.where(time > 1.5e-3, common[2], 0.0)
    write_tone(folder / cm_tones.TONES[0][1], time, 0.15 * np.sin(2 * math.pi * 1e3 * time), common)
    figures, _ = cm_tones.report(folder)
    assert figures["cm_excursion_mv"] == pytest.approx(3.0, abs=1e-5)


def test_missing_file_fails_in_one_line(tmp_path, monkeypatch, capsys):
    folder = write_folder(tmp_path)
    (folder / cm_tones.TONES[1][1]).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert cm_tones.main() == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.count("\n") == 1 and captured.err.startswith("docladder: ")


def test_a_run_that_stops_early_fails(tmp_path):
    time = tone_time(stop=5.5e-3)
    path = write_tone(tmp_path / "tone.txt", time, np.sin(time), [ripple(time, 1, 1)] * NODES)
    with pytest.raises(DesignError, match="stops at 5.5 ms, before 6 ms"):
        cm_tones.read_tone(path)


def test_a_sparse_window_fails(tmp_path):
    time = np.concatenate([tone_time(stop=2e-3), np.linspace(2.5e-3, cm_tones.STOP_S, 100)])
    path = write_tone(tmp_path / "tone.txt", time, np.sin(time), [ripple(time, 1, 1)] * NODES)
    with pytest.raises(DesignError, match="fewer than"):
        cm_tones.read_tone(path)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time diff cm1 lowest\n", "no rows"),
    (" time diff lowest\n 0 0 0\n", "header"),
    (" time diff cm1 cm3 lowest\n 0 0 0 0 0\n", "header"),
    (" time diff cm1 lowest\n 0 0 nan 0\n", "finite"),
    (" time diff cm1 lowest\n 0 0 0\n", "needs 4 finite numbers"),
    (" time diff cm1 lowest\n 0 0 x 0\n", "not a row of numbers"),
    (" time diff cm1 lowest\n 0 0 0 0\n 0 0 0 0\n", "does not rise"),
])
def test_garbled_tone_file_fails(tmp_path, text, message):
    path = tmp_path / "tone.txt"
    path.write_text(text)
    with pytest.raises(DesignError, match=message):
        cm_tones.read_tone(path)


def test_nan_inside_a_long_run_fails(tmp_path):
    time = tone_time()
    common = [ripple(time, 1, 1) for _ in range(NODES)]
    common[4][2000] = math.nan
    path = write_tone(tmp_path / "tone.txt", time, np.sin(time), common)
    with pytest.raises(DesignError, match=r"tone.txt:2002: needs 8 finite numbers"):
        cm_tones.read_tone(path)


def test_no_ripple_in_the_first_millisecond_leaves_growth_undecided(tmp_path):
    folder = write_folder(tmp_path)
    time = tone_time()
    common = [ripple(time, 1.0, 1.0) for _ in range(NODES)]
    common[2] = ripple(time, 0.0, 1.0)
    write_tone(folder / cm_tones.TONES[2][1], time, 0.75 * np.sin(2 * math.pi * 1e3 * time), common)
    with pytest.raises(DesignError, match="node 3 at 1.5 Vpp .* growth is undecided"):
        cm_tones.report(folder)


def test_files_with_different_node_counts_fail(tmp_path):
    folder = write_folder(tmp_path)
    time = tone_time()
    write_tone(folder / cm_tones.TONES[2][1], time, np.sin(time), [ripple(time, 1, 1)] * 4)
    with pytest.raises(DesignError, match="different numbers of nodes"):
        cm_tones.report(folder)


def test_main_fails_without_its_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert cm_tones.main() == 2
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_a_bench_without_a_working_point_withholds_every_figure(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("tune_ok = 0\ncm_error_mv = 1627.4\n"
                                      "no working point: tune_ok = 0 and a node 1627.4 mV from VCM (at most 50), "
                                      "so the tones do not run\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cm_tones.main() == 0
    out = capsys.readouterr().out
    assert figures_of(out) == {}
    assert out.count("\n") == 1 and "every tone figure withheld: no working point:" in out


def test_a_log_that_mentions_no_decline_still_needs_the_tones(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("tune_ok = 1\ncm_error_mv = 0.1\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cm_tones.main() == 2
    assert capsys.readouterr().err.startswith("docladder: ")


def test_a_missing_log_fails(tmp_path, monkeypatch, capsys):
    folder = write_folder(tmp_path)
    (folder / "run.log").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert cm_tones.main() == 2
    assert capsys.readouterr().err.startswith("docladder: ")
