import math
import os
import subprocess
import sys

import numpy as np
import pytest
from scipy import signal

from docladder import cm_step
from docladder.errors import DesignError


def closed_pi_loop(ratio, crossover_hz, step_at=cm_step.STEP_AT_S, stop=300e-6, points=6000):
    """Time and response of the model loop itself, stepped at step_at."""
    omega = 2 * math.pi * crossover_hz
    loop = signal.lti([omega, omega * omega / ratio], [1.0, omega, omega * omega / ratio])
    time = np.linspace(0.0, stop, points)
    after = time > step_at
    _, response = signal.step(loop, T=time[after] - time[after][0])
    return time, np.concatenate([np.zeros(np.count_nonzero(~after)), response])


def write_step(path, time, response):
    path.write_text("".join(f" {t:.10e}  {value:.10e} \n" for t, value in zip(time, response)))
    return path


def test_model_loop_of_ratio_five():
    # T = wc (s + wc/5) / s^2: the closed loop has zeta = 1.118 and a zero at wc/5
    overshoot, peak = cm_step.pi_step(5.0)
    assert overshoot == pytest.approx(0.1162, abs=5e-4)
    assert peak == pytest.approx(4.30, abs=0.02)


def test_model_overshoot_falls_as_the_margin_grows():
    overshoots, peaks = cm_step.model()
    assert np.all(np.diff(overshoots) < 0)
    assert np.all(np.diff(peaks) > 0)


@pytest.mark.parametrize("ratio, crossover_hz", [(2.0, 40e3), (5.0, 20e3), (12.0, 10e3)])
def test_second_opinion_recovers_the_model_loop(tmp_path, ratio, crossover_hz):
    path = write_step(tmp_path / "step.txt", *closed_pi_loop(ratio, crossover_hz))
    overshoot, peak_s = cm_step.measure(*cm_step.read_step(path))
    pm_step, fc_step = cm_step.second_opinion(overshoot, peak_s)
    assert pm_step == pytest.approx(math.degrees(math.atan(ratio)), abs=0.5)
    assert fc_step == pytest.approx(crossover_hz / 1e3, rel=0.02)


def test_a_slower_step_reads_a_lower_crossover(tmp_path):
    fast = cm_step.measure(*closed_pi_loop(5.0, 20e3))
    slow = cm_step.measure(*closed_pi_loop(5.0, 10e3))
    assert cm_step.second_opinion(*slow)[1] == pytest.approx(cm_step.second_opinion(*fast)[1] / 2, rel=0.03)


@pytest.mark.parametrize("first, second", [(1.2, 1.1), (1.1, 1.2)])
def test_peak_is_the_highest_point_in_either_order(first, second):
    time = np.linspace(0.0, 300e-6, 301)
    response = np.where(time > cm_step.STEP_AT_S, 1.0, 0.0)
    response[60], response[120] = first, second
    overshoot, peak_s = cm_step.measure(time, response)
    assert overshoot == pytest.approx(0.2)
    assert peak_s == pytest.approx((60 if first > second else 120) * 1e-6 - cm_step.STEP_AT_S)


def test_response_before_the_step_is_not_a_peak():
    time = np.linspace(0.0, 300e-6, 301)
    response = np.where(time > cm_step.STEP_AT_S, 1.0, 0.0)
    response[10], response[100] = 5.0, 1.1
    assert cm_step.measure(time, response)[0] == pytest.approx(0.1)


@pytest.mark.parametrize("final, settles", [(0.89, False), (0.91, True), (1.09, True), (1.11, False)])
def test_final_value_bounds(final, settles):
    time = np.linspace(0.0, 300e-6, 301)
    response = np.where(time > cm_step.STEP_AT_S, final, 0.0)
    response[100] = 1.2
    if settles:
        assert cm_step.measure(time, response)[0] == pytest.approx(0.2)
    else:
        with pytest.raises(DesignError, match="does not settle"):
            cm_step.measure(time, response)


def test_a_growing_response_does_not_settle(tmp_path):
    time = np.linspace(0.0, 300e-6, 301)
    response = np.where(time > cm_step.STEP_AT_S, np.sin(2e5 * time) * np.exp(time / 1e-4), 0.0)
    with pytest.raises(DesignError, match="does not settle"):
        cm_step.measure(time, response)


@pytest.mark.parametrize("overshoot", [0.5, 0.01])
def test_overshoot_outside_the_model_fails(overshoot):
    with pytest.raises(DesignError, match="outside the model"):
        cm_step.second_opinion(overshoot, 10e-6)


@pytest.mark.parametrize("text, message", [
    ("", "too few"),
    ("0 0\n1e-6 nan\n", "finite"),
    ("0 0\nx y\n", "not a row of numbers"),
    ("0 0 0\n", "finite time and response"),
])
def test_garbled_step_file_fails(tmp_path, text, message):
    path = tmp_path / "step.txt"
    path.write_text(text)
    with pytest.raises(DesignError, match=message):
        cm_step.read_step(path)


def test_time_must_rise(tmp_path):
    time, response = closed_pi_loop(5.0, 20e3)
    time[100] = time[99]
    with pytest.raises(DesignError, match="does not rise"):
        cm_step.read_step(write_step(tmp_path / "step.txt", time, response))


def test_missing_step_file_fails(tmp_path):
    with pytest.raises(DesignError):
        cm_step.read_step(tmp_path / "none.txt")


@pytest.mark.parametrize("log, message", [
    ("cm_fc_khz = 20\n", "0 lines of cm_pm_deg"),
    ("cm_pm_deg = 70\ncm_pm_deg = 71\ncm_fc_khz = 20\n", "2 lines of cm_pm_deg"),
    ("cm_pm_deg = seventy\ncm_fc_khz = 20\n", "not a number"),
])
def test_bench_log_needs_each_figure_once(tmp_path, log, message):
    path = tmp_path / "run.log"
    path.write_text(log)
    with pytest.raises(DesignError, match=message):
        cm_step.read_figures(path)


def test_report_compares_with_the_bench(tmp_path):
    write_step(tmp_path / cm_step.STEP_FILE, *closed_pi_loop(5.0, 20e3))
    (tmp_path / "run.log").write_text("cm_pm_deg = 70.0\ncm_fc_khz = 30.0\n")
    figures = cm_step.report(tmp_path)
    assert figures["cm_pm_step_error_deg"] == pytest.approx(math.degrees(math.atan(5.0)) - 70.0, abs=0.5)
    assert figures["cm_fc_step_ratio"] == pytest.approx(1.5, rel=0.02)


def test_main_fails_without_its_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert cm_step.main([]) == 2
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_figure_names_without_a_node():
    assert cm_step.inputs() == ("cm_pm_deg", "cm_fc_khz")
    assert cm_step.outputs() == ("cm_overshoot_pct", "cm_peak_us", "cm_pm_step_deg", "cm_fc_step_khz",
                                 "cm_pm_step_error_deg", "cm_fc_step_ratio")


def test_figure_names_of_node_five():
    assert cm_step.inputs(5) == ("cm5_pm_deg", "cm5_fc_khz")
    assert cm_step.outputs(5) == ("cm5_overshoot_pct", "cm5_peak_us", "cm5_pm_step_deg", "cm5_fc_step_khz",
                                  "cm5_pm_step_error_deg", "cm5_fc_step_ratio")


@pytest.mark.parametrize("node", ["1", "9"])
def test_node_at_each_end_of_the_range(monkeypatch, tmp_path, capsys, node):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cm_step.main(["--node", node]) == 2
    assert "no such bench log" in capsys.readouterr().err


@pytest.mark.parametrize("words", [["--node", "0"], ["--node", "10"], ["--node", "five"], ["--node", "5.0"],
                                   ["--node", "-5"], ["--node", ""], ["--node"], ["5"]])
def test_node_option_refuses_bad_values(monkeypatch, tmp_path, capsys, words):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as exit:
        cm_step.main(words)
    assert exit.value.code == 2
    error = capsys.readouterr().err
    assert error.startswith("docladder: ")
    assert len(error.splitlines()) == 1


def loop_folder(folder, log):
    write_step(folder / cm_step.STEP_FILE, *closed_pi_loop(5.0, 20e3))
    (folder / "run.log").write_text(log)
    return folder


def test_node_five_reads_its_own_figures(root, tmp_path):
    # the loop bench prints every node's figures and the least margin, so only cm5_* may be read
    loop_folder(tmp_path, "cm1_pm_deg = 80.0\ncm1_fc_khz = 25.0\ncm5_pm_deg = 70.0\ncm5_fc_khz = 30.0\n"
                          "cm_pm_deg = 60.0\ncm_fc_khz = 10.0\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PYTHONPATH=str(root))
    result = subprocess.run([sys.executable, "-m", "docladder.cm_step", "--node", "5"], cwd=root, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert tuple(printed) == cm_step.outputs(5)
    assert float(printed["cm5_pm_step_error_deg"]) == pytest.approx(math.degrees(math.atan(5.0)) - 70.0, abs=0.5)
    assert float(printed["cm5_fc_step_ratio"]) == pytest.approx(1.5, rel=0.02)


def test_node_five_without_its_figures_fails(monkeypatch, tmp_path, capsys):
    loop_folder(tmp_path, "cm_pm_deg = 70.0\ncm_fc_khz = 30.0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cm_step.main(["--node", "5"]) == 2
    error = capsys.readouterr().err
    assert error.startswith("docladder: ") and "0 lines of cm5_pm_deg" in error
    assert len(error.splitlines()) == 1


def test_without_a_node_the_cmfb_figures_are_read(monkeypatch, tmp_path, capsys):
    loop_folder(tmp_path, "cm5_pm_deg = 50.0\ncm5_fc_khz = 10.0\ncm_pm_deg = 70.0\ncm_fc_khz = 30.0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cm_step.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert tuple(printed) == cm_step.outputs()
    assert float(printed["cm_fc_step_ratio"]) == pytest.approx(1.5, rel=0.02)


def test_response_is_taken_from_the_last_point_before_the_step():
    time, response = closed_pi_loop(5.0, 20e3)
    shifted = response + np.where(time > 5e-6, 0.35, 0.0)
    assert cm_step.measure(time, shifted) == pytest.approx(cm_step.measure(time, response))


def test_a_step_at_the_first_point_fails():
    time, response = closed_pi_loop(5.0, 20e3)
    with pytest.raises(DesignError, match="too few points before or after"):
        cm_step.measure(time, response, step_at=-1.0)
