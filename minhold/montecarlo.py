import math
import os
import statistics
from dataclasses import dataclass

from scipy import stats

from . import benches, ngspice

# the study draws its samples from the first range and every confirmation from the second, so that a confirmation
# never repeats a sample that the study saw
STUDY_SEEDS = 1
CONFIRM_SEEDS = 1_000_001
CONFIDENCE = 0.95


class MonteCarloError(ValueError):
    pass


def study_seeds(count):
    if count >= CONFIRM_SEEDS - STUDY_SEEDS:
        raise MonteCarloError(f"{count} study samples would reach the confirmation seeds")
    return range(STUDY_SEEDS, STUDY_SEEDS + count)


def confirm_seeds(count):
    return range(CONFIRM_SEEDS, CONFIRM_SEEDS + count)


def _count(value, what):
    if isinstance(value, bool) or not isinstance(value, int):
        raise MonteCarloError(f"{what} {value!r} is not a whole number")
    return value


def wilson(passes, count, confidence=CONFIDENCE):
    """(low, high) of the Wilson score interval of passes out of count."""
    passes, count = _count(passes, "pass count"), _count(count, "sample count")
    if count < 1 or not 0 <= passes <= count:
        raise MonteCarloError(f"{passes} passes out of {count} samples")
    interval = stats.binomtest(passes, count).proportion_ci(confidence_level=confidence, method="wilson")
    return float(interval.low), float(interval.high)


def worst(readings):
    """The reading of the largest magnitude, sign kept; of two equal magnitudes the first."""
    values = list(readings)
    if not values:
        raise MonteCarloError("no readings to take the worst of")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise MonteCarloError(f"readings {values} are not all finite numbers")
    return max(values, key=abs)


def normal_yield(values, limit):
    """Share within +-limit of a normal fit of values, which ranks designs that pass every sample too."""
    values = list(values)
    if len(values) < 2:
        raise MonteCarloError(f"{len(values)} values give no normal fit")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise MonteCarloError("a value of the normal fit is not a finite number")
    if not limit > 0:
        raise MonteCarloError(f"limit {limit!r} is not positive")
    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    if sigma == 0:
        return 1.0 if abs(mean) <= limit else 0.0
    return float(stats.norm.cdf((limit - mean) / sigma) - stats.norm.cdf((-limit - mean) / sigma))


def sample_worst(figures, where):
    """Worst capture reading of one sample (mV), from every reading that the bench prints."""
    found = benches.every_reading(figures, where)
    return worst(found.values())


def sample_extremes(figures, where):
    """(highest, lowest) capture reading of one sample (mV), from every reading that the bench prints."""
    found = benches.every_reading(figures, where)
    return max(found.values()), min(found.values())


def _side(values, what):
    values = list(values)
    if len(values) < 2:
        raise MonteCarloError(f"{len(values)} {what} readings give no margin")
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
               for value in values):
        raise MonteCarloError(f"a {what} reading is missing or not a finite number")
    sigma = statistics.stdev(values)
    if sigma == 0:
        raise MonteCarloError(f"the {what} readings have a sigma of zero, so they give no margin")
    return statistics.fmean(values), sigma


def margin(highs, lows, limit):
    """Margin in sigmas of the readings to +-limit, the lesser of the highest readings' to +limit and the lowest
    readings' to -limit; a sample's signed worst would split a centred design into two groups."""
    if isinstance(limit, bool) or not (isinstance(limit, (int, float)) and limit > 0):
        raise MonteCarloError(f"limit {limit!r} is not positive")
    high_mean, high_sigma = _side(highs, "highest")
    low_mean, low_sigma = _side(lows, "lowest")
    return min((limit - high_mean) / high_sigma, (low_mean + limit) / low_sigma)


@dataclass(frozen=True)
class Result:
    """One Monte Carlo batch: each sample's highest and lowest reading, in seed order, and the samples that gave no
    value."""

    seeds: tuple
    highs: tuple
    lows: tuple
    failed: tuple
    limit: float
    stopped: bool = False

    @property
    def worsts(self):
        """Each sample's reading of the larger magnitude, sign kept."""
        return tuple(high if abs(high) >= abs(low) else low for high, low in zip(self.highs, self.lows))

    @property
    def count(self):
        return len(self.highs) + len(self.failed)

    @property
    def passes(self):
        return sum(abs(value) <= self.limit for value in self.worsts)

    @property
    def interval(self):
        return wilson(self.passes, self.count)

    @property
    def fitted_yield(self):
        return normal_yield(self.worsts, self.limit) * len(self.worsts) / self.count

    @property
    def margin(self):
        """The margin in sigmas; a sample that gave no value leaves the batch without one."""
        if self.failed:
            raise MonteCarloError(f"{len(self.failed)} sample(s) gave no reading, seed {self.failed[0]} first")
        return margin(self.highs, self.lows, self.limit)

    @property
    def margin_or_none(self):
        """The margin in sigmas, or None where the batch gives none."""
        try:
            return self.margin
        except MonteCarloError:
            return None

    @property
    def mean(self):
        return statistics.fmean(self.worsts)

    @property
    def sigma(self):
        return statistics.stdev(self.worsts)

    def record(self):
        """The figures that a trial and a confirmation keep."""
        low, high = self.interval
        found = {"samples": self.count, "passes": self.passes, "failed": len(self.failed), "wilson_low": low,
                 "wilson_high": high, "stopped": self.stopped}
        if len(self.worsts) >= 2:
            found.update(fitted_yield=self.fitted_yield, mean_mv=self.mean, sigma_mv=self.sigma,
                         high_mean_mv=statistics.fmean(self.highs), high_sigma_mv=statistics.stdev(self.highs),
                         low_mean_mv=statistics.fmean(self.lows), low_sigma_mv=statistics.stdev(self.lows),
                         margin_z=self.margin_or_none)
        return found


def run(block, circuit, bench, corner, seeds, limit, kit, folder="build/runs/montecarlo", workers=None,
        batch=None, fails_allowed=None, label=None, progress=print):
    """Monte Carlo of one of the block's capture benches at one corner, a deck a seed, in batches with a progress
    line each.

    With fails_allowed, the run stops after the batch in which more samples than that have failed the limit, because
    no later sample can bring the count back."""
    seeds = list(seeds)
    if not seeds:
        raise MonteCarloError("no seeds to run")
    body = benches.body(block.NAME, bench, circuit)
    label = label or f"{bench} {corner.name} {corner.vdd:g} V"
    size = batch or 4 * (workers or len(os.sched_getaffinity(0)))
    highs, lows, failed, done = [], [], [], []
    for start in range(0, len(seeds), size):
        part = seeds[start:start + size]
        decks = [ngspice.Deck(f"{bench}_{corner.name}_{seed}", body, corner, kit=kit, seed=seed, wants=("error_mv",),
                              timeout=600) for seed in part]
        for seed, deck, figures in zip(part, decks, ngspice.run(decks, folder, workers, keep_errors=True)):
            done.append(seed)
            try:
                if isinstance(figures, ngspice.RunError):
                    raise figures
                high, low = sample_extremes(figures, deck.name)
                highs.append(high)
                lows.append(low)
            except (ngspice.RunError, MonteCarloError):
                failed.append(seed)
        result = Result(tuple(done), tuple(highs), tuple(lows), tuple(failed), limit)
        if progress:
            progress(f"{label}: {result.count} of {len(seeds)} samples, {result.passes} pass")
        if fails_allowed is not None and result.count - result.passes > fails_allowed:
            return Result(tuple(done), tuple(highs), tuple(lows), tuple(failed), limit, stopped=len(done) < len(seeds))
    return Result(tuple(done), tuple(highs), tuple(lows), tuple(failed), limit)


@dataclass(frozen=True)
class Spread:
    """One figure of a bench over mismatch samples: the values of the samples that ran, and the seeds that failed."""

    values: tuple
    failed: tuple

    @property
    def mean(self):
        if not self.values:
            raise MonteCarloError(f"no sample gave a value, {len(self.failed)} failed")
        return statistics.fmean(self.values)

    @property
    def sigma(self):
        if len(self.values) < 2:
            raise MonteCarloError(f"a sigma needs 2 samples or more, not {len(self.values)}")
        return statistics.stdev(self.values)

    @property
    def relative(self):
        """Sigma over the mean's magnitude."""
        if self.mean == 0:
            raise MonteCarloError("the mean is zero, so sigma over mean has no value")
        return self.sigma / abs(self.mean)


def spread(block, circuit, bench, figure, corner, seeds, kit, folder="build/runs/montecarlo", workers=None):
    """Monte Carlo of one figure of any bench of a block at one corner, a deck a seed."""
    seeds = list(seeds)
    if not seeds:
        raise MonteCarloError("no seeds to run")
    body = benches.body(block.NAME, bench, circuit)
    decks = [ngspice.Deck(f"{bench}_{corner.name}_{seed}", body, corner, kit=kit, seed=seed, wants=(figure,),
                          timeout=600) for seed in seeds]
    values, failed = [], []
    for seed, figures in zip(seeds, ngspice.run(decks, folder, workers, keep_errors=True)):
        if isinstance(figures, ngspice.RunError):
            failed.append(seed)
        else:
            values.append(figures[figure])
    return Spread(tuple(values), tuple(failed))
