import dataclasses
import fcntl
import json
import math
import os
import subprocess
import sys
import textwrap
import time
from dataclasses import dataclass
from pathlib import Path

import optuna
import pytest

from minhold import blocks, devices, kits, montecarlo, optimise, sizing, spec
from minhold.blocks.detector import equations

KIT = kits.get("sky130")
DETECTOR = blocks.get("detector")
ROWS = spec.rows(spec.configuration("detector", "sky130"))


@dataclass
class Point:
    number: int
    values: tuple
    user_attrs: dict


def point(number, margin, corner, feasible=True):
    return Point(number, (margin, corner), {"constraints": [0.0 if feasible else 1.0]})


def result(passes, count=300, stopped=False):
    """A batch of passes within the limit, the rest past it on either side in turn."""
    fails = count - passes
    highs = tuple([1.0] * passes + [99.0 if index % 2 else 1.0 for index in range(fails)])
    lows = tuple([-1.0] * passes + [-1.0 if index % 2 else -99.0 for index in range(fails)])
    return montecarlo.Result(tuple(range(count)), highs, lows, (), 60.0, stopped)


def batch(high, low=-2.0, failed=()):
    """Three samples whose highest readings have a mean of high and their lowest a mean of low, each with a sigma of
    1 mV, so that the margin is the lesser of 60 - high and low + 60."""
    highs, lows = (high - 1.0, high, high + 1.0), (low + 1.0, low, low - 1.0)
    return montecarlo.Result(tuple(range(3 + len(failed))), highs, lows, tuple(failed), 60.0)


def evaluation(margin=None, ss_hot=10.0, ff_cold=-5.0, tt=1.0, feasible=True):
    """A stand-in for a point that evaluate ran, with a margin set by the highest readings."""
    constraints = dict.fromkeys(DETECTOR.CONSTRAINTS, -1.0)
    if not feasible:
        constraints["held_error"] = 2.0
    readings = {"tt": tt, "ss_hot": ss_hot, "ff_cold": ff_cold}
    return optimise.Evaluation({"MN1": {"w": 4.0, "l": 1.0, "nf": 2}}, constraints, readings,
                               None if margin is None else batch(60.0 - margin))


# the conditions of a row

def test_row_conditions_replace_supply_and_temperature():
    tt, ss_hot, ff_cold = spec.sign_off_corners("detector", "sky130")
    assert (tt.name, ss_hot.name, ff_cold.name) == ("tt", "ss_hot", "ff_cold")
    assert spec.at(ss_hot, ROWS["supply_current"]).vdd == 3.6 and spec.at(ss_hot, ROWS["supply_current"]).temp == 125
    assert spec.at(ff_cold, ROWS["droop"]).temp == 27 and spec.at(ff_cold, ROWS["droop"]).vdd == 3.6
    assert spec.at(ss_hot, ROWS["acquisition"]) == ss_hot


# acceptance

@pytest.mark.parametrize("passes, accepted", [(292, False), (293, True), (300, True)])
def test_acceptance_needs_293_of_300(passes, accepted):
    found = result(passes)
    assert found.passes == passes and found.count == 300
    assert optimise.passes_confirmation(found) is accepted


def test_acceptance_refuses_a_short_confirmation():
    with pytest.raises(optimise.OptimiseError, match="not 300"):
        optimise.passes_confirmation(result(100, 100))
    assert optimise.passes_confirmation(result(10, 18, stopped=True)) is False


def test_accept_takes_the_first_that_passes():
    points = [point(4, 0.95, 200.0), point(7, 0.99, 230.0), point(2, 1.0, 250.0)]
    outcomes = {4: result(292), 7: result(293), 2: result(300)}
    chosen, found, tried = optimise.accept(points, lambda one: outcomes[one.number])
    assert chosen.number == 7 and found.passes == 293
    assert [one.number for one, _ in tried] == [4, 7]
    assert optimise.accept(points[:1], lambda one: outcomes[one.number])[:2] == (None, None)


def numbers(order):
    return [(group, one.number) for group, one in order]


@pytest.mark.parametrize("points, order", [
    ([point(0, 3.0, 50.0), point(1, 4.0, 52.0)], [(1, 1), (1, 0)]),
    ([point(0, 4.0, 52.0), point(1, 3.0, 50.0)], [(1, 0), (1, 1)]),
    ([point(0, 9.0, 58.0), point(1, 5.0, 57.0)], [(2, 1), (2, 0)]),
    ([point(0, 5.0, 57.0), point(1, 9.0, 58.0)], [(2, 0), (2, 1)]),
    ([point(0, 2.0, 56.0), point(1, 4.9, 70.0)], [(3, 1), (3, 0)]),
    ([point(0, 4.9, 70.0), point(1, 2.0, 56.0)], [(3, 0), (3, 1)]),
])
def test_groups_order_unequal_values_in_either_order(points, order):
    assert numbers(optimise.groups(points, 60.0)) == order
    assert numbers(optimise.groups(points[::-1], 60.0)) == order


@pytest.mark.parametrize("margin, corner", [(3.0, 50.0), (6.0, 58.0), (1.0, 70.0)])
def test_groups_break_ties_by_trial_number(margin, corner):
    points = [point(5, margin, corner), point(2, margin, corner)]
    assert [one.number for _, one in optimise.groups(points, 60.0)] == [2, 5]
    assert [one.number for _, one in optimise.groups(points[::-1], 60.0)] == [2, 5]


def test_groups_in_their_order():
    points = [point(0, 1.0, 70.0), point(1, 20.0, 58.0), point(2, 0.5, 40.0), point(3, 6.0, 56.0),
              point(4, 30.0, 10.0, feasible=False), point(5, 2.0, 54.0)]
    assert numbers(optimise.groups(points, 60.0)) == [(1, 5), (1, 2), (2, 3), (2, 1), (3, 0)]
    assert numbers(optimise.groups(points[::-1], 60.0)) == [(1, 5), (1, 2), (2, 3), (2, 1), (3, 0)]


@pytest.mark.parametrize("margin, group", [(4.999, 3), (5.0, 2), (5.001, 2)])
def test_enough_margin_from_5_sigma(margin, group):
    assert numbers(optimise.groups([point(0, margin, 56.0)], 60.0)) == [(group, 0)]


@pytest.mark.parametrize("corner, group", [(54.999, 1), (55.0, 1), (55.001, 3)])
def test_corner_met_with_5_mv_to_spare(corner, group):
    assert numbers(optimise.groups([point(0, 1.0, corner)], 60.0)) == [(group, 0)]
    assert numbers(optimise.groups([point(0, 1.0, corner - 10.0)], 50.0)) == [(group, 0)]


def test_groups_leave_out_infeasible_trials():
    points = [point(0, 30.0, 10.0, feasible=False), point(1, 2.0, 80.0), point(2, 9.0, 50.0, feasible=False)]
    assert numbers(optimise.groups(points, 60.0)) == [(3, 1)]
    assert optimise.groups(points[:1], 60.0) == []


def test_a_refused_trial_falls_back_to_the_next_group():
    points = [point(0, 1.0, 70.0), point(1, 6.0, 58.0), point(2, 3.0, 50.0), point(3, 40.0, 5.0, feasible=False),
              point(4, 2.0, 52.0)]
    order = optimise.groups(points, 60.0)
    assert numbers(order) == [(1, 2), (1, 4), (2, 1), (3, 0)]
    outcomes = {2: result(292), 4: result(10, 18, stopped=True), 1: result(293), 0: result(300)}
    asked = []

    def confirmation(one):
        asked.append(one.number)
        return outcomes[one.number]

    chosen, found, tried = optimise.accept([one for _, one in order], confirmation)
    assert chosen.number == 1 and found.passes == 293
    assert asked == [2, 4, 1] and [one.number for one, _ in tried] == [2, 4, 1]


def test_corner_limit_of_the_kit():
    assert optimise.corner_limit(DETECTOR, "sky130") == 60.0


@pytest.mark.parametrize("row, message", [
    ({"name": "corner_error", "figure": "x", "min": -50, "max": 60}, "bounded at -50 and 60 mV"),
    ({"name": "corner_error", "figure": "x", "min": -60, "max": 50}, "bounded at -60 and 50 mV"),
    ({"name": "corner_error", "figure": "x", "max": 60}, "row corner_error has no min"),
    ({"name": "corner_error", "figure": "x", "min": -60, "max": "60"}, "row corner_error has no max"),
])
def test_corner_limit_refuses_a_lopsided_or_garbled_row(row, message, monkeypatch):
    monkeypatch.setattr(optimise.spec, "rows", lambda path: {"corner_error": row})
    with pytest.raises((optimise.OptimiseError, spec.SpecError), match=message):
        optimise.corner_limit(DETECTOR, "sky130")


def test_corner_limit_refuses_a_missing_row(monkeypatch):
    monkeypatch.setattr(optimise.spec, "rows", lambda path: {"held_error": {"name": "held_error", "max": 15}})
    with pytest.raises((optimise.OptimiseError, spec.SpecError), match="corner_error"):
        optimise.corner_limit(DETECTOR, "sky130")


# a stored study, accepted without ngspice

def stored(values, objective="both", url=None):
    """A study of finished trials, one for each (margin, corner error, feasible), in memory unless a storage URL is
    given."""
    study = optuna.create_study(directions=list(optimise.OBJECTIVES[objective]), storage=url, study_name="stored")
    for number, (margin, corner, feasible) in enumerate(values):
        study.add_trial(optuna.trial.create_trial(
            values=[margin, corner], user_attrs={"constraints": [0.0 if feasible else 1.0],
                                                 "sizes": json.dumps({"trial": number}),
                                                 "montecarlo": {"fitted_yield": 0.99}}))
    return study


def passing(block, sizes, kit, folder, workers=None, progress=None):
    return dict.fromkeys(DETECTOR.CONSTRAINTS, -1.0), f"extracted trial {sizes['trial']}"


def test_accept_study_confirms_in_group_order(monkeypatch):
    study = stored([(8.0, 50.0, True), (20.0, 10.0, False), (6.0, 58.0, True), (2.0, 70.0, True)])
    outcomes = {0: result(292), 2: result(300), 3: result(300)}
    labels = []

    def confirm(block, sizes, kit, workers=None, folder=None, progress=None, label="", stop=True, circuit=None):
        labels.append(label)
        assert block is DETECTOR and kit == "sky130" and stop and circuit == f"extracted trial {sizes['trial']}"
        return outcomes[sizes["trial"]]

    monkeypatch.setattr(optimise, "confirm", confirm)
    monkeypatch.setattr(optimise, "extracted", passing)
    chosen, found, tried = optimise.accept_study(DETECTOR, study, KIT, progress=None)
    assert chosen.number == 2 and found.passes == 300
    assert [one.number for one, _ in tried] == [0, 2]
    assert labels == ["confirmation of trial 0 (group 1)", "confirmation of trial 2 (group 2)"]


@pytest.mark.parametrize("row, value", [("acquisition", optimise.NO_VALUE), ("held_error", 0.001), ("area", 1.0)])
def test_accept_study_refuses_a_candidate_past_a_row_on_its_extracted_layout(monkeypatch, row, value):
    study = stored([(8.0, 50.0, True), (6.0, 58.0, True)])
    confirmed = []

    def extracted(block, sizes, kit, folder, workers=None, progress=None):
        found, circuit = passing(block, sizes, kit, folder)
        if sizes["trial"] == 0:
            found[row] = value
        return found, circuit

    def confirm(block, sizes, kit, workers=None, folder=None, progress=None, label="", stop=True, circuit=None):
        confirmed.append(sizes["trial"])
        return result(300)

    monkeypatch.setattr(optimise, "extracted", extracted)
    monkeypatch.setattr(optimise, "confirm", confirm)
    chosen, found, tried = optimise.accept_study(DETECTOR, study, KIT, progress=None)
    assert chosen.number == 1 and confirmed == [1]
    refused = tried[0][1]
    assert isinstance(refused, optimise.Refused) and refused.missed == [row]
    assert not optimise.passes_confirmation(refused)
    assert str(refused).startswith("refused on its extracted layout: " + row)
    assert study.user_attrs["refused_trial_0"] == refused.constraints and "refused_trial_1" not in study.user_attrs


def test_a_resumed_acceptance_skips_a_stored_refusal(monkeypatch, tmp_path):
    url = f"sqlite:///{tmp_path}/study.db"
    stored([(8.0, 50.0, True), (6.0, 58.0, True), (4.0, 70.0, True)], url=url)
    extractions = []

    def extracted(block, sizes, kit, folder, workers=None, progress=None):
        extractions.append(sizes["trial"])
        if extractions == [0, 1]:
            raise optimise.OptimiseError("magic for trial_1 exited 1: a stand-in for a stopped acceptance")
        found, circuit = passing(block, sizes, kit, folder)
        if sizes["trial"] == 0:
            found["acquisition"] = optimise.NO_VALUE
        return found, circuit

    monkeypatch.setattr(optimise, "extracted", extracted)
    monkeypatch.setattr(optimise, "confirm", lambda *arguments, **options: result(300))
    with pytest.raises(optimise.OptimiseError, match="a stand-in for a stopped acceptance"):
        optimise.accept_study(DETECTOR, optuna.load_study(study_name="stored", storage=url), KIT, progress=None)
    assert extractions == [0, 1]

    chosen, found, tried = optimise.accept_study(DETECTOR, optuna.load_study(study_name="stored", storage=url), KIT,
                                                 progress=None)
    assert extractions == [0, 1, 1]
    assert chosen.number == 1 and found.passes == 300 and [one.number for one, _ in tried] == [0, 1]
    assert isinstance(tried[0][1], optimise.Refused) and tried[0][1].missed == ["acquisition"]
    assert str(tried[0][1]) == "refused on its extracted layout: acquisition gave no value"


@pytest.mark.parametrize("record", [
    "acquisition",
    dict.fromkeys(DETECTOR.CONSTRAINTS, -1.0),
    dict.fromkeys(DETECTOR.CONSTRAINTS[1:], 1.0),
    dict.fromkeys(DETECTOR.CONSTRAINTS, 1.0) | {"norow": 1.0},
    dict.fromkeys(DETECTOR.CONSTRAINTS, 1.0) | {"area": "past"},
])
def test_a_garbled_stored_refusal_fails(monkeypatch, record):
    study = stored([(8.0, 50.0, True)])
    study.set_user_attr("refused_trial_0", record)
    monkeypatch.setattr(optimise, "extracted", lambda *arguments, **options: pytest.fail("extracted again"))
    with pytest.raises(optimise.OptimiseError, match="stored refusal refused_trial_0 is garbled"):
        optimise.accept_study(DETECTOR, study, KIT, progress=None)


def test_accept_study_on_a_row_just_inside_on_the_extracted_layout(monkeypatch):
    study = stored([(8.0, 50.0, True)])
    monkeypatch.setattr(optimise, "extracted", lambda block, sizes, kit, folder, workers=None, progress=None: (
        dict.fromkeys(DETECTOR.CONSTRAINTS, 0.0), "extracted"))
    monkeypatch.setattr(optimise, "confirm", lambda *arguments, **options: result(293))
    chosen, _, _ = optimise.accept_study(DETECTOR, study, KIT, progress=None)
    assert chosen.number == 0


def test_acceptance_takes_at_most_its_count_of_candidates():
    points = [point(number, 3.0, 70.0) for number in range(optimise.CANDIDATES + 5)]
    asked = []
    chosen, _, tried = optimise.accept(points, lambda one: asked.append(one.number) or result(0))
    assert chosen is None and asked == list(range(optimise.CANDIDATES)) and len(tried) == optimise.CANDIDATES


def test_accept_study_never_confirms_an_infeasible_trial(monkeypatch):
    study = stored([(20.0, 10.0, False), (30.0, 5.0, False)])
    monkeypatch.setattr(optimise, "confirm", lambda *arguments, **options: pytest.fail("confirmed an infeasible trial"))
    assert optimise.accept_study(DETECTOR, study, KIT, progress=None) == (None, None, [])


def test_summary_names_the_group_and_margin():
    study = stored([(3.0, 70.0, True), (6.25, 58.0, True), (1.0, 40.0, False)])
    chosen = optimise.finished(study)[1]
    run = optimise.Study(DETECTOR, study, None, 1, 3, 32, "sky130")
    found = optimise.summary(run, chosen, result(299))
    assert found["group"] == 2 and found["margin_z"] == 6.25 and found["corner_error_mv"] == 58.0
    assert found["optuna"] == optuna.__version__
    assert (found["confirmed_passes"], found["confirmed_samples"]) == (299, 300)
    lines = " ".join(optimise.notes(run, chosen, result(299)))
    assert "trial 1, group 2 of the acceptance" in lines
    assert "margin 6.25 sigma and corner error 58.0 mV" in lines
    assert "confirmed_margin_z" not in found


def test_summary_keeps_the_confirmation_margin():
    study = stored([(6.25, 58.0, True)])
    run = optimise.Study(DETECTOR, study, None, 1, 1, 32, "sky130")
    confirmation = montecarlo.Result((1, 2, 3), (-10.0, -20.0, -30.0), (-40.0, -50.0, -45.0), (), 60.0)
    found = optimise.summary(run, optimise.finished(study)[0], confirmation)

    # lowest readings: mean -45, sigma 5, so (60 - 45)/5 = 3; highest: (60 + 20)/10 = 8
    assert found["confirmed_margin_z"] == 3.0
    assert found["confirmation_bench"] == "capture, extracted netlist, tt, 3.0 V"
    assert "margin 3.00 sigma, on seeds" in " ".join(optimise.notes(run, optimise.finished(study)[0], confirmation))


# the study's objectives

@pytest.mark.parametrize("margin, low, failed", [(None, -2.0, ()), (12.0, -2.0, (3,)), (12.0, math.nan, ())])
def test_evaluation_without_a_margin(margin, low, failed):
    found = evaluation()
    if margin is not None:
        found.batch = batch(60.0 - margin, low, failed)
    assert found.margin == optimise.NO_MARGIN
    assert found.values("both")[0] == optimise.NO_MARGIN and found.values("yield") == (optimise.NO_MARGIN,)


def test_evaluation_with_equal_readings_has_no_margin():
    found = evaluation()
    found.batch = montecarlo.Result((1, 2), (8.0, 8.0), (-9.0, -10.0), (), 60.0)
    assert found.margin == optimise.NO_MARGIN


@pytest.mark.parametrize("ss_hot, ff_cold, tt, values", [
    (40.0, -30.0, -7.0, {"both": (4.0, 40.0), "yield": (4.0,), "typical": (7.0,)}),
    (30.0, -40.0, 7.0, {"both": (4.0, 40.0), "yield": (4.0,), "typical": (7.0,)}),
    (-30.0, 25.0, 0.5, {"both": (4.0, 30.0), "yield": (4.0,), "typical": (0.5,)}),
])
def test_evaluation_values(ss_hot, ff_cold, tt, values):
    found = evaluation(4.0, ss_hot, ff_cold, tt)
    for objective, expected in values.items():
        assert found.values(objective) == pytest.approx(expected, abs=1e-12)


def test_evaluation_without_readings():
    found = optimise.Evaluation({}, dict.fromkeys(DETECTOR.CONSTRAINTS, 0.0), {"ss_hot": 20.0}, batch(50.0))
    assert found.values("both") == pytest.approx((10.0, optimise.NO_VALUE))
    assert found.values("typical") == (optimise.NO_VALUE,)


@pytest.mark.parametrize("objective, stand_ins, best", [
    ("both", [evaluation(3.0, 50.0), evaluation(6.0, 20.0, -40.0), evaluation(5.0, 45.0)], [1]),
    ("both", [evaluation(6.0, 20.0, -40.0), evaluation(3.0, 50.0), evaluation(5.0, 45.0)], [0]),
    ("yield", [evaluation(3.0), evaluation(6.0), evaluation(5.0)], [1]),
    ("yield", [evaluation(6.0), evaluation(3.0), evaluation(5.0)], [0]),
    ("typical", [evaluation(tt=-5.0), evaluation(tt=3.0), evaluation(tt=4.0)], [1]),
    ("typical", [evaluation(tt=3.0), evaluation(tt=-5.0), evaluation(tt=4.0)], [0]),
])
def test_study_directions(objective, stand_ins, best, tmp_path, monkeypatch):
    queue = iter(stand_ins)
    monkeypatch.setattr(DETECTOR, "candidate", lambda base, params, fits, resistors, kit: {})
    monkeypatch.setattr(optimise, "evaluate", lambda *arguments: next(queue))
    run = optimise.objective_of(DETECTOR, objective, None, None, None, KIT, 3, 1, tmp_path, progress=None)
    study = optimise.optimise(optimise.open_study(DETECTOR, "sky130", objective, 1, 3,
                                                  f"sqlite:///{tmp_path}/study.db"), run, 3)
    assert [trial.number for trial in study.best_trials] == best
    assert study.directions == [getattr(optuna.study.StudyDirection, direction.upper())
                                for direction in {"both": ("maximize", "minimize"), "yield": ("maximize",),
                                                  "typical": ("minimize",)}[objective]]


# front and the corner objective

@pytest.mark.parametrize("readings, worst", [
    ({"ss_hot": 250.0, "ff_cold": -260.0}, ("ff_cold", -260.0)),
    ({"ff_cold": -260.0, "ss_hot": 250.0}, ("ff_cold", -260.0)),
    ({"ss_hot": 270.0, "ff_cold": -260.0}, ("ss_hot", 270.0)),
    ({"ff_cold": -260.0, "ss_hot": 270.0}, ("ss_hot", 270.0)),
])
def test_corner_objective_is_the_larger_magnitude(readings, worst):
    assert optimise.corner_error(readings) == worst


def test_corner_objective_needs_readings():
    with pytest.raises(optimise.OptimiseError):
        optimise.corner_error({})


def test_front_keeps_the_points_that_nothing_beats():
    points = [point(0, 0.99, 250.0), point(1, 0.95, 240.0), point(2, 0.94, 245.0), point(3, 0.999, 260.0),
              point(4, 1.0, 200.0, feasible=False)]
    assert [one.number for one in optimise.front(points)] == [1, 0, 3]
    assert [one.number for one in optimise.front(points[::-1])] == [1, 0, 3]


@pytest.mark.parametrize("direction, number", [("maximize", 3), ("minimize", 2)])
def test_best_in_either_direction(direction, number):
    points = [point(0, 0.99, 0), point(1, 0.95, 0), point(2, 0.94, 0), point(3, 0.999, 0), point(4, 1.0, 0, False)]
    assert optimise.best(points, direction).number == number
    assert optimise.best(points[::-1], direction).number == number


# constraints just past each limit

@pytest.mark.parametrize("value, inside", [(14.999, True), (15.001, False), (-14.999, True), (-15.001, False)])
def test_held_error_with_the_study_margin(value, inside):
    assert (optimise.past(value, ROWS["held_error"], DETECTOR.HELD_MARGIN_MV) <= 0) is inside


def figures(**changes):
    found = {}
    for corner in ("tt", "ss_hot", "ff_cold"):
        found[f"capture_short_{corner}"] = {"error_mv": 1.0}
        found[f"acquire_{corner}"] = {"time_us": 0.5, "gap_mv": 5.0}
        found[f"supply_{corner}"] = {"idd_ua": 15.0}
        found[f"droop_{corner}_1"] = {"droop_mv_per_ms": 0.01}
        found[f"droop_{corner}_1.6"] = {"droop_mv_per_ms": -0.01}
    for name, value in changes.items():
        deck, figure = name.split("__")
        if value is None:
            found[deck].pop(figure)
        else:
            found[deck][figure] = value
    return found


@pytest.mark.parametrize("changes, constraint", [
    ({"acquire_ss_hot__time_us": 0.851}, "acquisition"),
    ({"acquire_ff_cold__gap_mv": -12.01}, "acquire_gap"),
    ({"supply_ff_cold__idd_ua": 40.01}, "supply_current"),
    ({"droop_tt_1__droop_mv_per_ms": -1.001}, "droop"),
    ({"capture_short_tt__error_mv": -15.01}, "held_error"),
])
def test_each_constraint_just_past_its_limit(changes, constraint):
    assert all(value <= 0 for value in DETECTOR.judge(figures(), ROWS, 10000.0).values())
    found = DETECTOR.judge(figures(**changes), ROWS, 10000.0)
    assert [name for name, value in found.items() if value > 0] == [constraint]


def extracted_figures(**changes):
    found = {name.replace("capture_short", "capture"): one for name, one in figures().items()}
    for name, value in changes.items():
        deck, figure = name.split("__")
        found[deck][figure] = value
    return found


@pytest.mark.parametrize("changes, constraint", [
    ({"acquire_ss_hot__time_us": 0.999}, None),
    ({"acquire_ss_hot__time_us": 1.001}, "acquisition"),
    ({"acquire_ff_cold__gap_mv": 19.99}, None),
    ({"acquire_ff_cold__gap_mv": -20.01}, "acquire_gap"),
    ({"capture_tt__error_mv": 19.99}, None),
    ({"capture_tt__error_mv": -20.01}, "held_error"),
])
def test_extracted_rows_at_the_specification_limits(changes, constraint):
    found = DETECTOR.judge(extracted_figures(**changes), ROWS, 10000.0, margins=False, capture="capture")
    assert [name for name, value in found.items() if value > 0] == ([constraint] if constraint else [])


def test_extracted_rows_read_the_full_capture_bench():
    assert DETECTOR.judge(figures(), ROWS, 10000.0, margins=False, capture="capture")["held_error"] == optimise.NO_VALUE


@pytest.fixture
def candidate_runs(monkeypatch):
    """ngspice.run of the extracted check, every deck passing but those given a RunError."""
    broken = {}

    def run(decks, folder="build/runs", workers=None, keep_errors=False, progress=None):
        assert keep_errors
        found = []
        for deck, one in zip(decks, extracted_figures().values()):
            assert "X" in deck.body and "sky130_fd_pr__res_high_po_0p35" in deck.body
            found.append(broken.get(deck.name, one))
        return found

    monkeypatch.setattr(optimise.ngspice, "run", run)
    return broken


def committed_sizes():
    return sizing.load(sizing.path_of("detector", "sky130"), "detector")["devices"]


def test_extracted_check_draws_and_extracts_the_candidate(candidate_runs, tmp_path):
    folder = sizing.ROOT / "build" / "runs" / "test_extracted"
    found, circuit = optimise.extracted(DETECTOR, committed_sizes(), "sky130", folder, workers=1, progress=None)
    assert all(value <= 0 for value in found.values())
    assert (folder / "gds" / "detector.gds").exists() and circuit == (folder / "extracted" / "detector.spice").read_text()
    assert circuit.count("sky130_fd_pr__res_high_po_0p35") == sum(committed_sizes()[name]["segments"]
                                                                  for name in ("R", "RZ"))


def test_extracted_check_refuses_a_measure_without_a_value(candidate_runs):
    candidate_runs["acquire_ff_cold"] = optimise.ngspice.MeasureError("measure time_us failed")
    found, _ = optimise.extracted(DETECTOR, committed_sizes(), "sky130",
                                  sizing.ROOT / "build" / "runs" / "test_extracted", workers=1, progress=None)
    assert found["acquisition"] == optimise.NO_VALUE and found["acquire_gap"] == optimise.NO_VALUE


def test_extracted_check_stops_on_a_broken_run(candidate_runs):
    candidate_runs["supply_tt"] = optimise.ngspice.RunError("ngspice exit code 1")
    with pytest.raises(optimise.OptimiseError, match="could not run: ngspice exit code 1"):
        optimise.extracted(DETECTOR, committed_sizes(), "sky130", sizing.ROOT / "build" / "runs" / "test_extracted",
                           workers=1, progress=None)


def test_extracted_check_stops_when_the_layout_fails(monkeypatch):
    monkeypatch.setitem(kits.KITS, "sky130", dataclasses.replace(KIT, magicrc="nokit/libs.tech/magic/nokit.magicrc"))
    with pytest.raises(optimise.OptimiseError, match="magic .* exited"):
        optimise.extracted(DETECTOR, committed_sizes(), "sky130", sizing.ROOT / "build" / "runs" / "test_extracted",
                           workers=1, progress=None)


def test_extracted_check_needs_the_kit_magic_rc_file(monkeypatch):
    monkeypatch.setattr(optimise.subprocess, "run", lambda *arguments, **options: pytest.fail("ran a step"))
    with pytest.raises(optimise.OptimiseError, match="kit ihp-sg13g2 names no Magic rc file"):
        optimise.extracted(DETECTOR, committed_sizes(), "ihp-sg13g2",
                           sizing.ROOT / "build" / "runs" / "test_extracted", workers=1, progress=None)


def test_area_just_past_its_limit():
    assert DETECTOR.judge(figures(), ROWS, 20000.01)["area"] > 0
    assert DETECTOR.judge(figures(), ROWS, 19999.99)["area"] <= 0


def test_area_without_a_row_holds_nothing():
    rows = spec.rows(spec.configuration("detector", "ihp-sg13g2"))
    assert "area" not in rows
    assert DETECTOR.judge(figures(), rows, 1e6)["area"] == 0.0
    assert DETECTOR.judge(figures(), rows, 1e6)["supply_current"] <= 0


@pytest.mark.parametrize("missing, constraint", [
    ("acquire_tt__time_us", "acquisition"), ("acquire_tt__gap_mv", "acquire_gap"),
    ("supply_ss_hot__idd_ua", "supply_current"), ("capture_short_tt__error_mv", "held_error"),
])
def test_a_missing_figure_counts_far_past(missing, constraint):
    assert DETECTOR.judge(figures(**{missing: None}), ROWS, 10000.0)[constraint] == optimise.NO_VALUE


# storage

def test_missing_folder_fails(tmp_path):
    with pytest.raises(optimise.OptimiseError, match="no folder"):
        optimise.storage(DETECTOR, "sky130", f"sqlite:///{tmp_path}/nokit/study.db")


def test_garbled_study_file_fails(tmp_path):
    text = tmp_path / "text.db"
    text.write_text("not a database\n")
    with pytest.raises(optimise.OptimiseError, match="not an SQLite study file"):
        optimise.storage(DETECTOR, "sky130", f"sqlite:///{text}")
    broken = tmp_path / "broken.db"
    broken.write_bytes(b"SQLite format 3\x00" + b"\xff" * 200)
    with pytest.raises(optimise.OptimiseError, match=f"storage sqlite:///{broken}"):
        optimise.storage(DETECTOR, "sky130", f"sqlite:///{broken}")


def test_unreachable_storage_fails():
    with pytest.raises(optimise.OptimiseError, match="storage postgresql://127.0.0.1:9/study"):
        optimise.storage(DETECTOR, "sky130", "postgresql://127.0.0.1:9/study")


def test_missing_study_fails(tmp_path):
    with pytest.raises(optimise.OptimiseError, match="no study file"):
        optimise.open_study(DETECTOR, "sky130", "both", 1, 2, f"sqlite:///{tmp_path}/absent.db", create=False)
    optimise.open_study(DETECTOR, "sky130", "yield", 1, 2, f"sqlite:///{tmp_path}/other.db")
    with pytest.raises(optimise.OptimiseError, match="no study detector_sky130_both_seed1_samples2"):
        optimise.open_study(DETECTOR, "sky130", "both", 1, 2, f"sqlite:///{tmp_path}/other.db", create=False)


def test_study_file_and_name_carry_the_kit():
    assert optimise.default_storage(DETECTOR, "ihp-sg13g2").name == "detector_sg13g2.db"
    assert optimise.default_storage(DETECTOR, "sky130").name == "detector_sky130.db"
    assert optimise.study_name(DETECTOR, "ihp-sg13g2", "both", 1, 32) == "detector_sg13g2_both_seed1_samples32"
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        optimise.storage(DETECTOR, "nokit")
    with pytest.raises(TypeError):
        optimise.open_study(DETECTOR, "both", 1, 2)


def test_unknown_objective_fails(tmp_path):
    with pytest.raises(optimise.OptimiseError, match="unknown objective"):
        optimise.open_study(DETECTOR, "sky130", "nokit", 1, 2, f"sqlite:///{tmp_path}/study.db")


# the sampler

def draws(seed, trials=4):
    study = optuna.create_study(sampler=optimise.TrialSeeded(seed, n_startup_trials=2))
    study.optimize(lambda trial: trial.suggest_float("x", 0, 1) ** 2, n_trials=trials)
    return [trial.params["x"] for trial in study.trials]


def test_sampler_repeats_an_unbroken_study():
    assert draws(1) == draws(1)
    assert draws(1) != draws(2)


# candidates and studies on real decks

@pytest.fixture(scope="module")
def fitted():
    return devices.load_fits("sky130"), devices.load_resistors("sky130")


@pytest.fixture(scope="module")
def base(fitted):
    return DETECTOR.equations_point(KIT, *fitted)


def committed_base():
    """The committed sizing as a study's base, which the studies on real decks start from without the 20 s of the
    equations' point."""
    data = sizing.load(sizing.path_of("detector", "sky130"), "detector")
    point = data["point"]
    offsets = {name: point[name] for name in ("model_offset_mv", "lag_offset_mv")}
    return DETECTOR.Base(data["devices"], point["target_mv"] - sum(offsets.values()), data["reference"]["MN2"]["w"],
                         offsets)


def test_start_is_the_equations_point(base, fitted):
    assert DETECTOR.candidate(base, DETECTOR.start(base), *fitted, KIT) == base.sizes


def test_candidate_keeps_fingers_and_grows_units(base, fitted):
    params = dict(DETECTOR.start(base), hold_capacitor=2.0, MN4_fingers=12, MP2_fingers=6)
    sizes = DETECTOR.candidate(base, params, *fitted, KIT)
    unit = base.sizes["C"]
    assert sizes["C"]["m"] == 3 and sizes["C"]["w"] <= 30
    assert sizes["C"]["w"] ** 2 * 3 == pytest.approx(2 * unit["w"] * unit["l"] * unit["m"], rel=1e-3)
    assert sizes["MN4"] == {"w": pytest.approx(base.sizes["MN4"]["w"] * 1.2), "l": 8.0, "nf": 12}
    assert sizes["MP2"]["w"] / sizes["MP2"]["nf"] == base.sizes["MP2"]["w"] / base.sizes["MP2"]["nf"]


def trial_summary(trial):
    return trial.number, trial.params, trial.values, trial.user_attrs["constraints"]


def test_stopped_study_resumes_with_its_trials(fitted, tmp_path):
    base = committed_base()
    url = f"sqlite:///{tmp_path}/study.db"
    first = optimise.run_study(DETECTOR, "both", base, *fitted, KIT, 1, 2, 1, url, workers=2, progress=None)
    kept = [trial_summary(trial) for trial in optimise.finished(first)]
    assert len(kept) == 1 and kept[0][1] == DETECTOR.start(base)
    assert optimise.history(first) == "unbroken, in one run"

    again = optimise.run_study(DETECTOR, "both", base, *fitted, KIT, 2, 2, 1, url, workers=2, progress=None)
    found = [trial_summary(trial) for trial in optimise.finished(again)]
    assert len(found) == 2 and found[0] == kept[0]
    assert optimise.finished(again)[0].user_attrs["montecarlo"]["samples"] == 2
    assert optimise.history(again) == "in 2 runs or resumptions, with 0 trial(s) stopped or failed"


def test_a_study_from_another_equations_point_is_refused(fitted, tmp_path):
    base = committed_base()
    url = f"sqlite:///{tmp_path}/study.db"
    optimise.open_study(DETECTOR, "sky130", "typical", 1, 2, url).set_user_attr("base", "{}")
    with pytest.raises(optimise.OptimiseError, match="another equations' point"):
        optimise.run_study(DETECTOR, "typical", base, *fitted, KIT, 1, 2, 1, url, workers=1, progress=None)


WORKER = textwrap.dedent("""
    import fcntl
    import os
    import sys
    from pathlib import Path
    from minhold import devices, kits, optimise
    from test_optimise import DETECTOR, committed_base
    fits, resistors, base = devices.load_fits("sky130"), devices.load_resistors("sky130"), committed_base()
    Path(f"{sys.argv[2]}.{os.getpid()}").touch()
    with open(sys.argv[2]) as gate:
        fcntl.flock(gate, fcntl.LOCK_SH)
    optimise.run_study(DETECTOR, "typical", base, fits, resistors, kits.get("sky130"), 4, 2, 1, sys.argv[1],
                       workers=1, progress=None)
""")


def together(url, count, tmp_path):
    """count workers on one study, started at the same moment: each waits for a shared lock on a gate that the test
    holds until all of them are ready."""
    script, gate = tmp_path / "worker.py", tmp_path / "gate"
    script.write_text(WORKER)
    environment = dict(os.environ, PYTHONPATH=f"{sizing.ROOT}{os.pathsep}{sizing.ROOT / 'tests'}")
    with open(gate, "w") as held:
        fcntl.flock(held, fcntl.LOCK_EX)
        workers = [subprocess.Popen([sys.executable, str(script), url, str(gate)], cwd=sizing.ROOT, env=environment)
                   for _ in range(count)]
        for _ in range(3000):
            if all(Path(f"{gate}.{worker.pid}").exists() or worker.poll() is not None for worker in workers):
                break
            time.sleep(0.1)
        else:
            for worker in workers:
                worker.kill()
            pytest.fail(f"{count} workers were not ready after 3000 looks")
    return [worker.wait(timeout=900) for worker in workers]


def shared_trials(url, processes, count, most):
    study = optimise.open_study(DETECTOR, "sky130", "typical", 1, 2, url, create=False)
    trials = study.get_trials(deepcopy=False)
    assert all(trial.state == optuna.trial.TrialState.COMPLETE for trial in trials)
    assert count <= len(trials) <= most
    assert sorted(trial.number for trial in trials) == list(range(len(trials)))
    assert len({trial.user_attrs["process"] for trial in trials}) == processes
    assert len({tuple(sorted(trial.params.items())) for trial in trials}) == len(trials)
    return trials


def test_two_processes_finish_one_study(tmp_path):
    url = f"sqlite:///{tmp_path}/study.db"

    # the study exists before either joins, as one that a worker on another machine joins
    optimise.open_study(DETECTOR, "sky130", "typical", 1, 2, url)
    assert together(url, 2, tmp_path) == [0, 0]
    shared_trials(url, 2, 4, 5)


def test_four_processes_open_a_new_study_file_at_once(tmp_path):
    url = f"sqlite:///{tmp_path}/study.db"
    assert together(url, 4, tmp_path) == [0, 0, 0, 0]
    trials = shared_trials(url, 4, 4, 7)
    assert sum(trial.params == DETECTOR.start(committed_base()) for trial in trials) == 1


# the point of an optimised sizing, refreshed after the fits

@pytest.fixture
def sizing_copy(tmp_path, monkeypatch):
    """The committed devices and point as an optimised sizing, whichever kind the committed file holds."""
    path = tmp_path / "sky130.toml"
    data = sizing.load(sizing.path_of("detector", "sky130"), "detector")
    command = "minhold reference detector --kit sky130 --trials 2 --samples 2 --seed 1"
    data.update(header=[f"written by `{command}` from designs/fits/sky130.toml", "optimiser: a stand-in record"],
                command=command, optimiser={"study": "detector_sky130_both_seed1_samples2", "trial": 1, "group": 1})
    sizing.replace(path, data)
    monkeypatch.setattr(optimise.sizing, "path_of", lambda block, kit: path)
    return path


def test_refresh_keeps_sizes_and_record(sizing_copy, fitted):
    before = sizing.load(sizing_copy, "detector")
    for _ in range(2):
        optimise.refresh(DETECTOR, KIT, *fitted, "minhold size detector --kit sky130 --refresh")
    after = sizing.load(sizing_copy, "detector")
    assert after["devices"] == before["devices"] and after["optimiser"] == before["optimiser"]
    offsets = {name: before["point"][name] for name in ("model_offset_mv", "lag_offset_mv")}
    expected = DETECTOR.point_of(before["devices"], *fitted, offsets, before["point"]["target_mv"])
    assert after["point"] == pytest.approx(expected, rel=1e-5)
    lines = sizing.header(sizing_copy)
    assert lines[0].startswith("written by `minhold reference detector")
    assert sum(line.startswith("point refreshed by") for line in lines) == 1


def test_refresh_draws_fingers_and_records_the_trial(sizing_copy, fitted):
    before = sizing.load(sizing_copy, "detector")
    trial = before["devices"]["MP2"]["nf"]
    for count in (trial + 1, trial - 1):
        optimise.refresh(DETECTOR, KIT, *fitted, f"minhold size detector --kit sky130 --refresh --fingers MP2={count}",
                         {"MP2": count})
    after = sizing.load(sizing_copy, "detector")
    finger = before["devices"]["MP2"]["w"] / trial
    assert after["devices"]["MP2"] == {"w": pytest.approx(finger * (trial - 1)), "l": before["devices"]["MP2"]["l"],
                                       "nf": trial - 1}
    # the trial's own count is kept from the first change, and RZ follows the new MP2
    assert after["repair"]["MP2_trial_fingers"] == before.get("repair", {}).get("MP2_trial_fingers", trial)
    assert after["repair"]["MP2_fingers"] == trial - 1
    assert after["repair"]["command"].endswith(f"--fingers MP2={trial - 1}")
    assert after["devices"]["RZ"] == equations.damping_resistor(after["devices"], *fitted)
    assert after["optimiser"] == before["optimiser"]


@pytest.mark.parametrize("fingers, message", [({"C": 2}, "no transistor"), ({"MP2": 0}, "not a finger count"),
                                              ({"MP2": 2.5}, "not a finger count"), ({"nokit": 2}, "no transistor")])
def test_refresh_refuses_a_garbled_finger_count(sizing_copy, fitted, fingers, message):
    text = sizing_copy.read_text()
    with pytest.raises(optimise.OptimiseError, match=message):
        optimise.refresh(DETECTOR, KIT, *fitted, "minhold size detector --kit sky130 --refresh", fingers)
    assert sizing_copy.read_text() == text


def test_refresh_refuses_an_equations_sizing(sizing_copy, fitted):
    text = sizing_copy.read_text()
    start = text.index("[optimiser]")
    sizing_copy.write_text(text[:start] + text[text.index("[devices]"):])
    with pytest.raises(optimise.OptimiseError, match="no optimised sizing"):
        optimise.refresh(DETECTOR, KIT, *fitted, "minhold size detector --kit sky130 --refresh")
