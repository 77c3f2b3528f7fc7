import csv
import io
import json
from dataclasses import dataclass

import optuna
import pytest

from minhold import blocks, kits, montecarlo, optimise, reference
from minhold.blocks.detector import equations

KIT = kits.get("sky130")
DETECTOR = blocks.get("detector")
SIZES = {"MN1": {"w": 4.0, "l": 1.0, "nf": 2}, "C": {"w": 20.5, "l": 20.5, "m": 2}, "R": {"l": 120.0, "segments": 4}}
CROSSING_HEADS = ["ss_cold mV", "ff_hot mV", "ss_hot_low mV", "ff_cold_high mV", "tt_hot mV", "tt_cold mV"]
HEADS = ["Method", "Yield at 3.0 V (Wilson 95 %)", "Mean mV", "Sigma mV", "Margin sigma", "tt mV", "ss_hot mV",
         "ff_cold mV", *CROSSING_HEADS, "Acquisition ss_hot us", "Current ff_cold uA", "Area um2"]
HEADER = ("method,trial,samples,passes,wilson_low,wilson_high,mean_mv,sigma_mv,margin_z,tt_mv,ss_hot_mv,ff_cold_mv,"
          "ss_cold_mv,ff_hot_mv,ss_hot_low_mv,ff_cold_high_mv,tt_hot_mv,tt_cold_mv,acquisition_ss_hot_us,"
          "supply_ff_cold_ua,area_um2")


@pytest.fixture(autouse=True)
def outputs(tmp_path, monkeypatch):
    """Every file of the reference run under tmp_path, so that no test writes doc/."""
    monkeypatch.setattr(reference, "DOC", tmp_path)
    return tmp_path


def table_path():
    return reference.outputs("sky130")["table"]


def test_each_kit_has_its_own_files(outputs):
    sky130, sg13g2 = reference.outputs("sky130"), reference.outputs("ihp-sg13g2")
    assert sky130["csv"] == outputs / "optimiser_sky130_reference.csv"
    assert sg13g2["trials"] == outputs / "optimiser_sg13g2_trials.csv"
    assert not set(sky130.values()) & set(sg13g2.values())


def row(method="both", trial=83, **changes):
    found = {"method": method, "trial": trial, "samples": 300, "passes": 297, "wilson_low": 0.9713,
             "wilson_high": 0.9966, "mean_mv": -41.04, "sigma_mv": 4.82, "margin_z": 3.917, "tt_mv": -8.04,
             "ss_hot_mv": 253.9, "ff_cold_mv": -159.0, "ss_cold_mv": 11.1, "ff_hot_mv": 22.2, "ss_hot_low_mv": 33.3,
             "ff_cold_high_mv": -44.4, "tt_hot_mv": 55.5, "tt_cold_mv": -66.6, "acquisition_ss_hot_us": 0.316,
             "supply_ff_cold_ua": 17.2, "area_um2": 10401.2}
    return found | changes


# the reference table as CSV

def test_csv_round_trip(tmp_path):
    rows = [row("equations", "", passes=300, margin_z=2.5), row()]
    path = reference.write_csv(DETECTOR, rows, "minhold reference detector", "commit 1234567",
                               tmp_path / "reference.csv")
    lines = path.read_text().split("\n")
    assert lines[:3] == ["# written by `minhold reference detector`; run it again rather than edit this file",
                         "# run: commit 1234567", HEADER]

    found = reference.read_csv(DETECTOR, path)
    assert [one["method"] for one in found] == ["equations", "both"]
    assert (found[0]["trial"], found[1]["trial"], found[0]["passes"]) == ("", "83", "300")
    for written, read in zip(rows, found):
        for key, value in written.items():
            if isinstance(value, float):
                assert float(read[key]) == pytest.approx(value, rel=1e-6), key


def test_csv_keeps_each_crossing_in_its_own_column(tmp_path):
    values = {"ss_cold_mv": 1.5, "ff_hot_mv": -2.5, "ss_hot_low_mv": 3.5, "ff_cold_high_mv": -4.5, "tt_hot_mv": 5.5,
              "tt_cold_mv": -6.5}
    path = reference.write_csv(DETECTOR, [row(**values)], "minhold reference", "commit 1234567",
                               tmp_path / "reference.csv")
    found = reference.read_csv(DETECTOR, path)[0]
    assert {name: float(found[name]) for name in values} == values


GOOD = ["# written by `minhold reference`", "# run: commit 1234567", HEADER,
        "both,83,300,297,0.9713,0.9966,-41.04,4.82,3.917,-8.04,253.9,-159,11.1,22.2,33.3,-44.4,55.5,-66.6,0.316,17.2,"
        "10401.2", ""]


@pytest.mark.parametrize("old, new", [
    (",area_um2", ""),
    ("ss_cold_mv,ff_hot_mv", "ss_cold_mv,ff_hot"),
    (",10401.2", ""),
    (",10401.2", ",10401.2,1"),
    ("both,83,300,297,0.9713,0.9966,-41.04,4.82,3.917,-8.04,253.9,-159,11.1,22.2,33.3,-44.4,55.5,-66.6,0.316,17.2,"
     "10401.2", ""),
    ("# run: commit 1234567\n", ""),
])
def test_csv_refuses_a_garbled_or_short_file(old, new, tmp_path):
    path = tmp_path / "reference.csv"
    text = "\n".join(GOOD)
    path.write_text(text)
    assert len(reference.read_csv(DETECTOR, path)) == 1
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(reference.ReferenceError, match="reference table is empty or garbled"):
        reference.read_csv(DETECTOR, path)


def test_csv_refuses_a_missing_file(tmp_path):
    with pytest.raises(reference.ReferenceError, match="no reference table; run minhold reference"):
        reference.read_csv(DETECTOR, tmp_path / "absent.csv")


def test_csv_refuses_a_row_without_a_field(tmp_path):
    short = row()
    del short["area_um2"]
    with pytest.raises(reference.ReferenceError, match="area_um2"):
        reference.read_csv(DETECTOR, reference.write_csv(DETECTOR, [short], "minhold reference", "commit 1234567",
                                                         tmp_path / "r.csv"))


def test_csv_refuses_a_row_with_an_unknown_field(tmp_path):
    with pytest.raises(ValueError, match="unknown_mv"):
        reference.write_csv(DETECTOR, [row(unknown_mv=1.0)], "minhold reference", "commit 1234567",
                            tmp_path / "reference.csv")


# the reference table as reStructuredText

def list_table(text):
    """The list-table's rows, each a list of cells."""
    rows = []
    for line in text.split("\n"):
        if line.startswith("   * - "):
            rows.append([line[len("   * - "):]])
        elif line.startswith("     - "):
            rows[-1].append(line[len("     - "):])
    return rows


def test_table_puts_each_cell_under_its_heading(outputs):
    path = reference.table(DETECTOR, [row("equations", ""), row("typical", 0), row()], "minhold reference",
                           "commit 1234567", table_path())
    assert path == outputs / "optimiser_sky130_reference.rst"
    heads, *rows = list_table(path.read_text())
    assert heads == HEADS and len(rows) == 3
    assert all(len(cells) == len(HEADS) for cells in rows)

    cells = dict(zip(heads, rows[2]))
    assert cells == {
        "Method": "yield and corner error (trial 83)", "Yield at 3.0 V (Wilson 95 %)": "297 of 300 (0.971 to 0.997)",
        "Mean mV": "-41.0", "Sigma mV": "4.8", "Margin sigma": "3.92", "tt mV": "-8.0", "ss_hot mV": "253.9",
        "ff_cold mV": "-159.0", "ss_cold mV": "11.1", "ff_hot mV": "22.2", "ss_hot_low mV": "33.3",
        "ff_cold_high mV": "-44.4", "tt_hot mV": "55.5", "tt_cold mV": "-66.6", "Acquisition ss_hot us": "0.316",
        "Current ff_cold uA": "17.20", "Area um2": "10401"}
    assert rows[0][0] == "equations only, equation (17) as printed"
    assert rows[1][0] == "typical only, least error at tt and 3.3 V (trial 0)"


def test_table_from_the_csv_reads_the_same(tmp_path):
    rows = [row("equations", ""), row("yield", 79, margin_z=-1.234)]
    first = list_table(reference.table(DETECTOR, rows, "minhold reference", "commit 1234567", table_path()).read_text())
    path = reference.write_csv(DETECTOR, rows, "minhold reference", "commit 1234567", tmp_path / "reference.csv")
    again = list_table(reference.table(DETECTOR, reference.read_csv(DETECTOR, path), "minhold reference",
                                       "commit 1234567", table_path()).read_text())
    assert again == first
    assert dict(zip(HEADS, first[2]))["Margin sigma"] == "-1.23"


@dataclass
class Point:
    number: int
    values: tuple


def batch(passes, count=300, stopped=False):
    highs = tuple([1.0] * passes + [99.0] * (count - passes))
    return montecarlo.Result(tuple(range(count)), highs, (-1.0,) * count, (), 60.0, stopped)


def test_table_lists_the_trials_tried():
    tried = [(Point(4, (6.2, 52.34)), batch(292)), (Point(9, (-0.5, 61.0)), batch(10, 18, stopped=True)),
             (Point(5, (4.9, 270.9)), optimise.Refused({"held_error": -6.9, "acquisition": optimise.NO_VALUE,
                                                        "area": -100.0})),
             (Point(2, (3.0, 40.0)), batch(300))]
    text = reference.table(DETECTOR, [row()], "minhold reference", "commit 1234567", table_path(), tried,
                           "extracted netlist").read_text()

    # Wilson of 292 of 300, 10 of 18 and 300 of 300
    assert ("Trials taken in turn, in the order of acceptance, each confirmed on its extracted netlist:\n\n"
            "- trial 4, margin 6.20 sigma and corner error 52.3 mV in the study: 292 of 300 passes (Wilson 0.948 to "
            "0.986)\n"
            "- trial 9, margin -0.50 sigma and corner error 61.0 mV in the study: 10 of 18 passes (Wilson 0.337 to "
            "0.754), stopped once it could no longer pass\n"
            "- trial 5, margin 4.90 sigma and corner error 270.9 mV in the study: refused on its extracted layout: "
            "acquisition gave no value\n"
            "- trial 2, margin 3.00 sigma and corner error 40.0 mV in the study: 300 of 300 passes (Wilson 0.987 to "
            "1.000)\n") in text
    untried = reference.table(DETECTOR, [row()], "minhold reference", "commit 1234567", table_path()).read_text()
    assert "Trials confirmed" not in untried


# the trials table

def stand_in(margin=None, ss_hot=10.0, ff_cold=-5.0, tt=1.0, feasible=True):
    """A point as evaluate leaves it, its three samples' highest readings 1 mV apart, so that the margin is set by
    them to margin sigmas."""
    constraints = dict.fromkeys(DETECTOR.CONSTRAINTS, -1.0)
    if not feasible:
        constraints["held_error"] = 2.0
    found = None
    if margin is not None:
        found = montecarlo.Result((1, 2, 3), (59.0 - margin, 60.0 - margin, 61.0 - margin), (-1.0, -2.0, -3.0), (),
                                  60.0)
    return optimise.Evaluation(SIZES, constraints, {"tt": tt, "ss_hot": ss_hot, "ff_cold": ff_cold}, found)


STAND_INS = {
    "typical": [stand_in(tt=-3.5), stand_in(tt=2.25)],
    "yield": [stand_in(4.0), stand_in(7.0, feasible=False)],
    "both": [stand_in(6.0, 58.0), stand_in(3.0, 20.0, -50.0), stand_in(9.0, 20.0, feasible=False), "no design",
             "no run"],
}


def fill(studies, monkeypatch, folder):
    """Each study's trials from its stand-ins through the study's own objective, a point that the equations can't
    size and a run that breaks among them."""
    for objective, study in studies.items():
        queue, current = iter(STAND_INS[objective]), []

        def candidate(base, params, fits, resistors, kit):
            current[:] = [next(queue)]
            if current[0] == "no design":
                raise equations.DesignError("no window for a stand-in")
            return SIZES

        def evaluate(*arguments):
            if current[0] == "no run":
                raise RuntimeError("a stand-in run that breaks")
            return current[0]

        monkeypatch.setattr(DETECTOR, "candidate", candidate)
        monkeypatch.setattr(optimise, "evaluate", evaluate)
        run = optimise.objective_of(DETECTOR, objective, None, None, None, KIT, 3, 1, folder, progress=None,
                                    session="stand-in")
        study.optimize(run, n_trials=len(STAND_INS[objective]), catch=(RuntimeError,))
    return studies


@pytest.fixture
def studies(monkeypatch, tmp_path):
    found = {objective: optuna.create_study(directions=list(optimise.OBJECTIVES[objective]),
                                            sampler=optuna.samplers.RandomSampler(seed=1))
             for objective in ("typical", "yield", "both")}
    return fill(found, monkeypatch, tmp_path)


def test_trial_fields():
    fields = reference.trial_fields(DETECTOR, SIZES)
    assert fields[:4] == ("study", "trial", "state", "group")
    assert fields[4:4 + len(DETECTOR.parameter_names())] == tuple(DETECTOR.parameter_names())
    assert fields[fields.index("reason"):] == ("reason", "MN1_w", "MN1_l", "MN1_nf", "C_w", "C_l", "C_m", "R_l",
                                               "R_segments")
    assert {"margin_z", "corner_error_mv", "typical_error_mv", "feasible", "mc_mean_mv", "mc_low_sigma_mv",
            "past_held_error", "reading_ff_cold_mv"} <= set(fields)
    assert len(set(fields)) == len(fields)


def test_trial_rows_against_the_stand_ins(studies):
    rows = reference.trial_rows(DETECTOR, studies, 60.0)
    assert [(one["study"], one["trial"], one["state"]) for one in rows] == [
        ("typical", 0, "COMPLETE"), ("typical", 1, "COMPLETE"), ("yield", 0, "COMPLETE"), ("yield", 1, "COMPLETE"),
        ("both", 0, "COMPLETE"), ("both", 1, "COMPLETE"), ("both", 2, "COMPLETE"), ("both", 3, "COMPLETE"),
        ("both", 4, "FAIL")]
    typical, _, yield_, _, both, second, infeasible, unsized, broken = rows

    # objectives: |tt| for typical, then the margin (60 - 54) / 1 and the corner error
    assert typical["typical_error_mv"] == 3.5 and "margin_z" not in typical
    assert yield_["margin_z"] == pytest.approx(4.0, abs=1e-12) and "corner_error_mv" not in yield_
    assert (both["margin_z"], both["corner_error_mv"]) == pytest.approx((6.0, 58.0), abs=1e-12)
    assert second["corner_error_mv"] == 50.0 and second["margin_z"] == pytest.approx(3.0, abs=1e-12)

    # the Monte Carlo record of highs (53, 54, 55) and lows (-1, -2, -3)
    assert {key: both[key] for key in ("mc_samples", "mc_passes", "mc_failed")} == {
        "mc_samples": 3, "mc_passes": 3, "mc_failed": 0}
    assert [both[key] for key in ("mc_mean_mv", "mc_sigma_mv", "mc_high_mean_mv", "mc_high_sigma_mv",
                                  "mc_low_mean_mv", "mc_low_sigma_mv")] == pytest.approx([54, 1, 54, 1, -2, 1],
                                                                                        abs=1e-12)
    assert (both["reading_tt_mv"], both["reading_ss_hot_mv"], both["reading_ff_cold_mv"]) == (1.0, 58.0, -5.0)
    assert (both["MN1_w"], both["C_m"], both["R_segments"]) == (4.0, 2, 4)
    assert both["feasible"] == 1 and both["past_held_error"] == -1.0

    # an infeasible trial, a point the equations could not size and a broken run
    assert infeasible["feasible"] == 0 and infeasible["past_held_error"] == 2.0 and infeasible["group"] == ""
    assert unsized["feasible"] == 0 and unsized["past_equations"] == optimise.NO_VALUE
    assert unsized["reason"] == "no window for a stand-in" and "MN1_w" not in unsized
    assert (unsized["margin_z"], unsized["corner_error_mv"]) == (optimise.NO_MARGIN, optimise.NO_VALUE)
    assert broken["group"] == "" and broken["reason"] == ""
    assert not {"margin_z", "feasible", "past_held_error", "mc_samples", "reading_tt_mv", "MN1_w"} & set(broken)
    assert set(broken) - {"study", "trial", "state", "group", "reason"} == set(DETECTOR.parameter_names())


@pytest.mark.parametrize("limit, groups", [(60.0, [2, 1]), (56.0, [2, 1]), (54.0, [2, 3]), (63.0, [1, 1])])
def test_trial_rows_group_column(studies, limit, groups):
    rows = [one for one in reference.trial_rows(DETECTOR, studies, limit) if one["study"] == "both"]
    assert [one["group"] for one in rows] == [*groups, "", "", ""]
    assert all(one["group"] == "" for one in reference.trial_rows(DETECTOR, studies, limit) if one["study"] != "both")


def test_write_trials(studies, outputs):
    path = reference.write_trials(DETECTOR, studies, SIZES, "minhold trials detector", 60.0, outputs / "trials.csv")
    lines = path.read_text().split("\n")
    assert lines[0] == ("# written by `minhold trials detector` from the study storage; run it again rather than edit "
                        "this file")
    found = list(csv.DictReader(io.StringIO("\n".join(lines[1:]))))
    assert list(found[0]) == list(reference.trial_fields(DETECTOR, SIZES))
    assert len(found) == 9
    both = found[4]
    assert (both["study"], both["trial"], both["group"], both["margin_z"], both["corner_error_mv"]) == (
        "both", "0", "2", "6", "58")
    assert (both["mc_sigma_mv"], both["mc_low_mean_mv"], both["C_w"], both["feasible"]) == ("1", "-2", "20.5", "1")
    assert found[8]["state"] == "FAIL" and found[8]["margin_z"] == "" and found[8]["MN1_w"] == ""


def test_stored_trials(monkeypatch, tmp_path, outputs):
    url = f"sqlite:///{tmp_path}/study.db"
    studies = {objective: optimise.open_study(DETECTOR, "sky130", objective, 1, 3, url)
               for objective in ("typical", "yield", "both")}
    fill(studies, monkeypatch, tmp_path)
    with pytest.raises(reference.ReferenceError, match="records no equations' point"):
        reference.stored_trials(DETECTOR, KIT, 3, 1, url, "minhold trials detector")

    studies["both"].set_user_attr("base", json.dumps(SIZES))
    path = reference.stored_trials(DETECTOR, KIT, 3, 1, url, "minhold trials detector")
    assert path == outputs / "optimiser_sky130_trials.csv"
    found = list(csv.DictReader(io.StringIO(path.read_text().split("\n", 1)[1])))
    assert len(found) == 9 and [one["group"] for one in found[4:6]] == ["2", "1"]
    with pytest.raises(optimise.OptimiseError, match="no study detector_sky130_typical_seed2_samples3"):
        reference.stored_trials(DETECTOR, KIT, 3, 2, url, "minhold trials detector")


# the front

def test_plot_front_needs_a_feasible_trial(studies, outputs):
    infeasible = [trial for trial in optimise.finished(studies["both"]) if not optimise.feasible(trial)]
    assert len(infeasible) == 2
    with pytest.raises(reference.ReferenceError, match="no feasible trial"):
        reference.plot_front(infeasible, None, outputs / "front.png")
    assert not (outputs / "front.png").exists()


def test_plot_front_of_feasible_trials(studies, outputs):
    trials = optimise.finished(studies["both"])
    path = reference.plot_front(trials, trials[1], outputs / "front.png")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# the histograms

def test_plot_histograms(outputs):
    found = montecarlo.Result((1, 2, 3), (1.0, 2.0, 3.0), (-1.0, -2.0, -4.0), (), 60.0)
    path = reference.plot_histograms(DETECTOR, {"equations": found, "both": found}, outputs / "histogram.png")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plot_histograms_of_one_method(outputs):
    found = montecarlo.Result((1, 2, 3), (1.0, 2.0, 3.0), (-1.0, -2.0, -4.0), (), 60.0)
    path = reference.plot_histograms(DETECTOR, {"both": found}, outputs / "histogram.png")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
