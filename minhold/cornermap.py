import functools
import math
from dataclasses import dataclass, field

import numpy

CURRENTS = ("tail", "pull_up", "follower")
LEVERS = (*CURRENTS, "hold_side")
REFERENCE_TEMP = 27.0
COLD, HOT = -40.0, 125.0
# MN2's trim that centres the error at tt again stays within these ratios of its width
TRIM_RANGE = (0.25, 4.0)


class MapError(ValueError):
    pass


@dataclass(frozen=True)
class Place:
    """One corner or crossing of the lever runs: its temperature, the resistor bias's diode current (A), the factor
    by which the passives move a current set by a high poly resistor, and the capture readings (mV)."""

    temp: float
    current: float
    passives: float
    high: float
    low: float


@dataclass(frozen=True)
class Levers:
    """What the lever bench measured, with the equations' shape of each lever.

    slopes holds d(centre)/d(ln x) in V of each lever at each place and drops d(centre)/d(drop); curves holds, for
    each place and lever, the equations' centre shift (V) at each ln x of their grid, scaled to a slope of 1 V, and
    cross, for each place and pair of levers named "first*second", the equations' d2(centre)/d(ln x)d(ln y) in V."""

    places: dict
    slopes: dict
    drops: dict
    curves: dict
    acquisition: float
    acquisition_exponents: dict
    acquisition_drop: float
    supply: float
    supply_currents: dict
    held: float
    supply_voltage: float
    gap: float
    gap_slopes: dict
    gap_drop: float
    cross: dict = field(default_factory=dict)
    grid: tuple = field(default=())

    def slope(self, place, lever):
        try:
            value = self.slopes[place][lever]
        except KeyError:
            raise MapError(f"no {lever} slope at {place}") from None
        if value is None or not math.isfinite(value):
            raise MapError(f"the {lever} slope at {place} is not a number")
        return value

    def pair(self, place, first, second):
        for name in (f"{first}*{second}", f"{second}*{first}"):
            if name in self.cross.get(place, {}):
                return self.cross[place][name]
        raise MapError(f"no cross term of {first} and {second} at {place}")

    def shift(self, place, lever, logs):
        """Centre shift (V) of one lever at ln x: the measured slope times the equations' shape, nan outside their
        grid."""
        curve = self.curves.get(place, {}).get(lever)
        if curve is None:
            raise MapError(f"no equations' curve of {lever} at {place}")
        grid = numpy.asarray(self.grid)
        logs = numpy.asarray(logs, dtype=float)
        inside = (logs >= grid[0] - 1e-9) & (logs <= grid[-1] + 1e-9)
        return numpy.where(inside, self.slope(place, lever) * numpy.interp(logs, grid, curve), numpy.nan)


@dataclass(frozen=True)
class Bias:
    """A bias of the core: each current's 27 C value as a ratio to the resistor bias's at tt, each current's
    ratio to its 27 C value at -40 C and at 125 C, and the series drop (V at 27 C, linear coefficient 1/K)."""

    levels: dict
    cold: dict
    hot: dict
    drop: float = 0.0
    drop_linear: float = 0.0


def ratio_at(cold, hot, temp):
    """A current's ratio to its 27 C value at temp, on the quadratic through -40 C, 27 C and 125 C."""
    low, high = COLD - REFERENCE_TEMP, HOT - REFERENCE_TEMP
    square = ((hot - 1) / high - (cold - 1) / low) / (high - low)
    linear = (cold - 1) / low - square * low
    delta = temp - REFERENCE_TEMP
    return 1 + linear * delta + square * delta * delta


def currents(levers, bias, place):
    """{current: its ratio to the resistor bias's at the place}; a current set by a high poly resistor follows the
    passives, and none follows the supply or the process."""
    spot = levers.places[place]
    reference = levers.places["tt"].current
    found = {}
    for name in CURRENTS:
        for table in (bias.levels, bias.cold, bias.hot):
            if name not in table:
                raise MapError(f"the bias gives no {name} current")
        ratio = ratio_at(bias.cold[name], bias.hot[name], spot.temp)
        found[name] = numpy.asarray(bias.levels[name] * ratio * spot.passives * reference / spot.current)
        if numpy.any(found[name] <= 0):
            raise MapError(f"the {name} current is not positive at {place}")
    return found


def drop_at(bias, temp):
    return bias.drop * (1 + bias.drop_linear * (temp - REFERENCE_TEMP))


def logs_of(levers, bias, place):
    return {name: numpy.log(value) for name, value in currents(levers, bias, place).items()}


def unbalanced(levers, bias, place):
    """Centre shift (V) at a place from the currents, their cross terms and the drop, before MN2 is trimmed."""
    logs = logs_of(levers, bias, place)
    total = sum(levers.shift(place, name, logs[name]) for name in CURRENTS)
    for index, first in enumerate(CURRENTS):
        for second in CURRENTS[index + 1:]:
            total = total + levers.pair(place, first, second) * logs[first] * logs[second]
    return total + levers.drops[place] * drop_at(bias, levers.places[place].temp)


def trimmed(levers, bias, place, width):
    """Centre shift (V) of MN2's trim, ln of its width ratio, with its cross terms with the currents."""
    logs = logs_of(levers, bias, place)
    cross = sum(levers.pair(place, name, "hold_side") * logs[name] for name in CURRENTS)
    return levers.shift(place, "hold_side", width) + cross * width


def trim(levers, bias, rounds=8):
    """ln of MN2's width ratio that brings the centre at tt back where the resistor bias has it; nan where no width
    within TRIM_RANGE does."""
    wanted = -numpy.asarray(unbalanced(levers, bias, "tt"), dtype=float)
    low, high = (math.log(value) for value in TRIM_RANGE)
    logs = numpy.linspace(low, high, 801)
    shifts = levers.shift("tt", "hold_side", logs)
    order = numpy.argsort(shifts)
    width = numpy.interp(wanted, shifts[order], logs[order])
    step = 1e-3
    for _ in range(rounds):
        error = trimmed(levers, bias, "tt", width) - wanted
        slope = (trimmed(levers, bias, "tt", width + step) - trimmed(levers, bias, "tt", width - step)) / (2 * step)
        width = numpy.clip(width - error / slope, low, high)
    error = numpy.abs(trimmed(levers, bias, "tt", width) - wanted)
    return numpy.where(error < 1e-5, width, numpy.nan)


def worst(high, low):
    """The reading of larger magnitude, sign kept, as the capture bench's error_mv picks it."""
    high, low = numpy.asarray(high, dtype=float), numpy.asarray(low, dtype=float)
    return numpy.where(high + low >= 0, high, low)


def errors(levers, bias, places=None):
    """{place: error_mv} predicted once MN2 is trimmed; nan where no trim within TRIM_RANGE centres it."""
    width = trim(levers, bias)
    found = {}
    for place in places or levers.places:
        shift = 1000 * (unbalanced(levers, bias, place) + trimmed(levers, bias, place, numpy.nan_to_num(width)))
        spot = levers.places[place]
        found[place] = numpy.where(numpy.isnan(width), numpy.nan, worst(spot.high + shift, spot.low + shift))
    return found


def acquisition(levers, bias):
    """Acquisition at ss_hot (us), a power of each current's ratio and of MN2's width, and exponential in the drop."""
    found = currents(levers, bias, "ss_hot")
    width = trim(levers, bias)
    logs = sum(levers.acquisition_exponents[name] * numpy.log(found[name]) for name in CURRENTS)
    logs = logs + levers.acquisition_exponents["hold_side"] * width
    logs = logs + levers.acquisition_drop * drop_at(bias, levers.places["ss_hot"].temp)
    return levers.acquisition * numpy.exp(logs)


def gap(levers, bias):
    """The acquire bench's gap between the captured and the settled out at ss_hot (mV), linear in ln of each current
    and of MN2's width and in the drop."""
    found = currents(levers, bias, "ss_hot")
    total = sum(levers.gap_slopes[name] * numpy.log(found[name]) for name in CURRENTS)
    total = total + levers.gap_slopes["hold_side"] * trim(levers, bias)
    return levers.gap + total + levers.gap_drop * drop_at(bias, levers.places["ss_hot"].temp)


def spread(levers, bias):
    """The largest factor by which a current departs from the resistor bias's at tt or either extreme corner."""
    found = [numpy.abs(numpy.log(value)) for place in ("tt", "ss_hot", "ff_cold")
             for value in currents(levers, bias, place).values()]
    return numpy.exp(functools.reduce(numpy.maximum, found))


def supply(levers, bias):
    """Supply current at ff_cold (uA), linear in each current."""
    found = currents(levers, bias, "ff_cold")
    return levers.supply + sum(levers.supply_currents[name] * (found[name] - 1) for name in CURRENTS)


def headroom(levers, bias):
    """vdd less hold at ss_hot after the 1.6 V peak (V): the tail, the pull-up and MN2's trim move hold, the
    follower and the drop only move out."""
    found = currents(levers, bias, "ss_hot")
    width = numpy.nan_to_num(trim(levers, bias))
    moved = sum(levers.shift("ss_hot", name, numpy.log(found[name])) for name in ("tail", "pull_up"))
    moved = moved + levers.pair("ss_hot", "tail", "pull_up") * numpy.log(found["tail"]) * numpy.log(found["pull_up"])
    moved = moved + trimmed(levers, bias, "ss_hot", width) - levers.pair("ss_hot", "follower", "hold_side") * numpy.log(
        found["follower"]) * width
    return levers.supply_voltage - levers.held - moved


@dataclass(frozen=True)
class Limits:
    """The rows' limits, the least headroom of MP2 that the trimmed drops checked, the acquire bench's gap that
    leaves room for extraction, and the factor within which the map is trusted."""

    corner_mv: float
    acquisition_us: float
    supply_ua: float
    headroom_v: float
    gap_mv: float
    spread: float


def figures(levers, bias):
    found = errors(levers, bias, ("ss_hot", "ff_cold"))
    return {"ss_hot_mv": found["ss_hot"], "ff_cold_mv": found["ff_cold"], "acquisition_us": acquisition(levers, bias),
            "supply_ua": supply(levers, bias), "headroom_v": headroom(levers, bias), "gap_mv": gap(levers, bias),
            "spread": spread(levers, bias)}


def excess(found, limits):
    """How far the worst of the rows lies past its limit, as a fraction of it; at most 0 where all hold, nan where
    no trim centres the error."""
    parts = [numpy.abs(found["ss_hot_mv"]) / limits.corner_mv, numpy.abs(found["ff_cold_mv"]) / limits.corner_mv,
             numpy.asarray(found["acquisition_us"]) / limits.acquisition_us,
             numpy.asarray(found["supply_ua"]) / limits.supply_ua,
             limits.headroom_v / numpy.maximum(numpy.asarray(found["headroom_v"]), 1e-6),
             numpy.asarray(found["gap_mv"]) / limits.gap_mv,
             numpy.log(numpy.asarray(found["spread"])) / math.log(limits.spread)]
    return functools.reduce(numpy.maximum, [numpy.asarray(part, dtype=float) for part in parts]) - 1


def binding(found, limits):
    """Name of the row furthest past its limit at one point."""
    parts = {"corner_error at ss_hot": abs(float(found["ss_hot_mv"])) / limits.corner_mv,
             "corner_error at ff_cold": abs(float(found["ff_cold_mv"])) / limits.corner_mv,
             "acquisition at ss_hot": float(found["acquisition_us"]) / limits.acquisition_us,
             "supply_current at ff_cold": float(found["supply_ua"]) / limits.supply_ua,
             "headroom at ss_hot": limits.headroom_v / max(float(found["headroom_v"]), 1e-6),
             "acquire gap at ss_hot": float(found["gap_mv"]) / limits.gap_mv,
             "spread of the currents": math.log(float(found["spread"])) / math.log(limits.spread)}
    return max(parts, key=parts.get)


def plane(levers, bias, hot, cold):
    """The bias with the tail's ratios at 125 C and -40 C spread over a grid (hot along the rows)."""
    hots, colds = numpy.meshgrid(numpy.asarray(hot, dtype=float), numpy.asarray(cold, dtype=float), indexing="ij")
    return Bias(dict(bias.levels), dict(bias.cold, tail=colds), dict(bias.hot, tail=hots), bias.drop, bias.drop_linear)


def best(levers, limits, candidates):
    """(score, Bias) of least excess among candidates, each a Bias whose values may be arrays of one shape; the
    first such point wins a tie."""
    chosen = None
    for bias in candidates:
        score = excess(figures(levers, bias), limits)
        if numpy.all(numpy.isnan(score)):
            continue
        index = numpy.unravel_index(numpy.nanargmin(score), numpy.shape(score))
        value = float(numpy.asarray(score)[index]) if numpy.ndim(score) else float(score)
        if chosen is None or value < chosen[0]:
            chosen = (value, point(bias, index))
    if chosen is None:
        raise MapError("no candidate bias centres the error with MN2 alone")
    return chosen


def point(bias, index):
    """One point of a Bias whose values are arrays."""
    def pick(value):
        value = numpy.asarray(value, dtype=float)
        return float(value[index]) if value.ndim else float(value)
    return Bias({name: pick(value) for name, value in bias.levels.items()},
                {name: pick(value) for name, value in bias.cold.items()},
                {name: pick(value) for name, value in bias.hot.items()}, pick(bias.drop), pick(bias.drop_linear))


def linear(hot):
    """The ratio at -40 C of a current linear in temperature with the ratio hot at 125 C."""
    return 1 - (REFERENCE_TEMP - COLD) / (HOT - REFERENCE_TEMP) * (numpy.asarray(hot, dtype=float) - 1)


def search(levers, limits, tail_levels, tail_shapes, rising_shapes, pull_up_levels, follower_levels, drops=((0, 0),)):
    """(score, Bias) of least excess over a grid: tail_shapes and rising_shapes are (ratio at -40 C, ratio at 125 C)
    pairs, the rising one shared by the pull-up and the follower, and drops (V at 27 C, 1/K) pairs."""
    tail_shapes = numpy.asarray(tail_shapes, dtype=float).reshape(-1, 2)
    levels, index = numpy.meshgrid(numpy.asarray(tail_levels, dtype=float), numpy.arange(len(tail_shapes)),
                                   indexing="ij")
    colds, hots = tail_shapes[index, 0], tail_shapes[index, 1]

    def candidates():
        for rising_cold, rising_hot in rising_shapes:
            for pull_up in pull_up_levels:
                for follower in follower_levels:
                    for drop, drop_linear in drops:
                        yield Bias({"tail": levels, "pull_up": pull_up, "follower": follower},
                                   {"tail": colds, "pull_up": rising_cold, "follower": rising_cold},
                                   {"tail": hots, "pull_up": rising_hot, "follower": rising_hot}, drop, drop_linear)

    return best(levers, limits, candidates())
