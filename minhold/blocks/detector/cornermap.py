import functools
import math
from dataclasses import dataclass, field

import numpy

CURRENTS = ("tail", "pull_up", "follower")
LEVERS = (*CURRENTS, "hold_side")
# where acquisition, the acquire bench's gap and the supply current are measured, as their rows hold
CORNERS = ("tt", "ss_hot", "ff_cold")
BASES = ("ptat", "vgs", "veb")
REFERENCE_TEMP = 27.0
COLD, HOT = -40.0, 125.0
# MN2's trim that centres the error at tt again stays within these ratios of its width
TRIM_RANGE = (0.25, 4.0)


class MapError(ValueError):
    pass


@dataclass(frozen=True)
class Place:
    """One corner or crossing of the lever runs: its temperature, the resistor bias's diode current (A), the factor
    by which the passives move a current set by a high poly resistor at 27 C, the capture readings (mV), and each
    basis current's ratio to its own value at tt and 27 C (PTAT/R, VGS/R and VEB/R)."""

    temp: float
    current: float
    passives: float
    high: float
    low: float
    bases: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Corner:
    """The acquire and supply benches at one sign-off corner: each figure at the resistor bias's currents, and its
    slope against ln of each lever and against the drop (V); the supply current is linear in each current's ratio."""

    acquisition: float
    acquisition_exponents: dict
    acquisition_drop: float
    gap: float
    gap_slopes: dict
    gap_drop: float
    supply: float
    supply_currents: dict


@dataclass(frozen=True)
class Levers:
    """What the lever bench measured, with the equations' shape of each lever.

    slopes holds d(centre)/d(ln x) in V of each lever at each place and drops d(centre)/d(drop); curves holds, for
    each place and lever, the equations' centre shift (V) at each ln x of their grid, scaled to a slope of 1 V, and
    cross, for each place and pair of levers named "first*second", the equations' d2(centre)/d(ln x)d(ln y) in V.
    low_supply holds the highest and lowest reading at tt and 3.0 V with the currents of tt and 3.3 V, sigma the
    mismatch sigma of the 3.0 V readings (mV), offset the sigma of ln of the PTAT part from the bandgap op-amp's
    offset, and mirror the sigma of ln of one copy of a basis current."""

    places: dict
    slopes: dict
    drops: dict
    curves: dict
    corners: dict
    held: float
    supply_voltage: float
    low_supply: tuple
    sigma: float
    offset: float
    mirror: float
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

    def corner(self, name):
        if name not in self.corners:
            raise MapError(f"no acquire and supply runs at {name}")
        return self.corners[name]


@dataclass(frozen=True)
class Bias:
    """A bias of the core: each current's 27 C value as a ratio to the resistor bias's at tt, and its shape, either
    its ratios to that value at -40 C and 125 C (a quadratic in temperature, moved by the passives as a current set
    by a high poly resistor) or its PTAT share of a sum with the other basis current named (VGS/R or VEB/R); and the
    series drop (V at 27 C, linear coefficient 1/K)."""

    levels: dict
    cold: dict = field(default_factory=dict)
    hot: dict = field(default_factory=dict)
    shares: dict = field(default_factory=dict)
    basis: str = ""
    drop: float = 0.0
    drop_linear: float = 0.0


def coefficients(cold, hot):
    """(linear, square) of the quadratic in T - 27 C that is 1 at 27 C, cold at -40 C and hot at 125 C."""
    low, high = COLD - REFERENCE_TEMP, HOT - REFERENCE_TEMP
    square = ((hot - 1) / high - (cold - 1) / low) / (high - low)
    return (cold - 1) / low - square * low, square


def ratio_at(cold, hot, temp):
    """A current's ratio to its 27 C value at temp, on the quadratic through -40 C, 27 C and 125 C."""
    linear, square = coefficients(cold, hot)
    delta = temp - REFERENCE_TEMP
    return 1 + linear * delta + square * delta * delta


def basis_of(spot, name, place):
    value = spot.bases.get(name)
    if value is None or not math.isfinite(value):
        raise MapError(f"no {name} basis current at {place}")
    return value


def factor(levers, bias, name, place):
    """A current's ratio to its value at tt and 27 C, at the place."""
    spot = levers.places[place]
    if name in bias.shares:
        if bias.basis not in BASES[1:]:
            raise MapError(f"the {name} current is a share of an unknown basis {bias.basis!r}")
        share = numpy.asarray(bias.shares[name], dtype=float)
        return share * basis_of(spot, "ptat", place) + (1 - share) * basis_of(spot, bias.basis, place)
    if name not in bias.cold or name not in bias.hot:
        raise MapError(f"the bias gives no shape of the {name} current")
    return ratio_at(numpy.asarray(bias.cold[name], dtype=float), numpy.asarray(bias.hot[name], dtype=float),
                    spot.temp) * spot.passives


def currents(levers, bias, place):
    """{current: its ratio to the resistor bias's at the place}; none follows the supply."""
    if place not in levers.places:
        raise MapError(f"no lever runs at {place}")
    spot = levers.places[place]
    reference = levers.places["tt"].current
    found = {}
    for name in CURRENTS:
        if name not in bias.levels:
            raise MapError(f"the bias gives no {name} current")
        value = numpy.asarray(bias.levels[name] * factor(levers, bias, name, place) * reference / spot.current)
        found[name] = numpy.where(value > 0, value, numpy.nan)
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


def per_corner(levers, bias, figure):
    """{corner: figure} of one of the acquire and supply benches' figures at each sign-off corner."""
    width = trim(levers, bias)
    found = {}
    for name in CORNERS:
        corner = levers.corner(name)
        logs = logs_of(levers, bias, name)
        drop = drop_at(bias, levers.places[name].temp)
        if figure == "acquisition_us":
            exponent = sum(corner.acquisition_exponents[lever] * logs[lever] for lever in CURRENTS)
            exponent = exponent + corner.acquisition_exponents["hold_side"] * width + corner.acquisition_drop * drop
            found[name] = corner.acquisition * numpy.exp(exponent)
        elif figure == "gap_mv":
            total = sum(corner.gap_slopes[lever] * logs[lever] for lever in CURRENTS)
            found[name] = corner.gap + total + corner.gap_slopes["hold_side"] * width + corner.gap_drop * drop
        elif figure == "supply_ua":
            found[name] = corner.supply + sum(corner.supply_currents[lever] * (numpy.exp(logs[lever]) - 1)
                                              for lever in CURRENTS)
        else:
            raise MapError(f"no figure {figure} of the acquire and supply benches")
    return found


def greatest(values):
    return functools.reduce(numpy.maximum, [numpy.asarray(value, dtype=float) for value in values])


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


def spread(levers, bias):
    """The largest factor by which a current departs from the resistor bias's at a sign-off corner."""
    return numpy.exp(greatest([numpy.abs(numpy.log(value)) for place in CORNERS
                               for value in currents(levers, bias, place).values()]))


def shares(levers, bias):
    """{current: its PTAT share at 27 C}: the bias's own, or else the share of PTAT/R and VEB/R whose ratios at tt
    and -40 C and 125 C lie nearest the current's; and how far, at most, those ratios lie from the current's."""
    if bias.shares:
        return {name: numpy.asarray(bias.shares[name], dtype=float) for name in CURRENTS}, numpy.asarray(0.0)
    found, misses = {}, []
    ends = [(levers.places[place], place) for place in ("tt_cold", "tt_hot")]
    for name in CURRENTS:
        targets = [ratio_at(numpy.asarray(bias.cold[name]), numpy.asarray(bias.hot[name]), spot.temp) * spot.passives
                   for spot, _ in ends]
        ptat = [basis_of(spot, "ptat", place) for spot, place in ends]
        ctat = [basis_of(spot, "veb", place) for spot, place in ends]
        top = sum((target - other) * (one - other) for target, one, other in zip(targets, ptat, ctat))
        share = top / sum((one - other) ** 2 for one, other in zip(ptat, ctat))
        found[name] = share
        misses += [numpy.abs(other + share * (one - other) - target) for target, one, other in zip(targets, ptat, ctat)]
    return found, greatest(misses)


def margin(levers, bias):
    """The 3.0 V yield margin in sigmas at tt, the lesser of the two sides, with the mismatch sigma and the bias
    currents' own: the op-amp's offset moves every PTAT part together, and each basis copy moves alone."""
    found, _ = shares(levers, bias)
    common = 1000 * levers.offset * sum(levers.slope("tt", name) * found[name] for name in CURRENTS)
    alone = [1000 * levers.mirror * levers.slope("tt", name) * numpy.sqrt(found[name] ** 2 + (1 - found[name]) ** 2)
             for name in CURRENTS]
    sigma = numpy.sqrt(levers.sigma ** 2 + common ** 2 + sum(part ** 2 for part in alone))
    high, low = levers.low_supply
    return numpy.minimum((60.0 - high) / sigma, (low + 60.0) / sigma)


def offset_for(levers, bias, target):
    """The op-amp offset's sigma of ln of the PTAT part at which the 3.0 V margin falls to target sigmas; zero where
    the other sigmas alone leave less."""
    found, _ = shares(levers, bias)
    each = 1000 * sum(levers.slope("tt", name) * found[name] for name in CURRENTS)
    alone = [1000 * levers.mirror * levers.slope("tt", name) * numpy.sqrt(found[name] ** 2 + (1 - found[name]) ** 2)
             for name in CURRENTS]
    high, low = levers.low_supply
    allowed = numpy.minimum(60.0 - high, low + 60.0) / target
    room = allowed ** 2 - levers.sigma ** 2 - sum(part ** 2 for part in alone)
    return numpy.sqrt(numpy.maximum(room, 0.0)) / numpy.abs(each)


@dataclass(frozen=True)
class Limits:
    """The rows' limits, the least headroom of MP2 that the trimmed drops checked, the acquire bench's gap that
    leaves room for extraction, the factor within which the map is trusted and the yield row's margin."""

    corner_mv: float
    acquisition_us: float
    supply_ua: float
    headroom_v: float
    gap_mv: float
    spread: float
    margin_z: float


def figures(levers, bias):
    """The map's figures of one bias, or of arrays of them."""
    found = errors(levers, bias, ("ss_hot", "ff_cold"))
    result = {"ss_hot_mv": found["ss_hot"], "ff_cold_mv": found["ff_cold"]}
    for figure in ("acquisition_us", "gap_mv", "supply_ua"):
        corners = per_corner(levers, bias, figure)
        result[figure] = greatest(corners.values())
        result.update({f"{figure[:-3]}_{name}{figure[-3:]}": value for name, value in corners.items()})
    _, miss = shares(levers, bias)
    result.update(headroom_v=headroom(levers, bias), spread=spread(levers, bias), margin_z=margin(levers, bias),
                  drop_cold_v=numpy.asarray(drop_at(bias, COLD)), share_miss=miss)
    return result


def parts(found, limits):
    """{row: figure as a fraction of its limit}, above 1 where the row is missed."""
    return {"corner_error at ss_hot": numpy.abs(found["ss_hot_mv"]) / limits.corner_mv,
            "corner_error at ff_cold": numpy.abs(found["ff_cold_mv"]) / limits.corner_mv,
            "acquisition": numpy.asarray(found["acquisition_us"]) / limits.acquisition_us,
            "supply_current": numpy.asarray(found["supply_ua"]) / limits.supply_ua,
            "headroom at ss_hot": limits.headroom_v / numpy.maximum(numpy.asarray(found["headroom_v"]), 1e-6),
            "acquire gap": numpy.asarray(found["gap_mv"]) / limits.gap_mv,
            "spread of the currents": numpy.log(numpy.asarray(found["spread"])) / math.log(limits.spread),
            "yield_3v0": limits.margin_z / numpy.maximum(numpy.asarray(found["margin_z"]), 1e-6),
            "series drop below zero": numpy.where(numpy.asarray(found["drop_cold_v"]) < -1e-12, numpy.inf, 0.0)}


def excess(found, limits):
    """How far the worst of the rows lies past its limit, as a fraction of it; at most 0 where all hold, nan where
    no trim centres the error."""
    return greatest(parts(found, limits).values()) - 1


def binding(found, limits):
    """Name of the row furthest past its limit at one point."""
    values = {name: float(value) for name, value in parts(found, limits).items()}
    return max(values, key=values.get)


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

    def table(values):
        return {name: pick(value) for name, value in values.items()}

    return Bias(table(bias.levels), table(bias.cold), table(bias.hot), table(bias.shares), bias.basis,
                pick(bias.drop), pick(bias.drop_linear))


def linear(hot):
    """The ratio at -40 C of a current linear in temperature with the ratio hot at 125 C."""
    return 1 - (REFERENCE_TEMP - COLD) / (HOT - REFERENCE_TEMP) * (numpy.asarray(hot, dtype=float) - 1)


def grid(tail_levels, tail_shapes):
    """(levels, first shape value, second shape value) arrays over every level and shape pair."""
    tail_shapes = numpy.asarray(tail_shapes, dtype=float).reshape(len(tail_shapes), -1)
    levels, index = numpy.meshgrid(numpy.asarray(tail_levels, dtype=float), numpy.arange(len(tail_shapes)),
                                   indexing="ij")
    return levels, tail_shapes[index, 0], tail_shapes[index, -1]


def search(levers, limits, tail_levels, tail_shapes, rising_shapes, pull_up_levels, follower_levels, drops=((0, 0),)):
    """(score, Bias) of least excess over a grid of quadratic shapes: tail_shapes and rising_shapes are (ratio at
    -40 C, ratio at 125 C) pairs, the rising one shared by the pull-up and the follower, and drops (V at 27 C, 1/K)
    pairs."""
    levels, colds, hots = grid(tail_levels, tail_shapes)

    def candidates():
        for rising_cold, rising_hot in rising_shapes:
            for pull_up in pull_up_levels:
                for follower in follower_levels:
                    for drop, drop_linear in drops:
                        yield Bias({"tail": levels, "pull_up": pull_up, "follower": follower},
                                   {"tail": colds, "pull_up": rising_cold, "follower": rising_cold},
                                   {"tail": hots, "pull_up": rising_hot, "follower": rising_hot},
                                   drop=drop, drop_linear=drop_linear)

    return best(levers, limits, candidates())


def search_shares(levers, limits, basis, tail_levels, tail_shares, rising_shares, pull_up_levels, follower_levels):
    """(score, Bias) of least excess over a grid of PTAT shares of sums of PTAT/R and the basis current, the rising
    one shared by the pull-up and the follower."""
    levels, tail, _ = grid(tail_levels, [[share] for share in tail_shares])

    def candidates():
        for rising in rising_shares:
            for pull_up in pull_up_levels:
                for follower in follower_levels:
                    yield Bias({"tail": levels, "pull_up": pull_up, "follower": follower},
                               shares={"tail": tail, "pull_up": rising, "follower": rising}, basis=basis)

    return best(levers, limits, candidates())
