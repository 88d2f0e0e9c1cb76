import math

import optuna
import pytest

from docladder.errors import DesignError
from docladder.optimize import Parameter, Score, batch_seed, run_study

SPACE = (
    Parameter("x", -4.0, 4.0),
    Parameter("y", -4.0, 4.0, step=0.25),
    Parameter("z", 0.1, 10.0, log=True),
)


def quadratic(params, folder):
    x, y, z = params["x"], params["y"], params["z"]
    objective = (x - 1) ** 2 + (y - 2) ** 2 + math.log10(z) ** 2
    return Score(objective, {"sum": x + y - 4}, {"log_z": math.log10(z)})


def refusing(params, folder):
    if params["x"] > 2:
        raise DesignError("no bias point")
    return quadratic(params, folder)


def breaking(params, folder):
    if folder.name == "trial_0010":
        raise RuntimeError("simulator crashed")
    return quadratic(params, folder)


def study(tmp_path, name, trials, evaluate=quadratic, **options):
    options.setdefault("seed", 1)
    return run_study(SPACE, evaluate, trials, journal=tmp_path / name / "study.journal", **options)


def best(records):
    return min(record.objective for record in records if record.feasible)


def test_same_seed_repeats(tmp_path):
    first = study(tmp_path, "a", 16)
    assert first == study(tmp_path, "b", 16)
    assert [record.params for record in first] != [record.params for record in study(tmp_path, "c", 16, seed=2)]
    assert [record.number for record in first] == list(range(16))
    assert first[9].batch == 1 and first[9].batch_seed == batch_seed(1, 8)
    assert (tmp_path / "a" / "runs" / "trial_0015").is_dir()


def test_jobs_do_not_matter(tmp_path):
    assert study(tmp_path, "one", 20, jobs=1) == study(tmp_path, "three", 20, jobs=3)


@pytest.mark.parametrize("method", ["tpe", "random", "pymoo"])
def test_resume_repeats(tmp_path, method):
    whole = study(tmp_path, "whole", 24, method=method)
    assert len(whole) == 24

    assert study(tmp_path, "resumed", 16, method=method) == whole[:16]
    assert study(tmp_path, "resumed", 24, method=method) == whole

    assert study(tmp_path, "short", 20, method=method) == whole[:20]
    assert study(tmp_path, "short", 24, method=method) == whole

    with pytest.raises(DesignError, match="trial 10 stopped the study: RuntimeError: simulator crashed"):
        study(tmp_path, "broken", 24, breaking, method=method)
    assert study(tmp_path, "broken", 24, method=method) == whole


def test_resume_ignores_asked_trials(tmp_path):
    whole = study(tmp_path, "whole", 24)
    study(tmp_path, "resumed", 16)
    storage = optuna.storages.JournalStorage(optuna.storages.journal.JournalFileBackend(str(tmp_path / "resumed" / "study.journal")))
    optuna.load_study(study_name="docladder", storage=storage).ask({"x": optuna.distributions.FloatDistribution(-4, 4)})
    assert study(tmp_path, "resumed", 24) == whole


@pytest.mark.parametrize("method", ["tpe", "random", "pymoo"])
def test_design_error_is_infeasible(tmp_path, method):
    records = study(tmp_path, "a", 24, refusing, method=method)
    refused = [record for record in records if record.params["x"] > 2]
    assert refused and len(records) == 24
    assert all(record.objective == math.inf and not record.feasible for record in refused)
    assert refused[0].error == "no bias point"
    assert study(tmp_path, "a", 24, refusing, method=method) == records


def test_other_journal_refused(tmp_path):
    study(tmp_path, "a", 8)
    for options in ({"method": "random"}, {"method": "pymoo"}, {"seed": 2}, {"batch": 4}):
        with pytest.raises(DesignError, match="was written for method tpe, seed 1"):
            study(tmp_path, "a", 8, **options)
    with pytest.raises(DesignError, match="not mixed in"):
        run_study(SPACE[:2], quadratic, 8, 1, tmp_path / "a" / "study.journal")


def test_tpe_beats_random(tmp_path):
    # best feasible 0.102 against 0.383 for seed 1
    tpe = best(study(tmp_path, "tpe", 48))
    random = best(study(tmp_path, "random", 48, method="random"))
    assert tpe < 0.5 * random


@pytest.mark.parametrize("method", ["tpe", "random", "pymoo"])
def test_methods_improve(tmp_path, method):
    records = study(tmp_path, method, 40, method=method)
    if method != "random":
        assert best(records) < best(records[:8])
    assert all(-4 <= record.params["x"] <= 4 and 0.1 <= record.params["z"] <= 10 for record in records)
    assert all(round(record.params["y"] / 0.25, 9).is_integer() for record in records)
    assert all(record.feasible == (record.constraints["sum"] <= 0) for record in records)


def test_progress(tmp_path, capsys):
    study(tmp_path, "quiet", 10)
    assert capsys.readouterr().out == ""
    study(tmp_path, "loud", 10, progress=True)
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2 and lines[1].startswith("batch 2 of 2: 10 of 10 trials, best ")


START = {"x": 1.0, "y": 2.0, "z": 1.0}


@pytest.mark.parametrize("method", ["tpe", "random"])
def test_a_start_design_is_the_first_trial_and_resumes(tmp_path, method):
    whole = study(tmp_path, "whole", 16, method=method, starts=[START])
    assert whole[0].params == START and whole[0].objective == 0.0
    assert whole[1].params != START
    study(tmp_path, "cut", 5, method=method, starts=[START])
    assert study(tmp_path, "cut", 16, method=method, starts=[START]) == whole


def test_a_journal_without_the_start_design_is_refused(tmp_path):
    study(tmp_path, "plain", 8)
    with pytest.raises(DesignError, match="is not mixed in"):
        study(tmp_path, "plain", 16, starts=[START])


@pytest.mark.parametrize("start, message", [
    ({"x": 1.0, "y": 2.0}, "names"),
    ({"x": 5.0, "y": 2.0, "z": 1.0}, "outside"),
    ({"x": 1.0, "y": 2.1, "z": 1.0}, "grid"),
])
def test_a_bad_start_design_is_refused(tmp_path, start, message):
    with pytest.raises(DesignError, match=message):
        study(tmp_path, "bad", 8, starts=[start])


def test_pymoo_takes_no_start_design(tmp_path):
    with pytest.raises(DesignError, match="not by pymoo"):
        study(tmp_path, "ga", 8, method="pymoo", starts=[START])
