import contextlib
import fcntl
import json
import os
import shutil
import subprocess
import uuid
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy
import optuna

from . import area, kits, montecarlo, netlist, ngspice, sizing, spec

OBJECTIVES = {
    "both": ("maximize", "minimize"),
    "yield": ("maximize",),
    "typical": ("minimize",),
}

# what a row that gave no value counts past its limit
NO_VALUE = 1000.0
CONFIRM_SAMPLES = 300
CONFIRM_PASSES = 293
# candidates that acceptance takes in turn at most
CANDIDATES = 20
# acceptance: the corner row met with this much to spare comes first, and a margin of this many sigmas or more is
# taken as enough, because the study's margin from 32 samples has a standard error of about 0.5
CORNER_SPARE_MV = 5.0
ENOUGH_Z = 5.0
# what a trial without a margin scores
NO_MARGIN = -NO_VALUE
STARTUP_TRIALS = 12
HEARTBEAT = 20


class OptimiseError(ValueError):
    pass


# storage

def default_storage(block, kit):
    return sizing.ROOT / "build" / "optimise" / f"{block.NAME}_{kits.stem(kit)}.db"


def sqlite_file(url):
    return Path(url[len("sqlite:///"):]) if url.startswith("sqlite:///") else None


@contextlib.contextmanager
def one_at_a_time(url):
    """Holds an exclusive lock on a side file of an SQLite storage. Optuna creates the tables of a new file without
    a lock, and a new study's first trial is put in by whichever process finds none, so several processes that
    start on one file at once collide. Other storages are not locked."""
    path = sqlite_file(url)
    if path is None:
        yield
        return
    with open(f"{path}.lock", "a") as side:
        fcntl.flock(side, fcntl.LOCK_EX)
        yield


def storage_url(block, kit, url):
    return url or f"sqlite:///{default_storage(block, kit)}"


def storage(block, kit, url=None, must_exist=False):
    """The study storage: an SQLite file under build/ unless a URL is given."""
    if url is None and not must_exist:
        default_storage(block, kit).parent.mkdir(parents=True, exist_ok=True)
    url = storage_url(block, kit, url)
    path = sqlite_file(url)
    if path:
        if must_exist and not path.exists():
            raise OptimiseError(f"storage {url}: no study file {path}")
        if not path.parent.is_dir():
            raise OptimiseError(f"storage {url}: no folder {path.parent} for the study file")
        if path.exists() and path.stat().st_size and not path.read_bytes()[:16] == b"SQLite format 3\x00":
            raise OptimiseError(f"storage {url}: {path} is not an SQLite study file")
    with warnings.catch_warnings(), one_at_a_time(url):
        warnings.simplefilter("ignore", optuna.exceptions.ExperimentalWarning)
        try:
            return optuna.storages.RDBStorage(url, heartbeat_interval=HEARTBEAT, grace_period=3 * HEARTBEAT)
        except Exception as error:
            # sqlalchemy and the database drivers raise their own kinds, and every one of them means no storage
            raise OptimiseError(f"storage {url}: {type(error).__name__}: {str(error).splitlines()[0]}") from None


def study_name(block, kit, objective, seed, samples):
    return f"{block.NAME}_{kits.stem(kit)}_{objective}_seed{seed}_samples{samples}"


class TrialSeeded(optuna.samplers.TPESampler):
    """TPE whose random state is set from the study's seed and the trial's number before each trial. An unbroken
    study then repeats itself, and two processes on one storage draw different points."""

    def __init__(self, seed, **options):
        super().__init__(seed=seed, **options)
        self.study_seed = seed

    def before_trial(self, study, trial):
        super().before_trial(study, trial)
        state = int(numpy.random.SeedSequence([self.study_seed, trial.number]).generate_state(1)[0])
        try:
            self._rng.rng.seed(state)
            self._random_sampler._rng.rng.seed(state ^ 0x5EED)
        except AttributeError:
            raise OptimiseError(f"Optuna {optuna.__version__} keeps its sampler's random state elsewhere") from None


def open_study(block, kit, objective, seed, samples, url=None, create=True):
    if objective not in OBJECTIVES:
        raise OptimiseError(f"unknown objective {objective!r}: one of {', '.join(OBJECTIVES)}")
    name = study_name(block, kit, objective, seed, samples)
    store = storage(block, kit, url, must_exist=not create)
    sampler = TrialSeeded(seed, n_startup_trials=STARTUP_TRIALS, multivariate=True)
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", optuna.exceptions.ExperimentalWarning)
        if not create:
            try:
                return optuna.load_study(study_name=name, storage=store, sampler=sampler)
            except KeyError:
                raise OptimiseError(f"no study {name} in {url or default_storage(block, kit)}") from None
        return optuna.create_study(study_name=name, storage=store, sampler=sampler, load_if_exists=True,
                                   directions=list(OBJECTIVES[objective]))


# rows and objectives

def past(value, row, margin=0.0):
    """How far value lies outside the row's bounds, each drawn in by margin; negative inside."""
    found = []
    if "max" in row:
        found.append(value - (spec.bound(row, "max") - margin))
    if "min" in row:
        found.append((spec.bound(row, "min") + margin) - value)
    if not found:
        raise OptimiseError(f"row {row.get('name')} has neither min nor max")
    return max(found)


def corner_error(readings):
    """(corner, error) of the larger magnitude among the extreme corners' worst readings."""
    if not readings:
        raise OptimiseError("no corner readings")
    name = max(readings, key=lambda corner: abs(readings[corner]))
    return name, readings[name]


@dataclass
class Evaluation:
    sizes: dict
    constraints: dict
    readings: dict
    batch: montecarlo.Result = None
    reason: str = ""

    @property
    def feasible(self):
        return all(value <= 0 for value in self.constraints.values())

    @property
    def corner(self):
        return corner_error({name: self.readings[name] for name in ("ss_hot", "ff_cold") if name in self.readings})

    @property
    def margin(self):
        """The margin in sigmas at 3.0 V, NO_MARGIN where the batch is missing or gave none."""
        try:
            return self.batch.margin if self.batch else NO_MARGIN
        except montecarlo.MonteCarloError:
            return NO_MARGIN

    def values(self, objective):
        """The study's objectives: the margin in sigmas at 3.0 V, the larger |error| of the extreme corners, or
        |error| at tt and 3.3 V."""
        corner = abs(self.corner[1]) if {"ss_hot", "ff_cold"} <= set(self.readings) else NO_VALUE
        typical = abs(self.readings["tt"]) if "tt" in self.readings else NO_VALUE
        return {"both": (self.margin, corner), "yield": (self.margin,), "typical": (typical,)}[objective]


def evaluate(block, sizes, kit, rows, objective, seeds, workers=None, folder="build/runs/optimise", progress=print):
    """Constraints and readings of one point; the Monte Carlo runs only where the objective needs it and every
    constraint holds."""
    circuit = netlist.render(block.NAME, {"kit": kit, "devices": sizes})
    decks = block.corner_decks(circuit, kit, rows)
    figures = {}
    for deck, found in zip(decks, ngspice.run(decks, folder, workers, keep_errors=True)):
        figures[deck.name] = {} if isinstance(found, ngspice.RunError) else found
    found = Evaluation(sizes, block.judge(figures, rows, block.area(sizes)), block.readings(figures, kit))
    if objective != "typical" and found.feasible:
        corner = spec.at(spec.sign_off_corners(block.NAME, kit)[0], rows["yield_3v0"])
        found.batch = montecarlo.run(block, circuit, block.STUDY_BENCH, corner, seeds, block.YIELD_LIMIT, kit=kit,
                                     folder=f"{folder}/montecarlo", workers=workers, progress=progress)
    return found


# the study

def record(block, trial, session, found):
    trial.set_user_attr("process", os.getpid())
    trial.set_user_attr("session", session)
    trial.set_user_attr("sizes", json.dumps(found.sizes))
    trial.set_user_attr("constraints", [float(found.constraints[name]) for name in block.CONSTRAINTS])
    for name in block.CONSTRAINTS:
        trial.set_constraint(name, found.constraints[name])
    trial.set_user_attr("readings", {name: round(value, 4) for name, value in found.readings.items()})
    if found.reason:
        trial.set_user_attr("reason", found.reason)
    if found.batch:
        trial.set_user_attr("montecarlo", found.batch.record())


def objective_of(block, objective, base, fits, resistors, kit, samples, workers, folder, progress=print,
                 session=""):
    rows = spec.rows(spec.configuration(block.NAME, kit.name))
    seeds = montecarlo.study_seeds(samples)

    def run(trial):
        params = block.suggest(trial, kit)
        try:
            sizes = block.candidate(base, params, fits, resistors, kit)
        except (block.DesignError, sizing.SizingError) as error:
            found = Evaluation({}, dict.fromkeys(block.CONSTRAINTS, 0.0) | {"equations": NO_VALUE}, {},
                               reason=str(error))
        else:
            found = evaluate(block, sizes, kit.name, rows, objective, seeds, workers, folder, progress)
        record(block, trial, session, found)
        values = found.values(objective)
        if progress:
            state = "feasible" if found.feasible else "infeasible: " + ", ".join(
                name for name in block.CONSTRAINTS if found.constraints[name] > 0)
            progress(f"trial {trial.number}: {', '.join(f'{value:.4g}' for value in values)} ({state})")
        return values if len(values) > 1 else values[0]

    return run


def optimise(study, run, trials):
    """Trials until the study holds trials finished or running ones, so that several processes share one count."""
    if not isinstance(trials, int) or trials < 0:
        raise OptimiseError(f"trial count {trials!r} is not a whole number")
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", optuna.exceptions.ExperimentalWarning)
        optuna.logging.set_verbosity(optuna.logging.WARNING)
        while True:
            optuna.storages.fail_stale_trials(study)
            states = [trial.state for trial in study.get_trials(deepcopy=False)]
            if states.count(optuna.trial.TrialState.COMPLETE) + states.count(optuna.trial.TrialState.RUNNING) >= trials:
                return study
            study.optimize(run, n_trials=1, catch=())


def finished(study):
    return [trial for trial in study.get_trials(deepcopy=False) if trial.state == optuna.trial.TrialState.COMPLETE]


def feasible(trial):
    return all(value <= 0 for value in trial.user_attrs["constraints"])


def front(trials):
    """The feasible trials that no other feasible one beats in both margin and corner error, least corner error
    first."""
    pool = [trial for trial in trials if feasible(trial)]

    def beaten(one):
        return any(other.values[0] >= one.values[0] and other.values[1] <= one.values[1] and other.values != one.values
                   for other in pool)

    return sorted((trial for trial in pool if not beaten(trial)), key=lambda trial: (trial.values[1], trial.number))


def best(trials, direction):
    pool = [trial for trial in trials if feasible(trial)]
    if not pool:
        return None
    key = (lambda trial: (-trial.values[0], trial.number)) if direction == "maximize" else (
        lambda trial: (trial.values[0], trial.number))
    return min(pool, key=key)


def sizes_of(trial):
    return json.loads(trial.user_attrs["sizes"])


# acceptance

def groups(trials, corner_limit):
    """The feasible trials of a two-objective study in the order they are confirmed, each with its group: 1, the
    corner row met with CORNER_SPARE_MV to spare, by margin; 2, a margin of ENOUGH_Z or more, taken as equal, by
    corner error; 3, the rest, by margin."""
    pool = [trial for trial in trials if feasible(trial)]
    first = [trial for trial in pool if trial.values[1] <= corner_limit - CORNER_SPARE_MV]
    second = [trial for trial in pool if trial not in first and trial.values[0] >= ENOUGH_Z]
    third = [trial for trial in pool if trial not in first and trial not in second]
    by_margin = lambda trial: (-trial.values[0], trial.number)
    return ([(1, trial) for trial in sorted(first, key=by_margin)]
            + [(2, trial) for trial in sorted(second, key=lambda trial: (trial.values[1], trial.number))]
            + [(3, trial) for trial in sorted(third, key=by_margin)])


@dataclass(frozen=True)
class Refused:
    """A candidate that missed a binding row on its extracted layout, with how far past each row it lay."""

    constraints: dict

    @property
    def missed(self):
        return [name for name, value in self.constraints.items() if value > 0]

    def __str__(self):
        return "refused on its extracted layout: " + ", ".join(
            f"{name} gave no value" if self.constraints[name] >= NO_VALUE else f"{name} {self.constraints[name]:.3g} past"
            for name in self.missed)


# a refusal is recorded on the study under its trial's number, because Optuna writes nothing to a finished trial
REFUSED = "refused_trial_{}"


def stored_refusal(block, study, trial):
    """The refusal that an earlier acceptance stored for trial, or None."""
    key = REFUSED.format(trial.number)
    if key not in study.user_attrs:
        return None
    found = study.user_attrs[key]
    if (not isinstance(found, dict) or sorted(found) != sorted(block.CONSTRAINTS)
            or not all(sizing.is_number(value) for value in found.values())
            or not any(value > 0 for value in found.values())):
        raise OptimiseError(f"study {study.study_name}: the stored refusal {key} is garbled: {found!r}")
    return Refused(found)


def extracted(block, sizes, kit, folder, workers=None, progress=print):
    """{constraint: how far past its row} of a candidate on the netlist extracted from its own layout, at the
    specification's own limits, and that netlist; Magic draws it and signoff extracts it, each in folder."""
    table = kits.get(kit)
    if not table.magicrc:
        raise OptimiseError(f"kit {kit} names no Magic rc file, so no layout of {block.NAME} can be drawn")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    data = {"kit": kit, "devices": sizes}
    views = folder / "netlist" / kit
    views.mkdir(parents=True)
    name = block.NAME
    (views / f"{name}.spice").write_text(netlist.render(name, data))
    (views / f"{name}_sizes.tcl").write_text(netlist.layout_dict(name, data))
    gds = folder / "gds" / f"{name}.gds"
    gds.parent.mkdir()
    steps = [(["magic", "-dnull", "-noconsole", "-rcfile", str(table.root.parent / table.magicrc),
               f"layout/{kit}/{name}.tcl"],
              dict(SIZES=str(views / f"{name}_sizes.tcl"), GDS=str(gds))),
             (["signoff", "extract", sizing.shown(spec.configuration(name, kit)), name, "-D",
               f"views={folder.resolve()}", "--to", str(folder / "extracted"), "--out", str(folder / "signoff")]
              + (["-j", str(workers)] if workers else []), {})]
    for command, environment in steps:
        try:
            done = subprocess.run(command, cwd=sizing.ROOT, env=dict(os.environ, **environment),
                                  stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise OptimiseError(f"{command[0]} for {folder}: {error}") from None
        if done.returncode:
            tail = (done.stdout + done.stderr).strip().split("\n")[-1]
            raise OptimiseError(f"{command[0]} for {folder} exited {done.returncode}: {tail}")

    rows = spec.rows(spec.configuration(name, kit))
    circuit = (folder / "extracted" / f"{name}.spice").read_text()
    figures = {}
    decks = block.corner_decks(circuit, kit, rows, capture=block.CONFIRM_BENCH)

    # a measure without a value misses its row, as it does in sign-off, while a run that broke stops acceptance
    for deck, found in zip(decks, ngspice.run(decks, folder / "runs", workers, keep_errors=True)):
        if isinstance(found, ngspice.RunError) and not isinstance(found, ngspice.MeasureError):
            raise OptimiseError(f"the extracted check of {folder.name} could not run: {found}")
        figures[deck.name] = {} if isinstance(found, ngspice.RunError) else found
    found = block.judge(figures, rows, area.drawn(gds, name), margins=False, capture=block.CONFIRM_BENCH)
    if progress:
        progress(f"{folder.name}: extracted check " + (", ".join(f"{name} {value:+.3g}" for name, value in
                                                                 found.items())))
    return found, circuit


def passes_confirmation(result):
    if isinstance(result, Refused):
        return False
    if result.count < CONFIRM_SAMPLES and not result.stopped:
        raise OptimiseError(f"a confirmation of {result.count} samples, not {CONFIRM_SAMPLES}")
    return result.passes >= CONFIRM_PASSES


def confirm(block, sizes, kit, workers=None, folder="build/runs/confirm", progress=print, label="confirmation",
            stop=True, circuit=None):
    """The block's confirmation bench at tt and 3.0 V on seeds that no study uses, on circuit or else the schematic,
    stopped once it can't pass unless stop is false, as the reference run scores every method on all of them."""
    rows = spec.rows(spec.configuration(block.NAME, kit))
    circuit = circuit or netlist.render(block.NAME, {"kit": kit, "devices": sizes})
    return montecarlo.run(block, circuit, block.CONFIRM_BENCH,
                          spec.at(spec.sign_off_corners(block.NAME, kit)[0], rows["yield_3v0"]),
                          montecarlo.confirm_seeds(CONFIRM_SAMPLES), block.YIELD_LIMIT, kit=kit, folder=folder,
                          workers=workers, fails_allowed=CONFIRM_SAMPLES - CONFIRM_PASSES if stop else None,
                          label=label, progress=progress)


def accept(points, run_confirmation):
    """The first of the first CANDIDATES points, in their order, whose confirmation passes, its result, and every
    (point, result) tried; (None, None, tried) where none passes."""
    tried = []
    for point in points[:CANDIDATES]:
        result = run_confirmation(point)
        tried.append((point, result))
        if passes_confirmation(result):
            return point, result, tried
    return None, None, tried


@dataclass(frozen=True)
class Study:
    """A finished study as the sizing file names it, with the block's search module."""

    block: object
    study: object
    url: str
    seed: int
    trials: int
    samples: int
    kit: str


def refresh(block, kit, fits, resistors, command, fingers=None):
    """Rewrites the point of the committed optimised sizing from the current fits and area estimate, and the sizes
    that the block derives from the others, record unchanged, as after minhold characterise has fitted its
    transistors at their own widths; fingers, a {transistor: count} table, first draws those transistors with that
    many fingers of their own width, and the sizing file records the change beside the trial's own count."""
    path = sizing.path_of(block.NAME, kit.name)
    data = sizing.load(path, block.NAME, getattr(block, "DERIVED", ()))
    if not data.get("optimiser"):
        raise OptimiseError(f"{sizing.shown(path)} holds no optimised sizing; run minhold size {block.NAME} --kit "
                            f"{kit.name} to size it again")
    old = data.get("point", {})
    offsets = {name: old.get(name) for name in block.OFFSETS}
    if not all(sizing.is_number(value) for value in [*offsets.values(), old.get("target_mv")]):
        raise OptimiseError(f"{sizing.shown(path)}: the point has no offsets or aim to keep")
    sizes = {name: dict(size) for name, size in data["devices"].items()}
    header = [line for line in sizing.header(path) if not line.startswith("point refreshed by")]
    repair = dict(data.get("repair", {}))
    if fingers:
        for name, count in fingers.items():
            if "nf" not in sizes.get(name, {}):
                raise OptimiseError(f"{sizing.shown(path)}: {name} is no transistor of the sizing")
            if isinstance(count, bool) or not isinstance(count, int) or count < 1:
                raise OptimiseError(f"{name}: {count!r} is not a finger count")
            repair.setdefault(f"{name}_trial_fingers", sizes[name]["nf"])
            sizes[name] = sizing.fingers(sizes[name], count)
            repair[f"{name}_fingers"] = count
    derived = block.derived(sizes, fits, resistors) if hasattr(block, "derived") else sizes
    changed = [name for name in derived if derived[name] != sizes.get(name)]
    if fingers or changed:
        data["repair"] = dict(repair, derived=", ".join(getattr(block, "DERIVED", ())), command=command)
    sizes = derived
    data["devices"] = sizes
    data["point"] = block.point_of(sizes, fits, resistors, offsets, old["target_mv"])
    data["header"] = header + [f"point refreshed by `{command}` from designs/fits/{kit.stem}.toml"]
    return sizing.replace(path, data)


def write_sizing(base, chosen, result, run, kit, fits, resistors, command):
    """Replaces the sizing file by an accepted trial, with the equations' figures for it and the study's record."""
    block = run.block
    path = sizing.path_of(block.NAME, kit.name)
    sizes = sizes_of(chosen)
    point = block.point_of(sizes, fits, resistors, base.offsets, base.target + sum(base.offsets.values()))
    data = {"header": [f"written by `{command}` from designs/fits/{kit.stem}.toml; the netlist and the layout read it",
                       *notes(run, chosen, result), *block.POINT_NOTES],
            "block": block.NAME, "kit": kit.name, "command": command,
            "point": point,
            "reference": block.reference_sizes(base),
            "optimiser": summary(run, chosen, result),
            "devices": sizes}
    return sizing.replace(path, data)


def history(study):
    """How a study ran, as the sizing file and the reference table say."""
    trials = study.get_trials(deepcopy=False)
    sessions = {trial.user_attrs.get("session") for trial in trials}
    stopped = sum(trial.state != optuna.trial.TrialState.COMPLETE for trial in trials)
    if len(sessions) == 1 and not stopped:
        return "unbroken, in one run"
    return f"in {len(sessions)} runs or resumptions, with {stopped} trial(s) stopped or failed"


def run_study(block, objective, base, fits, resistors, kit, trials, samples, seed, url=None, workers=None,
              progress=print):
    """Creates or resumes one study and runs it to trials finished ones."""
    study = open_study(block, kit.name, objective, seed, samples, url)
    drawn = json.dumps(base.sizes, sort_keys=True)
    with one_at_a_time(storage_url(block, kit.name, url)):
        if study.user_attrs.get("base", drawn) != drawn:
            raise OptimiseError(f"study {study.study_name} was started from another equations' point; the fits or "
                                "the sizing changed since, so give it another seed or storage")
        study.set_user_attr("base", drawn)
        if not study.user_attrs.get("started"):
            study.set_user_attr("started", True)
            study.enqueue_trial(block.start(base))
    # each run has a folder of its own, as the processes that share a study would remove each other's decks
    session = uuid.uuid4().hex[:12]
    folder = sizing.ROOT / "build" / "runs" / "optimise" / kit.stem / objective / session
    optimise(study, objective_of(block, objective, base, fits, resistors, kit, samples, workers, folder, progress,
                                 session), trials)
    return study


def corner_limit(block, kit):
    """The bound of the stretch corner row, which holds on both sides."""
    row = spec.rows(spec.configuration(block.NAME, kit)).get("corner_error")
    if row is None:
        raise OptimiseError(f"{spec.configuration(block.NAME, kit)} has no corner_error row")
    low, high = -spec.bound(row, "min"), spec.bound(row, "max")
    if low != high:
        raise OptimiseError(f"the corner row is bounded at {-low:g} and {high:g} mV, not symmetrically")
    return high


def accept_study(block, study, kit, workers=None, progress=print):
    """The accepted trial of a two-objective study, its confirmation and every (trial, confirmation) tried, the
    trials taken in the order of groups."""
    folder = sizing.ROOT / "build" / "runs" / "confirm" / kit.stem
    order = groups(finished(study), corner_limit(block, kit.name))
    group = {trial.number: number for number, trial in order}

    # a kit with a layout confirms on the netlist extracted from the candidate's own layout, as sign-off judges it
    def run_confirmation(trial):
        label = f"confirmation of trial {trial.number} (group {group[trial.number]})"
        if not kit.layout:
            return confirm(block, sizes_of(trial), kit.name, workers, folder, progress, label)
        earlier = stored_refusal(block, study, trial)
        if earlier:
            if progress:
                progress(f"trial {trial.number}: {earlier}, as an earlier acceptance stored it")
            return earlier
        found, circuit = extracted(block, sizes_of(trial), kit.name, folder / f"trial_{trial.number}", workers,
                                   progress)
        if any(value > 0 for value in found.values()):
            study.set_user_attr(REFUSED.format(trial.number), {name: float(value) for name, value in found.items()})
            return Refused(found)
        return confirm(block, sizes_of(trial), kit.name, workers, folder, progress, label, circuit=circuit)

    return accept([trial for _, trial in order], run_confirmation)


def summary(run, chosen, result):
    """The optimiser table of the sizing file: the study, its seed, the point chosen and its confirmation."""
    low, high = result.interval
    seeds = montecarlo.confirm_seeds(CONFIRM_SAMPLES)
    group = {trial.number: number for number, trial in groups(finished(run.study), corner_limit(run.block, run.kit))}
    return {"study": run.study.study_name, "storage": run.url or sizing.shown(default_storage(run.block, run.kit)),
            "seed": run.seed,
            "trials": run.trials, "samples": run.samples, "history": history(run.study),
            "optuna": optuna.__version__, "trial": chosen.number, "group": group[chosen.number],
            "margin_z": round(chosen.values[0], 4),
            "fitted_yield": round(chosen.user_attrs["montecarlo"]["fitted_yield"], 6),
            "corner_error_mv": round(chosen.values[1], 3),
            "confirmed_passes": result.passes, "confirmed_samples": result.count, "wilson_low": round(low, 4),
            "wilson_high": round(high, 4), "confirmation_seeds": f"{seeds[0]} to {seeds[-1]}",
            "confirmation_bench": f"{run.block.CONFIRM_BENCH}, {confirmed_on(run.kit)}, tt, 3.0 V",
            **({"derived": ", ".join(run.block.DERIVED)} if getattr(run.block, "DERIVED", ()) else {}),
            **({} if result.margin_or_none is None else {"confirmed_margin_z": round(result.margin, 4)})}


def confirmed_on(kit):
    return "extracted netlist" if kits.get(kit).layout else "schematic"


def notes(run, chosen, result):
    """The optimiser table in words, for the sizing file's header."""
    record = summary(run, chosen, result)
    return [f"optimiser: study {record['study']} in {record['storage']}, sampler seed {record['seed']},",
            f"{record['trials']} trials of {record['samples']} samples, run {record['history']}, Optuna",
            f"{record['optuna']}; the point is trial {record['trial']}, group {record['group']} of the acceptance,",
            f"margin {chosen.values[0]:.2f} sigma and corner error {chosen.values[1]:.1f} mV in the study;",
            f"confirmation: {record['confirmed_passes']} of {record['confirmed_samples']} passes (Wilson "
            f"{record['wilson_low']:.3f} to {record['wilson_high']:.3f})"
            + (f", margin {record['confirmed_margin_z']:.2f} sigma," if "confirmed_margin_z" in record else "")
            + " on seeds",
            f"{record['confirmation_seeds']}, full {run.block.CONFIRM_BENCH} bench on the {confirmed_on(run.kit)} at "
            "tt and 3.0 V"]
