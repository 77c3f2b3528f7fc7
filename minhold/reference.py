import csv
import io
import json
import statistics

from . import devices, kits, netlist, ngspice, optimise, sizing

METHODS = {
    "equations": "equations only, equation (17) as printed",
    "typical": "typical only, least error at tt and 3.3 V",
    "yield": "yield only, margin in sigmas at 3.0 V",
    "both": "yield and corner error",
}
# the Monte Carlo columns, which the block's own SCORES follow
FIELDS = ("method", "trial", "samples", "passes", "wilson_low", "wilson_high", "mean_mv", "sigma_mv", "margin_z")
DOC = sizing.ROOT / "doc"
# the run's files in DOC, one set a kit
OUTPUTS = {"csv": "optimiser_{stem}_reference.csv", "trials": "optimiser_{stem}_trials.csv",
           "front": "optimiser_{stem}_front.png", "histogram": "optimiser_{stem}_histogram.png",
           "table": "optimiser_{stem}_reference.rst"}
OBJECTIVE_FIELDS = {"both": ("margin_z", "corner_error_mv"), "yield": ("margin_z",), "typical": ("typical_error_mv",)}
RECORD_FIELDS = ("samples", "passes", "failed", "wilson_low", "wilson_high", "fitted_yield", "mean_mv", "sigma_mv",
                 "high_mean_mv", "high_sigma_mv", "low_mean_mv", "low_sigma_mv")


class ReferenceError(ValueError):
    pass


def outputs(kit):
    """{kind: path} of the files that a reference run writes for a kit."""
    return {kind: DOC / name.format(stem=kits.stem(kit)) for kind, name in OUTPUTS.items()}


def fields(block):
    """Columns of the reference table: the Monte Carlo figures, then the block's scores."""
    return (*FIELDS, *(field for field, _, _ in block.SCORES))


def score(block, method, sizes, kit, result, workers, folder, progress=None):
    """One row of the table: the 3.0 V Monte Carlo of the confirmation seeds and the corner figures."""
    circuit = netlist.render(block.NAME, {"kit": kit, "devices": sizes})
    decks = block.score_decks(circuit, kit, method)
    found = dict(zip((deck.name[len(method) + 1:] for deck in decks), ngspice.run(decks, folder, workers, progress=progress)))
    low, high = result.interval
    return {"method": method, "samples": result.count, "passes": result.passes, "wilson_low": low,
            "wilson_high": high, "mean_mv": result.mean, "sigma_mv": result.sigma, "margin_z": result.margin,
            **block.scores(found, method, sizes)}


def write_csv(block, rows, command, run, path):
    text = io.StringIO()
    text.write(f"# written by `{command}`; run it again rather than edit this file\n")
    text.write(f"# run: {run}\n")
    writer = csv.DictWriter(text, fields(block), lineterminator="\n")
    writer.writeheader()
    for row in rows:
        missing = [field for field in fields(block) if field not in row]
        if missing:
            raise ReferenceError(f"the reference row of {row.get('method')} has no {', '.join(missing)}")
        writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in row.items()})
    path.write_text(text.getvalue())
    return path


def trial_fields(block, sizes):
    """Columns of the trials table: the trial, its point, objectives, constraints, Monte Carlo record, readings and
    sizes."""
    params = tuple(block.parameter_names())
    size_fields = tuple(f"{name}_{key}" for name, size in sizes.items() for key in size)
    return ("study", "trial", "state", "group", *params, "margin_z", "corner_error_mv", "typical_error_mv",
            *(f"past_{name}" for name in block.CONSTRAINTS), "feasible", *(f"mc_{name}" for name in RECORD_FIELDS),
            *(f"reading_{corner}_mv" for corner in ("tt", "ss_hot", "ff_cold")), "reason", *size_fields)


def trial_rows(block, studies, corner_limit):
    """One row a finished trial of each study, in study and trial order."""
    rows = []
    for objective, study in studies.items():
        group = {}
        if objective == "both":
            group = {trial.number: number for number, trial in optimise.groups(optimise.finished(study), corner_limit)}
        for trial in study.get_trials(deepcopy=False):
            row = {"study": objective, "trial": trial.number, "state": trial.state.name,
                   "group": group.get(trial.number, "")}
            row.update(trial.params)
            if trial.values is not None:
                row.update(zip(OBJECTIVE_FIELDS[objective], trial.values))
            constraints = trial.user_attrs.get("constraints")
            if constraints is not None:
                row.update({f"past_{name}": value for name, value in zip(block.CONSTRAINTS, constraints)})
                row["feasible"] = int(optimise.feasible(trial))
            record = trial.user_attrs.get("montecarlo") or {}
            row.update({f"mc_{name}": record[name] for name in RECORD_FIELDS if name in record})
            row.update({f"reading_{corner}_mv": value for corner, value in trial.user_attrs.get("readings", {}).items()})
            row["reason"] = trial.user_attrs.get("reason", "")
            if "sizes" in trial.user_attrs:
                row.update({f"{name}_{key}": value for name, size in optimise.sizes_of(trial).items()
                            for key, value in size.items()})
            rows.append(row)
    return rows


def write_trials(block, studies, sizes, command, corner_limit, path):
    """Every trial of the studies as CSV, so that each trial-level figure of the Optimiser document can be checked;
    sizes, the equations' point, names the size columns."""
    text = io.StringIO()
    text.write(f"# written by `{command}` from the study storage; run it again rather than edit this file\n")
    writer = csv.DictWriter(text, trial_fields(block, sizes), lineterminator="\n", extrasaction="raise")
    writer.writeheader()
    for row in trial_rows(block, studies, corner_limit):
        writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in row.items()})
    path.write_text(text.getvalue())
    return path


def read_csv(block, path):
    return sizing.read_rows(path, fields(block), ReferenceError, "reference table", "; run minhold reference",
                            comments=2)


def plot_front(trials, chosen, path):
    """Corner error against the margin in sigmas of every feasible trial of the two-objective study."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    pool = [trial for trial in trials if optimise.feasible(trial)]
    if not pool:
        raise ReferenceError("the two-objective study has no feasible trial to plot")
    best = optimise.front(trials)
    figure, axes = pyplot.subplots(figsize=(5.0, 3.4), dpi=100)
    axes.scatter([trial.values[0] for trial in pool], [trial.values[1] for trial in pool], s=10, color="0.7",
                 label="feasible trials")
    axes.plot([trial.values[0] for trial in best], [trial.values[1] for trial in best], "o-", ms=4,
              color="tab:blue", label="front")
    if chosen is not None:
        axes.plot([chosen.values[0]], [chosen.values[1]], "*", ms=12, color="tab:red", label="accepted")
    axes.set_xlabel("margin at 3.0 V (sigma)")
    axes.set_ylabel("larger |error| at ss_hot, ff_cold (mV)")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)
    return path


def plot_histograms(block, results, path):
    """The 3.0 V worst reading of each sample, one panel a method."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    every = [value for result in results.values() for value in result.worsts]
    low = min(min(every), -block.YIELD_LIMIT) - 5
    high = max(max(every), block.YIELD_LIMIT) + 5
    bins = [low + (high - low) * step / 60 for step in range(61)]
    figure, panels = pyplot.subplots(len(results), 1, figsize=(5.0, 1.3 * len(results) + 0.6), dpi=100, sharex=True,
                                     squeeze=False)
    panels = panels[:, 0]
    for axes, (method, result) in zip(panels, results.items()):
        axes.hist(result.worsts, bins=bins, color="tab:blue")
        axes.axvline(-block.YIELD_LIMIT, color="tab:red", lw=1)
        axes.axvline(block.YIELD_LIMIT, color="tab:red", lw=1)
        axes.set_ylabel(method, fontsize=8)
        axes.text(0.01, 0.8, f"mean {statistics.fmean(result.worsts):.1f} mV, sigma {statistics.stdev(result.worsts):.1f} mV",
                  transform=axes.transAxes, fontsize=7)
    panels[-1].set_xlabel("worst reading at tt, 3.0 V (mV)")
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)
    return path


def margin_of(result):
    return "" if result.margin_or_none is None else f", margin {result.margin:.2f} sigma"


def table(block, rows, command, run, path, tried=(), where="schematic", figures=("front.png", "histogram.png")):
    """The reference table as reStructuredText, with the two figures."""
    heads = ("Method", "Yield at 3.0 V (Wilson 95 %)", "Mean mV", "Sigma mV", "Margin sigma",
             *(head for _, head, _ in block.SCORES))
    lines = [f".. written by `{command}` on {run}; run it again rather than edit this file", "",
             ".. list-table::", "   :header-rows: 1", ""]
    lines.append("   * - " + "\n     - ".join(heads))
    for row in rows:
        cells = [f"{METHODS[row['method']]}" + (f" (trial {row['trial']})" if row.get("trial") not in (None, "") else ""),
                 f"{row['passes']} of {row['samples']} ({float(row['wilson_low']):.3f} to {float(row['wilson_high']):.3f})",
                 *(f"{float(row[key]):.1f}" for key in ("mean_mv", "sigma_mv")), f"{float(row['margin_z']):.2f}",
                 *(f"{float(row[field]):{form}}" for field, _, form in block.SCORES)]
        lines.append("   * - " + "\n     - ".join(cells))
    if tried:
        lines += ["", f"Trials taken in turn, in the order of acceptance, each confirmed on its {where}:", ""]
        for trial, result in tried:
            if isinstance(result, optimise.Refused):
                lines.append(f"- trial {trial.number}, margin {trial.values[0]:.2f} sigma and corner error "
                             f"{trial.values[1]:.1f} mV in the study: {result}")
                continue
            low, high = result.interval
            stopped = ", stopped once it could no longer pass" if result.stopped else ""
            lines.append(f"- trial {trial.number}, margin {trial.values[0]:.2f} sigma and corner error "
                         f"{trial.values[1]:.1f} mV in the study: {result.passes} "
                         f"of {result.count} passes (Wilson {low:.3f} to {high:.3f}){stopped}{margin_of(result)}")
    lines += ["", f".. figure:: {figures[0]}", "",
              "   Corner error against the margin at 3.0 V of the two-objective study's feasible trials.", "",
              f".. figure:: {figures[1]}", "",
              "   The worst reading of each of the 300 samples at tt and 3.0 V, for each method.", ""]
    path.write_text("\n".join(lines))
    return path


def run_all(block, kit, trials, samples, seed, url, workers, command, run, progress=print):
    """The three studies and the equations' point, each scored on the confirmation seeds and at the corners and
    crossings; the two-objective study's front goes through acceptance, and the accepted point replaces the sizing."""
    fits, resistors = devices.load_fits(kit.name), devices.load_resistors(kit.name)
    base = block.equations_point(kit, fits, resistors)
    studies = {objective: optimise.run_study(block, objective, base, fits, resistors, kit, trials, samples, seed, url,
                                             workers, progress) for objective in ("typical", "yield", "both")}
    chosen, accepted, tried = optimise.accept_study(block, studies["both"], kit, workers, progress)
    if chosen is None:
        refused = "; ".join(f"trial {trial.number}: {result}" if isinstance(result, optimise.Refused) else
                            f"trial {trial.number}: {result.passes} of {result.count} passes" for trial, result in tried)
        raise ReferenceError(f"no feasible trial of {studies['both'].study_name} passed its confirmation ({refused})")
    picks = {"typical": optimise.best(optimise.finished(studies["typical"]), "minimize"),
             "yield": optimise.best(optimise.finished(studies["yield"]), "maximize")}
    for method, trial in picks.items():
        if trial is None:
            raise ReferenceError(f"the {method} study has no feasible trial")
    points = {"equations": (None, block.equations_sizes(base)),
              **{method: (trial, optimise.sizes_of(trial)) for method, trial in picks.items()},
              "both": (chosen, optimise.sizes_of(chosen))}

    # every method is scored on the schematic, the accepted point too, whose confirmation stands in the tried list
    rows, results = [], {}
    folder = sizing.ROOT / "build" / "runs" / "reference" / kit.stem
    for method, (trial, sizes) in points.items():
        result = optimise.confirm(block, sizes, kit.name, workers, folder / method, progress, f"score of {method}",
                                  stop=False)
        results[method] = result
        rows.append({**score(block, method, sizes, kit.name, result, workers, folder / method, progress),
                     "trial": "" if trial is None else trial.number})

    files = outputs(kit.name)
    write_csv(block, rows, command, run, files["csv"])
    write_trials(block, studies, base.sizes, command, optimise.corner_limit(block, kit.name), files["trials"])
    table(block, rows, command, run, files["table"], tried, optimise.confirmed_on(kit.name),
          (files["front"].name, files["histogram"].name))
    plot_front(optimise.finished(studies["both"]), chosen, files["front"])
    plot_histograms(block, results, files["histogram"])
    study = optimise.Study(block, studies["both"], url, seed, trials, samples, kit.name)
    path = optimise.write_sizing(base, chosen, accepted, study, kit, fits, resistors, command)
    return rows, tried, path


def stored_trials(block, kit, samples, seed, url, command):
    """The trials table written again from the three stored studies of a reference run."""
    studies = {objective: optimise.open_study(block, kit.name, objective, seed, samples, url, create=False)
               for objective in ("typical", "yield", "both")}
    drawn = studies["both"].user_attrs.get("base")
    if drawn is None:
        raise ReferenceError(f"study {studies['both'].study_name} records no equations' point")
    return write_trials(block, studies, json.loads(drawn), command, optimise.corner_limit(block, kit.name),
                        outputs(kit.name)["trials"])
