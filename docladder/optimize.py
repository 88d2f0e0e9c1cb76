import hashlib
import math
import shutil
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import optuna
from optuna.distributions import FloatDistribution
from optuna.storages import JournalStorage
from optuna.storages.journal import JournalFileBackend
from optuna.trial import TrialState, create_trial
from pymoo.algorithms.soo.nonconvex.ga import GA
from pymoo.core.evaluator import Evaluator
from pymoo.core.problem import Problem
from pymoo.problems.static import StaticProblem

from docladder.errors import DesignError, choice

METHODS = ("tpe", "random", "pymoo")
STUDY_NAME = "docladder"


@dataclass(frozen=True)
class Parameter:
    name: str
    low: float
    high: float
    log: bool = False
    step: float | None = None


@dataclass(frozen=True)
class Score:
    objective: float
    constraints: dict
    figures: dict = field(default_factory=dict)


@dataclass(frozen=True)
class TrialRecord:
    number: int
    batch: int
    batch_seed: int
    params: dict
    objective: float
    constraints: dict
    feasible: bool
    figures: dict
    error: str = ""


def batch_seed(seed, finished):
    """Sampler seed of the batch that starts after `finished` told trials.

    It is the first four bytes of the SHA-256 of "seed:finished", read big-endian, so it lies
    in 0 to 2**32 - 1 and depends on nothing but the study seed and the batch's place.
    """
    digest = hashlib.sha256(f"{seed}:{finished}".encode()).digest()
    return int.from_bytes(digest[:4], "big")


def run_study(space, evaluate, trials, seed, journal, jobs=1, method="tpe", batch=8, progress=None, starts=()):
    """Run or resume a study until `trials` trials are told and return their records.

    `evaluate(params, folder)` returns a Score and must be a picklable top-level function. Trials
    are asked in batches of `batch`, evaluated by `jobs` processes and told in trial order. The
    last batch is short when `trials` is not a multiple of `batch`. A journal that already holds
    more than `trials` trials gives its first `trials` records and runs nothing.

    An evaluate that raises DesignError, or returns a non-finite objective or constraint, gives
    an infeasible trial with objective inf. Any other exception stops the study with a DesignError
    after the trials before it have been told.

    `starts` are known designs that take the first places of the first batch, for tpe and random.
    """
    space = _check_space(space)
    if not isinstance(seed, (int, np.integer)):
        raise DesignError(f"seed {seed!r} is not a whole number")
    seed = int(seed)
    choice(method, METHODS, "method")
    if trials < 1 or batch < 1 or jobs < 1:
        raise DesignError(f"trials ({trials}), batch ({batch}) and jobs ({jobs}) must be at least 1")
    starts = [dict(start) for start in starts]
    if starts and method == "pymoo":
        raise DesignError("start designs are taken by tpe and random, not by pymoo")
    if len(starts) > batch:
        raise DesignError(f"{len(starts)} start designs do not fit in one batch of {batch}")
    for start in starts:
        check_point(space, start)
    if progress is None:
        progress = sys.stdout.isatty()
    optuna.logging.set_verbosity(optuna.logging.WARNING)

    journal = Path(journal)
    settings = {"method": method, "seed": seed, "batch": batch, "space": _describe(space)}
    if starts:
        settings["starts"] = starts
    store = _open_journal(journal, settings)
    distributions = _distributions(space)
    records = _load(store, space)
    runs = journal.parent / "runs"

    pool = ProcessPoolExecutor(jobs) if jobs > 1 else None
    try:
        while len(records) < trials:
            start = len(records) // batch * batch
            told = records[start:]
            count = min(batch, trials - start)
            sampler_seed = batch_seed(seed, start)
            proposals = _propose(method, space, records[:start], seed, batch, count)
            if start == 0:
                proposals[:len(starts)] = starts[:count]

            # a batch cut short is asked again and its told trials must repeat
            for record, params in zip(told, proposals):
                if record.params != params:
                    raise DesignError(f"trial {record.number} in {journal} does not repeat on resume, so the journal cannot be continued")

            work = []
            for number in range(start + len(told), start + count):
                folder = runs / f"trial_{number:04d}"
                if folder.exists():
                    shutil.rmtree(folder)
                folder.mkdir(parents=True)
                work.append((number, proposals[number - start], folder))

            for (number, params, folder), (status, result) in zip(work, _evaluate_all(pool, evaluate, work)):
                if status == "stop":
                    raise DesignError(f"trial {number} stopped the study: {result}")
                record = _record(number, start // batch, sampler_seed, params, status, result)
                store.add_trial(_frozen(record, distributions))
                records.append(record)

            if progress:
                print(_summary(records, batch, trials), flush=True)
    finally:
        if pool is not None:
            pool.shutdown(cancel_futures=True)
    return records[:trials]


def _check_space(space):
    space = tuple(space)
    names = [parameter.name for parameter in space]
    if not space or len(set(names)) != len(names):
        raise DesignError(f"the parameter names {names} must be present and unique")
    for parameter in space:
        if not parameter.low < parameter.high:
            raise DesignError(f"parameter {parameter.name} needs low < high")
        if parameter.log and parameter.step is not None:
            raise DesignError(f"parameter {parameter.name} cannot have both a log scale and a step")
        if parameter.log and parameter.low <= 0:
            raise DesignError(f"parameter {parameter.name} on a log scale needs low > 0")
        if parameter.step is not None:
            steps = (parameter.high - parameter.low) / parameter.step
            if parameter.step <= 0 or abs(steps - round(steps)) > 1e-9 * max(1, steps):
                raise DesignError(f"parameter {parameter.name} range is not a whole number of {parameter.step:g} steps")
    return space


def check_point(space, point):
    """A start design must name every parameter once, inside its bounds and on its grid."""
    names = [parameter.name for parameter in space]
    if sorted(point) != sorted(names):
        raise DesignError(f"a start design names {sorted(point)}, not the parameters {sorted(names)}")
    for parameter in space:
        value = point[parameter.name]
        if not parameter.low <= value <= parameter.high:
            raise DesignError(f"start {parameter.name} = {value:g} lies outside {parameter.low:g} to {parameter.high:g}")
        if parameter.step is not None:
            steps = (value - parameter.low) / parameter.step
            if abs(steps - round(steps)) > 1e-9:
                raise DesignError(f"start {parameter.name} = {value:g} is off its {parameter.step:g} grid")


def _describe(space):
    return [[parameter.name, parameter.low, parameter.high, parameter.log, parameter.step] for parameter in space]


def _distributions(space):
    return {p.name: FloatDistribution(p.low, p.high, log=p.log, step=p.step) for p in space}


# journal

def _open_journal(journal, settings):
    journal.parent.mkdir(parents=True, exist_ok=True)
    existed = journal.exists() and journal.stat().st_size > 0
    storage = JournalStorage(JournalFileBackend(str(journal)))
    if not existed:
        store = optuna.create_study(storage=storage, study_name=STUDY_NAME, direction="minimize")
        store.set_user_attr("settings", settings)
        return store

    try:
        store = optuna.load_study(storage=storage, study_name=STUDY_NAME)
    except KeyError:
        raise DesignError(f"{journal} holds no docladder study") from None
    written = store.user_attrs.get("settings")
    if written != settings:
        raise DesignError(f"{journal} was written for {_settings_text(written)}, not {_settings_text(settings)}, and is not mixed in")
    return store


def _settings_text(settings):
    if not isinstance(settings, dict):
        return "no known settings"
    names = ", ".join(entry[0] for entry in settings["space"])
    return f"method {settings['method']}, seed {settings['seed']}, batch {settings['batch']} and parameters {names} {settings['space']}"


def _load(store, space):
    records = []
    finished = [trial for trial in store.get_trials(deepcopy=False) if trial.state in (TrialState.COMPLETE, TrialState.FAIL)]
    for trial in sorted(finished, key=lambda trial: trial.number):
        attrs = trial.user_attrs
        complete = trial.state == TrialState.COMPLETE
        constraints = dict(trial.constraints)
        records.append(TrialRecord(
            number=len(records),
            batch=attrs["batch"],
            batch_seed=attrs["batch_seed"],
            params={parameter.name: trial.params[parameter.name] for parameter in space},
            objective=trial.value if complete else math.inf,
            constraints=constraints,
            feasible=complete and all(value <= 0 for value in constraints.values()),
            figures=attrs["figures"],
            error=attrs["error"],
        ))
    return records


def _frozen(record, distributions):
    """The record as an Optuna trial, complete or, for an error, failed."""
    attrs = {"batch": record.batch, "batch_seed": record.batch_seed, "figures": record.figures, "error": record.error}
    if record.error:
        return create_trial(state=TrialState.FAIL, params=record.params, distributions=distributions, user_attrs=attrs)
    return create_trial(value=record.objective, params=record.params, distributions=distributions,
                        user_attrs=attrs, constraints=record.constraints)


# evaluation

def _attempt(evaluate, params, folder):
    """Run one trial and return its outcome as plain data, so no exception has to cross the pool."""
    try:
        score = evaluate(dict(params), folder)
    except DesignError as error:
        return "error", str(error)
    except Exception as error:
        return "stop", f"{type(error).__name__}: {error}"
    if not isinstance(score, Score):
        return "stop", f"evaluate returned {type(score).__name__}, not a Score"
    try:
        objective = float(score.objective)
        constraints = {str(name): float(value) for name, value in score.constraints.items()}
        figures = {str(name): _plain(value) for name, value in score.figures.items()}
    except (TypeError, ValueError, AttributeError) as error:
        return "stop", f"evaluate returned an unreadable Score ({error})"
    if not all(math.isfinite(value) for value in (objective, *constraints.values())):
        return "error", "the objective or a constraint is not finite"
    return "done", (objective, constraints, figures)


def _plain(value):
    return value.item() if isinstance(value, np.generic) else value


def _evaluate_all(pool, evaluate, work):
    if pool is None:
        for _, params, folder in work:
            yield _attempt(evaluate, params, folder)
        return
    futures = [pool.submit(_attempt, evaluate, params, folder) for _, params, folder in work]
    for future in futures:
        yield future.result()


def _record(number, batch, seed, params, status, result):
    if status == "error":
        return TrialRecord(number, batch, seed, params, math.inf, {}, False, {}, result)
    objective, constraints, figures = result
    feasible = all(value <= 0 for value in constraints.values())
    return TrialRecord(number, batch, seed, params, objective, constraints, feasible, figures)


def _summary(records, batch, trials):
    feasible = [record.objective for record in records if record.feasible]
    best = f"best {min(feasible):.6g}" if feasible else "none feasible yet"
    batches = math.ceil(trials / batch)
    done = math.ceil(len(records) / batch)
    return f"batch {done} of {batches}: {len(records)} of {trials} trials, {best}, {len(feasible)} feasible"


# samplers

def _propose(method, space, history, seed, batch, count):
    """Parameters of the next `count` trials, from the told trials of whole batches alone."""
    sampler_seed = batch_seed(seed, len(history))
    if method == "pymoo":
        return _propose_pymoo(space, history, seed, batch, count)

    if method == "tpe":
        # one batch of random trials before the model, because the model changes only between batches
        sampler = optuna.samplers.TPESampler(seed=sampler_seed, n_startup_trials=batch, multivariate=True)
    else:
        sampler = optuna.samplers.RandomSampler(seed=sampler_seed)
    distributions = _distributions(space)
    study = optuna.create_study(sampler=sampler, direction="minimize")
    study.add_trials([_frozen(record, distributions) for record in history])
    asked = [study.ask(distributions) for _ in range(count)]
    return [{parameter.name: trial.params[parameter.name] for parameter in space} for trial in asked]


def _propose_pymoo(space, history, seed, batch, count):
    """Replay the told batches into a new genetic algorithm, then ask it for one more batch.

    The algorithm works on the unit cube and its random generator is replaced by the batch seed
    before every ask. Its single constraint is the total violation, and a failed trial is told
    as infinite objective and violation.
    """
    problem = Problem(n_var=len(space), n_obj=1, n_ieq_constr=1, xl=0.0, xu=1.0)
    algorithm = GA(pop_size=batch, n_offsprings=batch, eliminate_duplicates=True)
    algorithm.setup(problem, seed=seed, termination=("n_gen", 10**9))

    def ask(start):
        algorithm.random_state = np.random.default_rng(batch_seed(seed, start))
        population = algorithm.ask()
        if population is None or len(population) < batch:
            raise DesignError(f"pymoo could not make {batch} new designs after {start} trials")
        return population

    for start in range(0, len(history), batch):
        population = ask(start)
        told = history[start:start + batch]
        for record, x in zip(told, population.get("X")):
            if _decode(space, x) != record.params:
                raise DesignError(f"trial {record.number} does not repeat when the journal is replayed into pymoo")
        objective = np.array([[record.objective] for record in told])
        violation = np.array([[_violation(record)] for record in told])
        Evaluator().eval(StaticProblem(problem, F=objective, G=violation), population)
        algorithm.tell(infills=population)

    population = ask(len(history))
    return [_decode(space, x) for x in population.get("X")[:count]]


def _decode(space, x):
    params = {}
    for parameter, unit in zip(space, x):
        unit = min(max(float(unit), 0.0), 1.0)
        if parameter.log:
            value = math.exp(math.log(parameter.low) + unit * math.log(parameter.high / parameter.low))
        else:
            value = parameter.low + unit * (parameter.high - parameter.low)
        if parameter.step is not None:
            steps = round((value - parameter.low) / parameter.step)
            value = parameter.low + min(steps, round((parameter.high - parameter.low) / parameter.step)) * parameter.step
        params[parameter.name] = min(max(value, parameter.low), parameter.high)
    return params


def _violation(record):
    if record.error:
        return math.inf
    return sum(value for value in record.constraints.values() if value > 0)
