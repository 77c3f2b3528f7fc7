import math

import pytest

from minhold import blocks, montecarlo, netlist, ngspice, sizing

DETECTOR = blocks.get("detector")
Z95 = 1.959963984540054


def wilson_by_hand(passes, count, z=Z95):
    share = passes / count
    middle = (share + z * z / (2 * count)) / (1 + z * z / count)
    half = z * math.sqrt(share * (1 - share) / count + z * z / (4 * count * count)) / (1 + z * z / count)
    return middle - half, middle + half


def normal_by_hand(mean, sigma, limit):
    def cdf(x):
        return 0.5 * (1 + math.erf(x / math.sqrt(2)))

    return cdf((limit - mean) / sigma) - cdf((-limit - mean) / sigma)


# the yield's figures against hand calculations

def test_wilson_at_293_of_300():
    low, high = montecarlo.wilson(293, 300)
    assert (low, high) == pytest.approx(wilson_by_hand(293, 300), abs=1e-9)
    assert low == pytest.approx(0.9526, abs=1e-4) and high == pytest.approx(0.9887, abs=1e-4)


def test_wilson_at_the_ends():
    assert montecarlo.wilson(300, 300)[1] == pytest.approx(1.0)
    assert montecarlo.wilson(0, 300)[0] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("passes, count", [(301, 300), (-1, 300), (0, 0), (2.0, 3), (True, 3), ("2", 3)])
def test_wilson_refuses_a_garbled_count(passes, count):
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.wilson(passes, count)


def test_normal_fit_against_hand_calculation():
    values = [-50.0, -40.0, -30.0]
    assert montecarlo.normal_yield(values, 60) == pytest.approx(normal_by_hand(-40, 10, 60), abs=1e-12)
    assert montecarlo.normal_yield(values, 60) == pytest.approx(0.97725, abs=1e-5)
    assert montecarlo.normal_yield([-10.0, 0.0, 10.0], 20) == pytest.approx(0.95450, abs=1e-5)


def test_normal_fit_of_equal_values():
    assert montecarlo.normal_yield([59.0, 59.0], 60) == 1.0
    assert montecarlo.normal_yield([61.0, 61.0], 60) == 0.0


@pytest.mark.parametrize("value, share", [
    (59.999, 1.0), (60.0, 1.0), (60.001, 0.0),
    (-59.999, 1.0), (-60.0, 1.0), (-60.001, 0.0),
])
def test_normal_fit_of_equal_values_at_the_limit(value, share):
    assert montecarlo.normal_yield([value, value, value], 60) == share


@pytest.mark.parametrize("values", [[], [1.0], [1.0, math.nan], [1.0, "2"], [1.0, math.inf]])
def test_normal_fit_refuses_missing_or_garbled_values(values):
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.normal_yield(values, 60)


@pytest.mark.parametrize("readings, worst", [
    ([-30.0, 40.0], 40.0),
    ([40.0, -30.0], 40.0),
    ([-50.0, 40.0], -50.0),
    ([40.0, -50.0], -50.0),
])
def test_worst_reading_keeps_its_sign_in_either_order(readings, worst):
    assert montecarlo.worst(readings) == worst


@pytest.mark.parametrize("readings", [[], [1.0, math.nan], [None]])
def test_worst_refuses_missing_or_garbled_readings(readings):
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.worst(readings)


@pytest.mark.parametrize("first, step, worst", [(-5.0, 7.0, 7.0), (7.0, -5.0, 7.0), (-9.0, 7.0, -9.0)])
def test_sample_worst_takes_every_reading(first, step, worst):
    figures = {"error_first10": first, "error_step101": step, "error_last10": 1.0, "error_mv": 0.0, "high": 99.0}
    assert montecarlo.sample_worst(figures, "deck") == worst


@pytest.mark.parametrize("first, step, extremes", [
    (-5.0, 7.0, (7.0, -5.0)), (7.0, -5.0, (7.0, -5.0)), (3.0, 2.0, (3.0, 1.0)),
])
def test_sample_extremes_take_every_reading(first, step, extremes):
    figures = {"error_first10": first, "error_step101": step, "error_last10": 1.0, "error_mv": -50.0, "high": 99.0}
    assert montecarlo.sample_extremes(figures, "deck") == extremes


@pytest.mark.parametrize("figures", [
    {"error_mv": 3.0}, {"error_first10": 1.0}, {"error_first10": 1.0, "error_last10": math.nan},
])
def test_sample_extremes_refuse_missing_readings(figures):
    with pytest.raises(ngspice.RunError, match="deck deck"):
        montecarlo.sample_extremes(figures, "deck")


def test_sample_worst_refuses_a_run_without_readings():
    with pytest.raises(ngspice.RunError, match="no readings"):
        montecarlo.sample_worst({"error_mv": 3.0}, "deck")


@pytest.mark.parametrize("high, low, passes", [
    (60.0, -10.0, 1), (60.001, -10.0, 0), (10.0, -60.0, 1), (10.0, -60.001, 0),
])
def test_result_counts_a_pass_up_to_the_limit(high, low, passes):
    result = montecarlo.Result((1, 2), (high, 1.0), (low, -1.0), (), 60.0)
    assert result.passes == passes + 1


def test_result_counts_a_failed_sample_as_a_fail():
    result = montecarlo.Result((1, 2, 3), (1.0, 2.0), (-0.5, 1.5), (3,), 60.0)
    assert result.worsts == (1.0, 2.0)
    assert (result.count, result.passes) == (3, 2)
    assert result.fitted_yield == pytest.approx(2 / 3, abs=1e-6)
    assert result.interval == pytest.approx(wilson_by_hand(2, 3), abs=1e-9)
    with pytest.raises(montecarlo.MonteCarloError, match="1 sample\\(s\\) gave no reading, seed 3 first"):
        result.margin
    assert result.record()["margin_z"] is None


@pytest.mark.parametrize("high, low, worst", [(40.0, -30.0, 40.0), (30.0, -40.0, -40.0), (-5.0, -9.0, -9.0)])
def test_result_worst_is_the_larger_magnitude(high, low, worst):
    assert montecarlo.Result((1,), (high,), (low,), (), 60.0).worsts == (worst,)


# the margin in sigmas

def test_margin_against_hand_calculation():
    highs, lows = (10.0, 12.0, 14.0), (-20.0, -24.0, -28.0)

    # high side (60 - 12) / 2 = 24, low side (-24 + 60) / 4 = 9
    assert montecarlo.margin(highs, lows, 60) == pytest.approx(9.0, abs=1e-12)
    assert montecarlo.margin(highs, lows, 30) == pytest.approx(1.5, abs=1e-12)


# the high side at (60 - 40) / 10 = 2 binds, then the low side
@pytest.mark.parametrize("highs, lows, z", [
    ((30.0, 40.0, 50.0), (-1.0, -2.0, -3.0), 2.0),
    ((1.0, 2.0, 3.0), (-30.0, -40.0, -50.0), 2.0),
    ((30.0, 40.0, 50.0), (-10.0, -20.0, -30.0), 2.0),
    ((10.0, 20.0, 30.0), (-30.0, -40.0, -50.0), 2.0),
    ((30.0, 40.0, 50.0), (-20.0, -30.0, -40.0), 2.0),
    ((20.0, 30.0, 40.0), (-30.0, -40.0, -50.0), 2.0),
])
def test_margin_takes_the_binding_side_in_either_order(highs, lows, z):
    assert montecarlo.margin(highs, lows, 60) == pytest.approx(z, abs=1e-12)


@pytest.mark.parametrize("highs, lows, z", [
    ((59.0, 61.0), (-1.0, -3.0), 0.0),
    ((60.0, 62.0), (-1.0, -3.0), -1 / math.sqrt(2)),
    ((1.0, 3.0), (-59.0, -61.0), 0.0),
    ((1.0, 3.0), (-60.0, -62.0), -1 / math.sqrt(2)),
])
def test_margin_at_and_just_past_the_limit(highs, lows, z):
    assert montecarlo.margin(highs, lows, 60) == pytest.approx(z, abs=1e-12)


def test_centred_design_scores_by_both_sides():
    highs, lows = (7.0, 9.0, 6.0, 10.0), (-11.0, -8.0, -12.0, -9.0)
    result = montecarlo.Result((1, 2, 3, 4), highs, lows, (), 60.0)

    # the signed worsts split into two groups near +9.5 and -11.5 mV
    assert result.worsts == (-11.0, 9.0, -12.0, 10.0)

    # both sides have a sigma of sqrt(10 / 3); the low side binds at (-10 + 60) / sigma
    assert result.margin == pytest.approx(50 / math.sqrt(10 / 3), abs=1e-9)
    assert result.margin == pytest.approx(27.386, abs=1e-3)

    # the signed worst, mean -1 and sigma sqrt(442 / 3), would give about a fifth of it
    signed = montecarlo.margin(result.worsts, result.worsts, 60)
    assert signed == pytest.approx(59 / math.sqrt(442 / 3), abs=1e-9)
    assert signed < 5 < 27 < result.margin


@pytest.mark.parametrize("highs, lows, name", [
    ((8.0, 8.0, 8.0), (-9.0, -10.0, -11.0), "the highest readings have a sigma of zero"),
    ((7.0, 8.0, 9.0), (-10.0, -10.0, -10.0), "the lowest readings have a sigma of zero"),
    ((8.0, None, 9.0), (-9.0, -10.0, -11.0), "a highest reading is missing"),
    ((7.0, 8.0, 9.0), (-9.0, math.nan, -11.0), "a lowest reading is missing"),
    ((7.0, math.nan, 9.0), (-9.0, -10.0, -11.0), "a highest reading is missing"),
    ((7.0, 8.0, 9.0), (-9.0, None, -11.0), "a lowest reading is missing"),
    ((7.0, math.inf, 9.0), (-9.0, -10.0, -11.0), "a highest reading is missing"),
    ((7.0, "8", 9.0), (-9.0, -10.0, -11.0), "a highest reading is missing"),
    ((7.0, 8.0, 9.0), (-9.0, True, -11.0), "a lowest reading is missing"),
    ((8.0,), (-9.0, -10.0), "1 highest readings give no margin"),
    ((8.0, 9.0), (), "0 lowest readings give no margin"),
])
def test_margin_refuses_by_name(highs, lows, name):
    with pytest.raises(montecarlo.MonteCarloError, match=name):
        montecarlo.margin(highs, lows, 60)


@pytest.mark.parametrize("limit", [0, -60, math.nan, "60", None, True])
def test_margin_refuses_a_garbled_limit(limit):
    with pytest.raises(montecarlo.MonteCarloError, match="is not positive"):
        montecarlo.margin((7.0, 8.0, 9.0), (-9.0, -10.0, -11.0), limit)


# the record of a batch

def test_record_against_hand_calculation():
    result = montecarlo.Result((1, 2, 3), (4.0, 12.0, 5.0), (-3.0, -2.0, -19.0), (), 60.0)
    found = result.record()
    assert result.worsts == (4.0, 12.0, -19.0)

    # worsts (4, 12, -19), highs (4, 12, 5) and lows (-3, -2, -19), each with sample sigma
    assert found["mean_mv"] == pytest.approx(-1.0, abs=1e-12)
    assert found["sigma_mv"] == pytest.approx(math.sqrt(259), abs=1e-12)
    assert found["high_mean_mv"] == pytest.approx(7.0, abs=1e-12)
    assert found["high_sigma_mv"] == pytest.approx(math.sqrt(19), abs=1e-12)
    assert found["low_mean_mv"] == pytest.approx(-8.0, abs=1e-12)
    assert found["low_sigma_mv"] == pytest.approx(math.sqrt(91), abs=1e-12)
    assert found["margin_z"] == pytest.approx(52 / math.sqrt(91), abs=1e-12)
    assert found["fitted_yield"] == pytest.approx(normal_by_hand(-1.0, math.sqrt(259), 60), abs=1e-12)
    assert (found["samples"], found["passes"], found["failed"], found["stopped"]) == (3, 3, 0, False)
    assert (found["wilson_low"], found["wilson_high"]) == pytest.approx(wilson_by_hand(3, 3), abs=1e-9)
    assert (result.mean, result.sigma) == (found["mean_mv"], found["sigma_mv"])


def test_record_of_one_sample_has_no_fit():
    found = montecarlo.Result((1,), (4.0,), (-3.0,), (), 60.0).record()
    assert found["samples"] == 1 and found["passes"] == 1
    assert not {"mean_mv", "sigma_mv", "fitted_yield", "margin_z"} & set(found)


def test_record_without_a_margin():
    found = montecarlo.Result((1, 2), (4.0, 4.0), (-3.0, -2.0), (), 60.0).record()
    assert found["margin_z"] is None and found["high_sigma_mv"] == 0.0


def test_seed_ranges_never_meet():
    assert max(montecarlo.study_seeds(500)) < min(montecarlo.confirm_seeds(300))
    with pytest.raises(montecarlo.MonteCarloError, match="confirmation seeds"):
        montecarlo.study_seeds(montecarlo.CONFIRM_SEEDS)


# real decks

@pytest.fixture(scope="module")
def circuit():
    return netlist.render("detector", sizing.load(sizing.path_of("detector", "sky130"), "detector"))


def test_batch_gives_progress_and_keeps_seed_order(circuit, tmp_path):
    lines = []
    corner = ngspice.Corner("tt_low", "tt", 3.0, 27.0)
    result = montecarlo.run(DETECTOR, circuit, "capture_short", corner, [5, 6, 7], 60.0, "sky130", folder=tmp_path, workers=2,
                            batch=2, progress=lines.append)
    assert result.seeds == (5, 6, 7) and result.passes == 3 and not result.failed
    assert lines == ["capture_short tt_low 3 V: 2 of 3 samples, 2 pass", "capture_short tt_low 3 V: 3 of 3 samples, 3 pass"]

    assert all(high > low for high, low in zip(result.highs, result.lows))

    # the same seed reads the same, and another seed reads otherwise
    again = montecarlo.run(DETECTOR, circuit, "capture_short", corner, [6, 5], 60.0, "sky130", folder=tmp_path, workers=2,
                           progress=None)
    assert again.highs == (result.highs[1], result.highs[0]) and again.lows == (result.lows[1], result.lows[0])
    assert again.worsts == (result.worsts[1], result.worsts[0])
    assert len(set(result.worsts)) == 3


def test_batch_stops_once_it_cannot_pass(circuit, tmp_path):
    corner = ngspice.Corner("tt_low", "tt", 3.0, 27.0)
    result = montecarlo.run(DETECTOR, circuit, "capture_short", corner, [1, 2, 3, 4], 1.0, "sky130", folder=tmp_path, workers=1,
                            batch=1, fails_allowed=1, progress=None)
    assert result.stopped and result.count == 2 and result.passes == 0


def test_batch_counts_a_broken_deck_as_failed(circuit, tmp_path):
    corner = ngspice.Corner("tt_low", "tt", 3.0, 27.0)
    broken = circuit.replace("XMN1 a in tail vss", "XMN1 a in tail")
    result = montecarlo.run(DETECTOR, broken, "capture_short", corner, [1, 2], 60.0, "sky130", folder=tmp_path, workers=2,
                            progress=None)
    assert result.failed == (1, 2) and result.passes == 0


# spread of one figure

def test_spread_gives_sigma_over_mean_by_hand():
    found = montecarlo.Spread((0.70, 0.72, 0.74), ())
    assert found.mean == pytest.approx(0.72)
    assert found.relative == pytest.approx(0.02 / 0.72)
    assert montecarlo.Spread((0.74, 0.70, 0.72), ()).relative == pytest.approx(found.relative)


@pytest.mark.parametrize("values, message", [((0.7,), "2 samples or more"), ((-0.1, 0.1), "mean is zero"),
                                            ((), "no sample gave a value")])
def test_spread_without_a_value_fails(values, message):
    with pytest.raises(montecarlo.MonteCarloError, match=message):
        montecarlo.Spread(values, ()).relative


def test_spread_without_seeds_fails():
    with pytest.raises(montecarlo.MonteCarloError, match="no seeds"):
        montecarlo.spread(None, "", "dc", "vref_v", None, [], "sky130")
