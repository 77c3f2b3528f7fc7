import math

import pytest

from minhold import montecarlo, netlist, ngspice, sizing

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


def test_sample_worst_refuses_a_run_without_readings():
    with pytest.raises(ngspice.RunError, match="no readings"):
        montecarlo.sample_worst({"error_mv": 3.0}, "deck")


@pytest.mark.parametrize("value, passes", [(60.0, 1), (60.001, 0), (-60.0, 1), (-60.001, 0)])
def test_result_counts_a_pass_up_to_the_limit(value, passes):
    result = montecarlo.Result((1, 2), (value, 0.0), (), 60.0)
    assert result.passes == passes + 1


def test_result_counts_a_failed_sample_as_a_fail():
    result = montecarlo.Result((1, 2, 3), (1.0, 2.0), (3,), 60.0)
    assert (result.count, result.passes) == (3, 2)
    assert result.fitted_yield == pytest.approx(2 / 3, abs=1e-6)
    assert result.interval == pytest.approx(wilson_by_hand(2, 3), abs=1e-9)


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
    result = montecarlo.run(circuit, "capture_short", corner, [5, 6, 7], 60.0, folder=tmp_path, workers=2, batch=2,
                            progress=lines.append)
    assert result.seeds == (5, 6, 7) and result.passes == 3 and not result.failed
    assert lines == ["capture_short tt_low 3 V: 2 of 3 samples, 2 pass", "capture_short tt_low 3 V: 3 of 3 samples, 3 pass"]

    # the same seed reads the same, and another seed reads otherwise
    again = montecarlo.run(circuit, "capture_short", corner, [6, 5], 60.0, folder=tmp_path, workers=2, progress=None)
    assert again.worsts == (result.worsts[1], result.worsts[0])
    assert len(set(result.worsts)) == 3


def test_batch_stops_once_it_cannot_pass(circuit, tmp_path):
    corner = ngspice.Corner("tt_low", "tt", 3.0, 27.0)
    result = montecarlo.run(circuit, "capture_short", corner, [1, 2, 3, 4], 1.0, folder=tmp_path, workers=1, batch=1,
                            fails_allowed=1, progress=None)
    assert result.stopped and result.count == 2 and result.passes == 0


def test_batch_counts_a_broken_deck_as_failed(circuit, tmp_path):
    corner = ngspice.Corner("tt_low", "tt", 3.0, 27.0)
    broken = circuit.replace("XMN1 a in tail vss", "XMN1 a in tail")
    result = montecarlo.run(broken, "capture_short", corner, [1, 2], 60.0, folder=tmp_path, workers=2, progress=None)
    assert result.failed == (1, 2) and result.passes == 0
