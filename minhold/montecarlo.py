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
    _, found = benches.readings_centre(figures, where)
    return worst(found.values())


@dataclass(frozen=True)
class Result:
    """One Monte Carlo batch: each sample's worst reading, in seed order, and the samples that gave no value."""

    seeds: tuple
    worsts: tuple
    failed: tuple
    limit: float
    stopped: bool = False

    @property
    def count(self):
        return len(self.worsts) + len(self.failed)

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
            found.update(fitted_yield=self.fitted_yield, mean_mv=self.mean, sigma_mv=self.sigma)
        return found


def run(circuit, bench, corner, seeds, limit, kit="sky130", folder="build/runs/montecarlo", workers=None,
        batch=None, fails_allowed=None, label=None, progress=print, block="detector"):
    """Monte Carlo of one capture bench at one corner, a deck a seed, in batches with a progress line each.

    With fails_allowed, the run stops after the batch in which more samples than that have failed the limit, because
    no later sample can bring the count back."""
    seeds = list(seeds)
    if not seeds:
        raise MonteCarloError("no seeds to run")
    body = benches.body(block, bench, circuit)
    label = label or f"{bench} {corner.name} {corner.vdd:g} V"
    size = batch or 4 * (workers or len(os.sched_getaffinity(0)))
    worsts, failed, done = [], [], []
    for start in range(0, len(seeds), size):
        part = seeds[start:start + size]
        decks = [ngspice.Deck(f"{bench}_{corner.name}_{seed}", body, corner, kit=kit, seed=seed, wants=("error_mv",),
                              timeout=600) for seed in part]
        for seed, deck, figures in zip(part, decks, ngspice.run(decks, folder, workers, keep_errors=True)):
            done.append(seed)
            try:
                if isinstance(figures, ngspice.RunError):
                    raise figures
                worsts.append(sample_worst(figures, deck.name))
            except (ngspice.RunError, MonteCarloError):
                failed.append(seed)
        result = Result(tuple(done), tuple(worsts), tuple(failed), limit)
        if progress:
            progress(f"{label}: {result.count} of {len(seeds)} samples, {result.passes} pass")
        if fails_allowed is not None and result.count - result.passes > fails_allowed:
            return Result(tuple(done), tuple(worsts), tuple(failed), limit, stopped=len(done) < len(seeds))
    return Result(tuple(done), tuple(worsts), tuple(failed), limit)
