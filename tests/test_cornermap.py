import dataclasses
import math

import numpy
import pytest

from minhold.blocks.detector import cornermap

GRID = tuple(numpy.linspace(math.log(0.25), math.log(4.0), 41))
LIMITS = cornermap.Limits(60.0, 1.0, 40.0, 0.15, 12.0, 2.0, 1.2816)
SLOPES = {"tail": 0.5, "pull_up": -0.1, "follower": -0.05, "hold_side": -0.4}
PAIRS = ("tail*pull_up", "tail*follower", "tail*hold_side", "pull_up*follower", "pull_up*hold_side",
         "follower*hold_side")
BASES = {"tt": (1.0, 1.0, 1.0), "ss_hot": (1.2, 0.85, 0.8), "ff_cold": (0.8, 1.15, 1.2), "tt_cold": (0.78, 1.1, 1.3),
         "tt_hot": (1.25, 0.9, 0.75)}
EXPONENTS = {"tail": -0.2, "pull_up": -0.3, "follower": 0.0, "hold_side": -0.5}


def corner(acquisition, gap, supply):
    return cornermap.Corner(acquisition, dict(EXPONENTS), 0.0, gap, {"tail": -1.0, "pull_up": 0.0, "follower": 0.0,
                                                                     "hold_side": 0.0},
                            0.0, supply, {"tail": 10.0, "pull_up": 5.0, "follower": 10.0})


def levers(**changes):
    """Every current equal at every place and each lever's shift linear in ln x, so that the map has a hand
    calculation."""
    readings = {"tt": (27.0, 10.0, 0.0), "ss_hot": (125.0, 200.0, 190.0), "ff_cold": (-40.0, -100.0, -110.0),
                "tt_cold": (-40.0, -150.0, -160.0), "tt_hot": (125.0, 250.0, 240.0)}
    places = {name: cornermap.Place(temp, 1e-6, 1.0, high, low, dict(zip(cornermap.BASES, BASES[name])))
              for name, (temp, high, low) in readings.items()}
    found = cornermap.Levers(
        places=places, slopes={place: dict(SLOPES) for place in places}, drops=dict.fromkeys(places, -1.0),
        curves={place: dict.fromkeys(cornermap.LEVERS, GRID) for place in places},
        corners={"tt": corner(0.3, 5.0, 25.0), "ss_hot": corner(0.6, 9.0, 20.0), "ff_cold": corner(0.2, 4.0, 30.0)},
        held=2.6, supply_voltage=3.0, low_supply=(10.0, 0.0), sigma=5.0, offset=0.0, mirror=0.0,
        cross={place: dict.fromkeys(PAIRS, 0.0) for place in places}, grid=GRID)
    return dataclasses.replace(found, **changes)


def bias(tail_cold=math.exp(0.15), tail_hot=math.exp(-0.29), tail_level=1.0, drop=0.0, drop_linear=0.0):
    return cornermap.Bias({"tail": tail_level, "pull_up": 1.0, "follower": 1.0},
                          {"tail": tail_cold, "pull_up": 1.0, "follower": 1.0},
                          {"tail": tail_hot, "pull_up": 1.0, "follower": 1.0}, drop=drop, drop_linear=drop_linear)


def figures(found, point):
    return {name: float(value) for name, value in cornermap.figures(found, point).items()}


def test_a_point_inside_every_row_by_hand():
    found = figures(levers(), bias())
    assert found["ss_hot_mv"] == pytest.approx(200 - 145)
    assert found["ff_cold_mv"] == pytest.approx(-110 + 75)
    assert found["acquisition_us"] == pytest.approx(0.6 * math.exp(0.2 * 0.29))
    assert found["acquisition_ff_cold_us"] == pytest.approx(0.2 * math.exp(-0.2 * 0.15))
    assert found["supply_ua"] == pytest.approx(30 + 10 * (math.exp(0.15) - 1))
    assert found["headroom_v"] == pytest.approx(3.0 - 2.6 + 0.5 * 0.29)
    assert found["gap_mv"] == pytest.approx(9.29)
    assert found["spread"] == pytest.approx(math.exp(0.29))
    assert found["margin_z"] == pytest.approx(50 / 5)
    assert cornermap.excess(found, LIMITS) < 0


@pytest.mark.parametrize("past", [False, True])
def test_corner_row_at_ss_hot_just_inside_and_outside(past):
    reading = 60.5 if past else 59.5
    found = figures(levers(), bias(tail_hot=math.exp((reading - 200) / 500)))
    assert found["ss_hot_mv"] == pytest.approx(reading)
    assert (cornermap.excess(found, LIMITS) > 0) == past
    if past:
        assert cornermap.binding(found, LIMITS) == "corner_error at ss_hot"


@pytest.mark.parametrize("past", [False, True])
def test_corner_row_at_ff_cold_just_inside_and_outside(past):
    reading = -60.5 if past else -59.5
    found = figures(levers(), bias(tail_cold=math.exp((reading + 110) / 500)))
    assert found["ff_cold_mv"] == pytest.approx(reading)
    assert (cornermap.excess(found, LIMITS) > 0) == past
    if past:
        assert cornermap.binding(found, LIMITS) == "corner_error at ff_cold"


def at_ss_hot(field, base):
    def change(value):
        return {"corners": dict(levers().corners, ss_hot=dataclasses.replace(levers().corners["ss_hot"],
                                                                            **{field: base(value)}))}
    return change


def at_ff_cold(field, base):
    def change(value):
        return {"corners": dict(levers().corners, ff_cold=dataclasses.replace(levers().corners["ff_cold"],
                                                                             **{field: base(value)}))}
    return change


ROWS = {
    "acquisition": (at_ss_hot("acquisition", lambda value: value / math.exp(0.2 * 0.29)), 1.0, 1),
    "supply_current": (at_ff_cold("supply", lambda value: value - 10 * (math.exp(0.15) - 1)), 40.0, 1),
    "acquire gap": (at_ss_hot("gap", lambda value: value - 0.29), 12.0, 1),
    "headroom at ss_hot": (lambda value: {"held": 3.0 + 0.5 * 0.29 - value}, 0.15, -1),
    "yield_3v0": (lambda value: {"sigma": 50 / value}, 1.2816, -1),
}


@pytest.mark.parametrize("past", [False, True])
@pytest.mark.parametrize("row", ROWS)
def test_each_other_row_just_inside_and_outside(row, past):
    change, limit, side = ROWS[row]
    # headroom and the margin are leasts, every other row a most
    value = limit * (1 + side * (0.001 if past else -0.001))
    found = figures(levers(**change(value)), bias())
    assert (cornermap.excess(found, LIMITS) > 0) == past
    if past:
        assert cornermap.binding(found, LIMITS) == row


@pytest.mark.parametrize("past", [False, True])
def test_spread_just_inside_and_outside(past):
    level = 2.0 * (1.001 if past else 0.999)
    found = figures(levers(), bias(tail_level=level, tail_cold=1.0, tail_hot=1.0))
    assert found["spread"] == pytest.approx(level)
    assert (cornermap.excess(found, dataclasses.replace(LIMITS, corner_mv=1000.0, supply_ua=1000.0)) > 0) == past


@pytest.mark.parametrize("coefficient, refused", [(1 / 67 * 0.999, False), (1 / 67 * 1.001, True)])
def test_drop_below_zero_when_cold_is_refused(coefficient, refused):
    found = figures(levers(), bias(tail_cold=1.0, tail_hot=1.0, drop=0.01, drop_linear=coefficient))
    relaxed = dataclasses.replace(LIMITS, corner_mv=1000.0)
    assert math.isinf(cornermap.excess(found, relaxed)) == refused
    if refused:
        assert cornermap.binding(found, relaxed) == "series drop below zero"


def test_trim_centres_tt_by_hand():
    found = levers()
    logs = math.log(1.2)
    assert float(cornermap.trim(found, bias(tail_level=1.2))) == pytest.approx(0.5 * logs / 0.4, abs=1e-6)
    assert float(cornermap.errors(found, bias(tail_level=1.2))["tt"]) == pytest.approx(10.0, abs=1e-3)

    # with a cross term c the trim w solves 0.5 L - 0.4 w + c L w = 0
    crossed = levers(cross={place: dict.fromkeys(PAIRS, 0.0) | {"tail*hold_side": -0.2} for place in found.places})
    assert float(cornermap.trim(crossed, bias(tail_level=1.2))) == pytest.approx(0.5 * logs / (0.4 + 0.2 * logs),
                                                                                 abs=1e-6)


def test_drop_lowers_hot_and_raises_cold_by_hand():
    found = figures(levers(), bias(tail_cold=1.0, tail_hot=1.0, drop=0.1, drop_linear=0.01))
    assert found["ss_hot_mv"] == pytest.approx(200 - 100 * 0.01 * 98)
    assert found["ff_cold_mv"] == pytest.approx(-110 + 100 * 0.01 * 67)


def test_acquisition_counts_the_series_drop_by_hand():
    per_volt = {"tt": 1.0, "ss_hot": 2.0, "ff_cold": 3.0}
    found = levers(corners={name: dataclasses.replace(value, acquisition_drop=per_volt[name])
                            for name, value in levers().corners.items()})
    mapped = cornermap.per_corner(found, bias(tail_cold=1.0, tail_hot=1.0, drop=0.05, drop_linear=0.004),
                                  "acquisition_us")
    # MN2's trim takes out the drop's -0.05 V at tt: -0.4 w = 0.05
    width = -0.05 / 0.4
    for name, temp, acquisition in (("tt", 27.0, 0.3), ("ss_hot", 125.0, 0.6), ("ff_cold", -40.0, 0.2)):
        drop = 0.05 * (1 + 0.004 * (temp - 27.0))
        assert float(mapped[name]) == pytest.approx(acquisition * math.exp(-0.5 * width + per_volt[name] * drop))


def test_headroom_counts_the_cross_term_of_tail_and_pull_up_by_hand():
    pairs = {"tail*pull_up": 0.3, "tail*follower": -0.15, "tail*hold_side": 0.05, "pull_up*follower": 0.07,
             "pull_up*hold_side": -0.02, "follower*hold_side": 0.11}
    found = levers(cross={place: dict(pairs) for place in levers().places})
    # every current at 1 at tt leaves MN2 untrimmed
    point = cornermap.Bias({"tail": 1.0, "pull_up": 1.0, "follower": 1.0},
                           {"tail": 1.1, "pull_up": 0.9, "follower": 0.95},
                           {"tail": 0.8, "pull_up": 1.4, "follower": 1.2})
    tail, pull_up = math.log(0.8), math.log(1.4)
    assert float(cornermap.headroom(found, point)) == pytest.approx(
        3.0 - 2.6 - (0.5 * tail - 0.1 * pull_up + 0.3 * tail * pull_up))


def test_spread_takes_every_corner_by_hand():
    # the tail departs furthest at ff_cold, 1.1 times 0.5
    point = cornermap.Bias({"tail": 1.1, "pull_up": 0.9, "follower": 1.05},
                           {"tail": 0.5, "pull_up": 1.0, "follower": 0.95},
                           {"tail": 1.3, "pull_up": 1.2, "follower": 1.1})
    assert float(cornermap.spread(levers(), point)) == pytest.approx(1 / 0.55)


def test_shares_of_a_basis_by_hand():
    point = cornermap.Bias({"tail": 1.0, "pull_up": 1.0, "follower": 1.0},
                           shares={"tail": -0.5, "pull_up": 1.5, "follower": 1.5}, basis="veb")
    ratios = cornermap.currents(levers(), point, "ss_hot")
    assert float(ratios["tail"]) == pytest.approx(-0.5 * 1.2 + 1.5 * 0.8)
    assert float(ratios["pull_up"]) == pytest.approx(1.5 * 1.2 - 0.5 * 0.8)
    vgs = dataclasses.replace(point, basis="vgs")
    assert float(cornermap.currents(levers(), vgs, "ff_cold")["tail"]) == pytest.approx(-0.5 * 0.8 + 1.5 * 1.15)


def test_margin_counts_the_offset_together_and_each_copy_alone_by_hand():
    point = cornermap.Bias({"tail": 1.0, "pull_up": 1.0, "follower": 1.0},
                           shares={"tail": -0.5, "pull_up": 1.5, "follower": 1.5}, basis="veb")
    common = 100 * (0.5 * -0.5 - 0.1 * 1.5 - 0.05 * 1.5)
    assert float(cornermap.margin(levers(offset=0.1), point)) == pytest.approx(50 / math.hypot(5, common))
    alone = [10 * slope * math.hypot(share, 1 - share) for slope, share in ((0.5, -0.5), (0.1, 1.5), (0.05, 1.5))]
    assert float(cornermap.margin(levers(mirror=0.01), point)) == pytest.approx(
        50 / math.sqrt(25 + sum(part ** 2 for part in alone)))


@pytest.mark.parametrize("readings, side", [((10.0, 0.0), 50.0), ((-5.0, -15.0), 45.0)])
def test_margin_takes_the_nearer_side_either_way(readings, side):
    assert float(cornermap.margin(levers(low_supply=readings), bias())) == pytest.approx(side / 5)


@pytest.mark.parametrize("tt_supply, expected", [(35.0, 35.0), (25.0, 30 + 10 * (math.exp(0.15) - 1))])
def test_supply_is_the_greatest_of_the_corners_either_way(tt_supply, expected):
    changed = dict(levers().corners, tt=dataclasses.replace(levers().corners["tt"], supply=tt_supply))
    assert figures(levers(corners=changed), bias())["supply_ua"] == pytest.approx(expected)


def test_shares_of_a_quadratic_current_by_hand():
    # the tail's ratios sit exactly on the basis line at a share of -0.5
    point = bias(tail_cold=-0.5 * 0.78 + 1.5 * 1.3, tail_hot=-0.5 * 1.25 + 1.5 * 0.75)
    found, miss = cornermap.shares(levers(), point)
    assert float(found["tail"]) == pytest.approx(-0.5)
    assert float(found["pull_up"]) == pytest.approx(((1 - 1.3) * (0.78 - 1.3) + (1 - 0.75) * (1.25 - 0.75)) / (
        (0.78 - 1.3) ** 2 + (1.25 - 0.75) ** 2))
    assert float(miss) > 0.01


@pytest.mark.parametrize("high, low, expected", [(10.0, -20.0, -20.0), (20.0, -10.0, 20.0), (-5.0, -30.0, -30.0),
                                                 (30.0, 5.0, 30.0)])
def test_worst_picks_the_larger_magnitude_either_way(high, low, expected):
    assert float(cornermap.worst(high, low)) == expected


@pytest.mark.parametrize("ss_hot, ff_cold, expected", [(50.0, -55.0, "corner_error at ff_cold"),
                                                       (55.0, -50.0, "corner_error at ss_hot")])
def test_binding_picks_the_corner_nearer_its_limit_either_way(ss_hot, ff_cold, expected):
    found = {"ss_hot_mv": ss_hot, "ff_cold_mv": ff_cold, "acquisition_us": 0.5, "supply_ua": 20.0,
             "headroom_v": 0.5, "gap_mv": 5.0, "spread": 1.2, "margin_z": 5.0, "drop_cold_v": 0.0}
    assert cornermap.binding(found, LIMITS) == expected


def test_best_takes_the_least_excess_in_either_order():
    found = levers()
    good, poor = bias(), bias(tail_hot=math.exp((59.0 - 200) / 500))
    assert cornermap.best(found, LIMITS, [good, poor])[1] == cornermap.best(found, LIMITS, [poor, good])[1]
    assert cornermap.best(found, LIMITS, [poor, good])[1].hot["tail"] == pytest.approx(math.exp(-0.29))


def test_missing_slope_is_refused_by_name():
    found = levers()
    slopes = {place: dict(values) for place, values in found.slopes.items()}
    del slopes["ss_hot"]["follower"]
    with pytest.raises(cornermap.MapError, match="no follower slope at ss_hot"):
        cornermap.figures(levers(slopes=slopes), bias())


def test_garbled_slope_is_refused_by_name():
    slopes = {place: dict(SLOPES) for place in levers().places}
    slopes["ff_cold"]["tail"] = math.nan
    with pytest.raises(cornermap.MapError, match="tail slope at ff_cold is not a number"):
        cornermap.figures(levers(slopes=slopes), bias())


def test_missing_cross_term_current_basis_and_corner_are_refused():
    with pytest.raises(cornermap.MapError, match="no cross term of tail and pull_up at tt"):
        cornermap.figures(levers(cross={place: {} for place in levers().places}), bias())
    point = bias()
    del point.levels["follower"]
    with pytest.raises(cornermap.MapError, match="no follower current"):
        cornermap.figures(levers(), point)
    shared = cornermap.Bias({"tail": 1.0, "pull_up": 1.0, "follower": 1.0},
                            shares={"tail": 0.5, "pull_up": 1.5, "follower": 1.5}, basis="nobasis")
    with pytest.raises(cornermap.MapError, match="unknown basis 'nobasis'"):
        cornermap.figures(levers(), shared)
    with pytest.raises(cornermap.MapError, match="no acquire and supply runs at ff_cold"):
        cornermap.figures(levers(corners={name: levers().corners[name] for name in ("tt", "ss_hot")}), bias())


def test_ratio_outside_the_equations_grid_gives_no_point():
    found = cornermap.errors(levers(), bias(tail_hot=0.2))
    assert math.isnan(float(found["ss_hot"]))
    assert math.isnan(float(cornermap.excess(cornermap.figures(levers(), bias(tail_hot=0.2)), LIMITS)))


def test_ratio_at_passes_through_its_three_points():
    assert cornermap.ratio_at(0.8, 1.3, -40.0) == pytest.approx(0.8)
    assert cornermap.ratio_at(0.8, 1.3, 27.0) == pytest.approx(1.0)
    assert cornermap.ratio_at(0.8, 1.3, 125.0) == pytest.approx(1.3)
    assert float(cornermap.linear(1.98)) == pytest.approx(1 - 67 / 98 * 0.98)
    assert cornermap.ratio_at(float(cornermap.linear(1.5)), 1.5, 76.0) == pytest.approx(1.25)


def test_offset_budget_by_hand():
    point = cornermap.Bias({"tail": 1.0, "pull_up": 1.0, "follower": 1.0},
                           shares={"tail": -0.5, "pull_up": 1.5, "follower": 1.5}, basis="veb")
    found = levers(offset=0.1)
    budget = float(cornermap.offset_for(found, point, 2.0))
    assert budget == pytest.approx(math.sqrt(25.0 ** 2 - 5.0 ** 2) / 475.0)
    assert float(cornermap.margin(levers(offset=budget), point)) == pytest.approx(2.0)
    assert float(cornermap.offset_for(found, point, 20.0)) == 0.0
