import math
from dataclasses import dataclass, replace
from functools import lru_cache

import numpy

from ... import devices, kits, netlist, sizing
from .area import estimate as layout_area


# block
SUPPLY = 3.3
LOW_SUPPLY = 3.0
PEAKS = (1.0, 1.3, 1.6)
LOAD_CAP = 2e-12

SLOPE = 50e3

# rows that the window serves, in mV
HELD_LIMIT = 20.0
YIELD_LIMIT = 60.0
YIELD_Z = 1.2816

# design rules, lengths and widths in um
REFERENCE_CURRENT = 4e-6
MIRROR_LENGTH = 8.0
MIRROR_OVERDRIVE = 0.10
PAIR_LENGTH = 1.0
PAIR_WIDTH = 20.0
HOLD_SIDE_LENGTH = 20.0
FOLLOWER_LENGTH = 2.0
FOLLOWER_OVERDRIVE = 0.10
LOAD_WIDTH = 1.0
LOAD_LENGTH = 0.5
# k: with RZ damping the overshoot, a larger mirror ratio shortens acquisition, and 4 left the acquisition estimate at
# ss_hot above its budget once RZ was drawn
CHARGE_RATIO = 8
PULL_UP_LENGTH = 4.0
PULL_UP_FINGER = 4.0
PULL_UP_LEG = 8
PULL_UP_DIODE = 5
# a new peak must first pull node a down from vdd, so a peak just above the held one is missed by a
# band that narrows as the square root of the pull-up current; four fingers of five give IR/10
PULL_UP_FINGERS = 4
FINGER = 8.0
# two square MIM units of 1 pF each, on the 0.1 um that the sizing keeps
CAP_UNITS = 2
CAP_UNIT_VALUE = 1e-12
# the resistor is folded into segments of at most this length (um), near the height of the mirror's rows
SEGMENT_LENGTH = 20.0
# RZ's drop at the charging current turns the pair over before the hold capacitor reaches its value, and that lead,
# RZ times the hold capacitance, is this many times node a's recovery, pulled up by MP4 alone; with 8 fingers of MP2,
# 1.5 left a 1 ns step to 1.0 V 2.5 mV above a capture at the slope at tt and acquired in 0.79 us at ss_hot, and 2.0
# left 0.2 mV but took 0.93 us (the extracted layout of commit c4017c2 with MP2 and RZ edited into its netlist)
DAMPING = 1.5
# node a's capacitance besides the gates of MP1 and MP2: the drains of MN1, MP1 and MP4 and the wiring, from an AC
# probe of node a on the extracted layout of commit c4017c2 at tt, hold 1.84 V and in 1.0 V (33.0 fF in all, of which
# the two gates take 8.8 fF at the oxide's capacitance)
NODE_A_OTHER = 24e-15

# allowances and budgets; the re-arm allowance is what the capture bench's 20 mV steps read
# below the repeated peaks with a pull-up of IR/10 (schematic, tt)
REARM_ALLOWANCE = 10.0
# the acquisition screen leaves a fifth of the 1.0 us row for what the estimate leaves out
SETTLE_BUDGET = 0.8e-6
# the charge that a first 1.0 V capture can take by the peak, as a multiple of what it needs
CHARGE_MARGIN = 2.0
HEADROOM_UT = 4.0
SUPPLY_LIMIT = 40e-6

# at the balance node a sits where MP1, diode-connected, carries this share of the pull-up current (16 pA of 396 nA
# at the knee of a DC sweep of hold, schematic, tt)
KNEE = 1e-4

# conditions of the fits that the checks use
CORNERS = {
    "tt": ("tt_27", SUPPLY, 27.0, "typ"),
    "tt_low": ("tt_27", LOW_SUPPLY, 27.0, "typ"),
    "ff_cold": ("ff_m40", 3.6, -40.0, "low"),
    "ss_cold": ("ss_m40", LOW_SUPPLY, -40.0, "high"),
    "ss_hot": ("ss_125", LOW_SUPPLY, 125.0, "high"),
    "tt_cold": ("tt_m40", SUPPLY, -40.0, "typ"),
    "tt_hot": ("tt_125", SUPPLY, 125.0, "typ"),
}

# where the equations predict the error over temperature, the corner keys above
TEMPERATURE_POINTS = ("tt_cold", "tt", "tt_hot", "ss_hot", "ff_cold")

NMOS = ("MN1", "MN2", "MN3", "MN4", "MN5", "MN6", "MN7")
PMOS = ("MP1", "MP2", "MP3", "MP4")


class DesignError(ValueError):
    pass


# the thermal voltage at a temperature in C
thermal = devices.thermal_voltage


@dataclass(frozen=True)
class Model:
    """One transistor at one condition: the gate voltage measured at each drain current a square in saturation, its
    body term, the share of that current left at lower drain voltages, and the square-law fit beside them for the
    saturation voltage and the printed equations."""

    vt: float
    kp: float
    n: float
    gamma: float
    phi: float
    ut: float
    gate: tuple
    shifts: tuple
    fractions: tuple
    offset: float = 0.0

    def shift(self, vsb):
        return self.gamma * (math.sqrt(self.phi + max(vsb, 0.0)) - math.sqrt(self.phi))

    def overdrive(self, vgs, vsb=0.0):
        return max(vgs - self.shift(vsb) - self.vt - self.offset, 0.0)

    # saturated law: the gate voltage is interpolated against the sum of the weak and the strong law, along which
    # it runs nearly straight, because against ln ID alone it bends by about 8 mV between table points
    def _scale(self, log):
        return self.n * self.ut * log + math.sqrt(2 * math.exp(log) / self.kp)

    @property
    def scales(self):
        return _scales(self.n, self.ut, self.kp)

    def _gates(self, vsb):
        bias = max(vsb, 0.0)
        return [gate + gamma * (math.sqrt(phi + bias) - math.sqrt(phi)) + self.offset
                for gate, (gamma, phi) in zip(self.gate, self.shifts)]

    def saturated_gate(self, log, vsb=0.0):
        """Gate voltage for ln of the saturated drain current a square."""
        scale, scales, gates = self._scale(log), self.scales, self._gates(vsb)
        index = min(max(int(numpy.searchsorted(scales, scale)), 1), len(scales) - 1)
        return gates[index - 1] + (gates[index] - gates[index - 1]) * (scale - scales[index - 1]) / (
            scales[index] - scales[index - 1])

    def saturated_log(self, vgs, vsb=0.0):
        """ln of the saturated drain current a square at a gate voltage, the inverse of saturated_gate."""
        gates, scales = self._gates(vsb), self.scales
        index = min(max(int(numpy.searchsorted(gates, vgs)), 1), len(gates) - 1)
        part = (vgs - gates[index - 1]) / (gates[index] - gates[index - 1])
        scale = scales[index - 1] + part * (scales[index] - scales[index - 1])
        log = LOGS[index - 1] + part * (LOGS[index] - LOGS[index - 1])
        for _ in range(30):
            step = (self._scale(log) - scale) / (self.n * self.ut + math.sqrt(math.exp(log) / (2 * self.kp)))
            log -= step
            if abs(step) < 1e-12:
                return log
        raise DesignError(f"no drain current at a gate voltage of {vgs:g} V")

    def fraction(self, log, vds):
        """Share of the saturated current that flows at the drain voltage vds, straight down to 0 below the lowest
        sweep and on along the last two above the highest."""
        if vds is None:
            return 1.0
        column = [float(numpy.interp(log, LOGS, row)) for row in self.fractions] + [1.0]
        if vds <= DRAIN_VOLTAGES[0]:
            return column[0] * max(vds, 0.0) / DRAIN_VOLTAGES[0]
        if vds >= DRAIN_VOLTAGES[-1]:
            return 1.0 + (1.0 - column[-2]) * (vds - DRAIN_VOLTAGES[-1]) / (DRAIN_VOLTAGES[-1] - DRAIN_VOLTAGES[-2])
        return float(numpy.interp(vds, DRAIN_VOLTAGES, column))

    def current(self, vgs, ratio, vsb=0.0, vds=None):
        log = self.saturated_log(vgs, vsb)
        return ratio * math.exp(log) * self.fraction(log, vds)

    def vgs(self, current, ratio, vsb=0.0, vds=None):
        """The inverse of current."""
        if current <= 0 or (vds is not None and vds <= 0):
            raise DesignError(f"no gate voltage carries {current:g} A at a drain voltage of {vds}")
        wanted = math.log(current / ratio)
        log = _settle(lambda log: wanted - math.log(self.fraction(log, vds)), wanted,
                      f"the gate voltage for {current:g} A at a drain voltage of {vds} V", tolerance=1e-12)
        return self.saturated_gate(log, vsb)


def _fitted_width(fits, sizes, name, fit_corner):
    """Finger width of the fit that a transistor is taken from: its own, or the nearest at its length."""
    kind = "nmos" if name in NMOS else "pmos"
    length, finger = float(sizes[name]["l"]), round(sizes[name]["w"] / sizes[name]["nf"], 4)
    widths = [width for device, at, width, where in fits if (device, at, where) == (kind, length, fit_corner)]
    if not widths:
        raise DesignError(f"no {kind} fit at l = {length:g} um and {fit_corner}: run minhold characterise")
    return min(widths, key=lambda width: abs(math.log(width / finger))), finger


def unfitted(sizes, fits):
    """(transistor, the finger width of the fit it is taken from) for each one without a fit at its own width."""
    found = []
    for name in NMOS + PMOS:
        width, finger = _fitted_width(fits, sizes, name, CORNERS["tt"][0])
        if width != finger:
            found.append((name, width))
    return found


LOGS = tuple(math.log(density) for density in devices.DENSITIES)
DRAIN_VOLTAGES = tuple(devices.SWEEPS[name][0] for name in devices.DRAINS) + (devices.SWEEPS["saturated"][0],)


@lru_cache(maxsize=None)
def _scales(n, ut, kp):
    return tuple(n * ut * log + math.sqrt(2 * math.exp(log) / kp) for log in LOGS)


@lru_cache(maxsize=None)
def _shifts(fit):
    """gamma and 2 phi_F of the body effect at each table density."""
    half, full = devices.SWEEPS["half"][1], devices.SWEEPS["body"][1]
    return tuple(devices.body_effect(((half, middle - gate), (full, far - gate)), f"body effect at {density:g} A")
                 for density, gate, middle, far in zip(devices.DENSITIES, fit.gate, fit.gate_half, fit.gate_body))


def _bisect(function, low, high, what, rounds=200):
    f_low, f_high = function(low), function(high)
    if f_low * f_high > 0:
        raise DesignError(f"{what}: no solution between {low:g} and {high:g}")
    for _ in range(rounds):
        middle = (low + high) / 2
        value = function(middle)
        if value * f_low > 0:
            low, f_low = middle, value
        else:
            high = middle
    return (low + high) / 2


def _false_position(function, low, high, what, tolerance, rounds=60):
    """The root of an increasing function between low and high, by the Illinois form of false position, to within
    tolerance of the argument."""
    f_low, f_high = function(low), function(high)
    if f_low * f_high > 0:
        raise DesignError(f"{what}: no solution between {low:g} and {high:g}")
    side = 0
    for _ in range(rounds):
        if f_high == f_low:
            return (low + high) / 2
        middle = high - f_high * (high - low) / (f_high - f_low)
        value = function(middle)
        if value * f_high > 0:
            high, f_high = middle, value
            if side == 1:
                f_low /= 2
            side = 1
        else:
            low, f_low = middle, value
            if side == -1:
                f_high /= 2
            side = -1
        if high - low < tolerance or value == 0:
            return middle
    raise DesignError(f"{what} did not settle")


def models(fits, sizes, corner):
    """Model of every transistor at one condition, from the fit at its own length and the nearest finger width."""
    fit_corner, _, temp, _ = CORNERS[corner]
    ut = thermal(temp)
    found = {}
    for name in NMOS + PMOS:
        width, _ = _fitted_width(fits, sizes, name, fit_corner)
        fit = fits["nmos" if name in NMOS else "pmos", float(sizes[name]["l"]), width, fit_corner]
        found[name] = Model(fit.vt, fit.kp * 1e-6, fit.n, fit.gamma_st, fit.phi_st, ut, fit.gate, _shifts(fit),
                            fit.fraction)
    return found


def ratio(sizes, name):
    return sizes[name]["w"] / sizes[name]["l"]


@dataclass(frozen=True)
class Point:
    """Operating point of equations (1) to (17) at one peak."""

    supply: float
    peak: float
    ir: float
    ib: float
    iout: float
    ipu: float
    leg: float
    node_a: float
    vgs5: float
    vgs1: float
    vgs2: float
    vgs3: float
    vos: float
    tail: float
    hold: float
    out: float

    @property
    def error(self):
        return self.out - self.peak


def bias(sizes, model, resistance, supply):
    """Equations (1) and (2): IR through R into the diode MN5."""
    mn5 = model["MN5"]
    s5 = ratio(sizes, "MN5")

    def balance(vgs5):
        return (supply - vgs5) / resistance - mn5.current(vgs5, s5, vds=vgs5)

    vgs5 = _bisect(balance, 0.0, supply, "equation (2)")
    return (supply - vgs5) / resistance, vgs5


def _settle(function, start, what, rounds=60, tolerance=1e-10):
    value = start
    for _ in range(rounds):
        new = function(value)
        if abs(new - value) < tolerance:
            return new
        value = new
    raise DesignError(f"{what} did not settle")


def _diode(device, current, squares, what):
    """Gate voltage of a diode-connected transistor, whose drain voltage is its gate voltage."""
    return _settle(lambda value: device.vgs(current, squares, vds=value), 1.0, what)


def pull_up(sizes, model, vgs5, supply):
    """MN7 mirrors MN5 into the diode MP3, and MP4 mirrors MP3 into node a, which at the balance sits where MP1
    carries a negligible share of that current: (MP4 current, MN7 current, node a)."""
    mn7, mp1, mp3, mp4 = (model[name] for name in ("MN7", "MP1", "MP3", "MP4"))
    s7, s1, s3, s4 = (ratio(sizes, name) for name in ("MN7", "MP1", "MP3", "MP4"))
    diode = _settle(lambda drop: mp3.vgs(mn7.current(vgs5, s7, vds=supply - drop), s3, vds=drop), 1.0,
                    "the pull-up diode")
    leg = mn7.current(vgs5, s7, vds=supply - diode)
    ipu = mp4.current(diode, s4)
    for _ in range(2):
        drop = _diode(mp1, KNEE * ipu, s1, "node a")
        ipu = mp4.current(diode, s4, vds=drop)
    return ipu, leg, supply - drop


def operating_point(sizes, model, resistance, supply, peak):
    """Held voltage at one peak: MN1 carries the pull-up current, MN2 the rest of the tail current."""
    ir, vgs5 = bias(sizes, model, resistance, supply)
    ipu, leg, node_a = pull_up(sizes, model, vgs5, supply)
    return balance(sizes, model, supply, peak, ir, vgs5, ipu, leg, node_a)


def balance(sizes, model, supply, peak, ir, vgs5, ipu, leg, node_a, currents=None):
    """Equations (9) to (15) at one peak for a given bias; currents, a (IB, IOUT) pair, holds the tail and follower
    currents instead of taking them from MN4 and MN6."""
    mn1, mn2, mn3, mn4, mn6 = (model[name] for name in ("MN1", "MN2", "MN3", "MN4", "MN6"))
    tail = peak - mn1.vt
    out = peak
    for _ in range(60):
        if currents:
            ib, iout = currents
        else:
            ib = mn4.current(vgs5, ratio(sizes, "MN4"), vds=tail)
            iout = mn6.current(vgs5, ratio(sizes, "MN6"), vds=out)
        if ipu >= ib:
            raise DesignError(f"pull-up {ipu:.3g} A exceeds the tail current {ib:.3g} A")
        vgs1 = mn1.vgs(ipu, ratio(sizes, "MN1"), vsb=tail, vds=node_a - tail)
        new_tail = peak - vgs1
        if new_tail <= 0:
            raise DesignError(f"at {peak:g} V MN1 needs {vgs1:.3f} V, so MN4 is left no drain voltage")
        vgs2 = mn2.vgs(ib - ipu, ratio(sizes, "MN2"), vsb=new_tail, vds=supply - new_tail)
        hold = new_tail + vgs2
        vgs3 = mn3.vgs(iout, ratio(sizes, "MN3"), vds=supply - out)
        new_out = hold - vgs3
        if abs(new_tail - tail) < 1e-9 and abs(new_out - out) < 1e-9:
            break
        tail, out = new_tail, new_out
    else:
        raise DesignError(f"the operating point at {peak:g} V did not settle")
    return Point(supply, peak, ir, ib, iout, ipu, leg, node_a, vgs5, vgs1, vgs2, vgs3, hold - peak, new_tail, hold,
                 new_out)


def printed_error(sizes, model, resistance, supply):
    """Equation (17) as printed: Vos the whole overdrive of MN2 at IB, VGS3 by the square law."""
    ir, vgs5 = bias(sizes, model, resistance, supply)
    ib = ir * ratio(sizes, "MN4") / ratio(sizes, "MN5")
    iout = ir * ratio(sizes, "MN6") / ratio(sizes, "MN5")
    mn2, mn3 = model["MN2"], model["MN3"]
    vos = math.sqrt(2 * ib / (mn2.kp * ratio(sizes, "MN2")))
    vgs3 = mn3.vt + math.sqrt(2 * iout / (mn3.kp * ratio(sizes, "MN3")))
    return vos - vgs3, ib, iout, vgs3


def readings(sizes, model, resistance, supply):
    return [operating_point(sizes, model, resistance, supply, peak) for peak in PEAKS]


def errors_mv(points):
    return [1000 * point.error for point in points]


def mismatch_terms(sizes, model, resistance, supply, coefficients, kit):
    """One sigma of the held error (mV) from each device's threshold, or the resistor's value, linearised at the
    middle peak; a threshold shift moves the whole measured curve of its device, weak inversion included."""
    peak = PEAKS[len(PEAKS) // 2]
    base = operating_point(sizes, model, resistance, supply, peak).error
    terms = {}
    for name in NMOS + PMOS:
        area = sizes[name]["w"] * sizes[name]["l"]
        sigma = coefficients["nmos" if name in NMOS else "pmos"] / math.sqrt(area)
        moved = dict(model, **{name: replace(model[name], offset=model[name].offset + sigma)})
        terms[name] = 1000 * (operating_point(sizes, moved, resistance, supply, peak).error - base)
    spread = coefficients["hires"] / math.sqrt(kits.get(kit).device("hires").width * sizes["R"]["l"])
    terms["R"] = 1000 * (operating_point(sizes, model, resistance * (1 + spread), supply, peak).error - base)
    return terms


def mismatch_sigma(sizes, model, resistance, supply, coefficients, kit):
    terms = mismatch_terms(sizes, model, resistance, supply, coefficients, kit)
    return math.sqrt(sum(term ** 2 for term in terms.values()))


def middle(values):
    """Halfway between the highest and the lowest, as the centre of readings is taken."""
    values = list(values)
    return (max(values) + min(values)) / 2


def centre_mv(points):
    return middle(errors_mv(points))


def worst_mv(points):
    """The reading with the largest magnitude, sign kept, as the capture bench's error_mv."""
    return max(errors_mv(points), key=abs)


BIAS_STEPS = (1 / 0.9, 1.0, 1 / 1.1)


def condition(sizes, fits, resistors, corner):
    """The models, the bias resistance and the supply of one corner of CORNERS."""
    return models(fits, sizes, corner), resistance_at(sizes, resistors, corner), CORNERS[corner][1]


def current_slope(sizes, model, resistance, supply):
    """d(error)/d(ln I) in V: the centre of the readings against ln of the supply current, with the bias resistor
    scaled as the slope measurement scales it."""
    logs, centres = [], []
    for step in BIAS_STEPS:
        current, _ = supply_current(sizes, model, resistance / step, supply)
        logs.append(math.log(current))
        centres.append(centre_mv(readings(sizes, model, resistance / step, supply)) / 1000)
    return float(numpy.polyfit(logs, centres, 1)[0])


def current_slopes(sizes, fits, resistors, corners=("tt", "ss_hot", "ff_cold")):
    """{corner: d(error)/d(ln I) in V} by the equations, at the corners where the slope is measured."""
    return {corner: current_slope(sizes, *condition(sizes, fits, resistors, corner)) for corner in corners}


# the bias currents of the core, each on its own gate net, and MN2's width, which centres the error again
LEVERS = ("tail", "pull_up", "follower", "hold_side")


def lever_centres(sizes, fits, resistors, corner, lever, ratios):
    """Centre of the readings (V) with one lever scaled by each ratio, every other current as the resistor bias sets
    it at the corner: the tail current, the pull-up current, the follower's current or MN2's width."""
    return scaled_centres(sizes, fits, resistors, corner, [{lever: scale} for scale in ratios])


def scaled_centres(sizes, fits, resistors, corner, settings):
    """Centre of the readings (V) for each setting, a {lever: ratio} table, the levers not named left as the
    resistor bias sets them at the corner."""
    unknown = {lever for setting in settings for lever in setting} - set(LEVERS)
    if unknown:
        raise DesignError(f"unknown lever {sorted(unknown)[0]!r}: one of {', '.join(LEVERS)}")
    model, resistance, supply = condition(sizes, fits, resistors, corner)
    ir, vgs5 = bias(sizes, model, resistance, supply)
    ipu, leg, node_a = pull_up(sizes, model, vgs5, supply)
    nominal = [balance(sizes, model, supply, peak, ir, vgs5, ipu, leg, node_a) for peak in PEAKS]
    found = []
    for setting in settings:
        scale = lambda lever: setting.get(lever, 1.0)
        scaled = dict(sizes, MN2=dict(sizes["MN2"], w=sizes["MN2"]["w"] * scale("hold_side")))
        points = [balance(scaled, model, supply, point.peak, ir, vgs5, ipu * scale("pull_up"), leg, node_a,
                          currents=(point.ib * scale("tail"), point.iout * scale("follower"))) for point in nominal]
        found.append(centre_mv(points) / 1000)
    return found


def lever_slope(sizes, fits, resistors, corner, lever, steps=(0.9, 1.1)):
    """d(centre)/d(ln x) in V of one lever by the equations, over the same steps as the lever bench."""
    low, high = lever_centres(sizes, fits, resistors, corner, lever, steps)
    return (high - low) / math.log(steps[1] / steps[0])


def predicted_errors(sizes, fits, resistors):
    """{point: the error (mV) at the corners of TEMPERATURE_POINTS}, as error_mv reads it."""
    return {corner: worst_mv(readings(sizes, *condition(sizes, fits, resistors, corner)))
            for corner in TEMPERATURE_POINTS}


def temperature_terms(sizes, fits, resistors, peak=PEAKS[1]):
    """Coefficient of the held error (mV/K) from -40 C to 125 C at tt and 3.3 V, split into its terms at one peak.

    The hot point is solved a second time with the currents of the cold one, so that the terms at fixed current
    and the bias current's own term add up exactly to the whole."""
    ends = []
    for corner in ("tt_cold", "tt_hot"):
        model = models(fits, sizes, corner)
        ends.append((model, operating_point(sizes, model, resistance_at(sizes, resistors, corner), SUPPLY, peak)))
    (cold_model, cold), (hot_model, hot) = ends
    fixed = balance(sizes, hot_model, SUPPLY, peak, cold.ir, hot.vgs5, cold.ipu, cold.leg, cold.node_a,
                    currents=(cold.ib, cold.iout))
    span = CORNERS["tt_hot"][2] - CORNERS["tt_cold"][2]

    def change(hot_value, cold_value):
        return 1000 * (hot_value - cold_value) / span

    vt = {name: (hot_model[name].vt, cold_model[name].vt) for name in ("MN1", "MN2", "MN3")}
    terms = {
        "follower threshold": -change(*vt["MN3"]),
        "follower overdrive": -change(fixed.vgs3 - vt["MN3"][0], cold.vgs3 - vt["MN3"][1]),
        "MN2 overdrive": change(fixed.vgs2 - vt["MN2"][0], cold.vgs2 - vt["MN2"][1]),
        "pair thresholds": change(vt["MN2"][0] - vt["MN1"][0], vt["MN2"][1] - vt["MN1"][1]),
        "MN1 weak inversion": -change(fixed.vgs1 - vt["MN1"][0], cold.vgs1 - vt["MN1"][1]),
        "bias current": change(hot.error, fixed.error),
    }
    total = change(hot.error, cold.error)
    return terms, total, 100 * math.log(hot.ir / cold.ir) / span


@dataclass(frozen=True)
class Window:
    """Centre of the 3.3 V readings that meets the held-error row and leaves the 3.0 V yield row its margin."""

    shift: float
    spread: float
    sigma: float

    @property
    def lower(self):
        return -YIELD_LIMIT + self.shift + self.spread / 2 + YIELD_Z * self.sigma

    @property
    def upper(self):
        return HELD_LIMIT - self.spread / 2

    @property
    def centre(self):
        if not all(math.isfinite(value) for value in (self.shift, self.spread, self.sigma)):
            raise DesignError(f"no window for a supply shift of {self.shift}, a spread of {self.spread} and a sigma "
                              f"of {self.sigma} mV")
        if self.lower > self.upper:
            raise DesignError(f"no window: the 3.0 V yield row needs a centre of at least {self.lower:.1f} mV "
                              f"and the held-error row at most {self.upper:.1f} mV")
        return (self.lower + self.upper) / 2


def window(sizes, model, low_model, resistance, coefficients, kit):
    high = errors_mv(readings(sizes, model, resistance, SUPPLY))
    low = errors_mv(readings(sizes, low_model, resistance, LOW_SUPPLY))
    shift = sum(high) / len(high) - sum(low) / len(low)
    spread = max(high) - min(high) + REARM_ALLOWANCE
    sigma = mismatch_sigma(sizes, low_model, resistance, LOW_SUPPLY, coefficients, kit)
    return Window(shift, spread, sigma), middle(high)


def headroom(sizes, model, resistance, supply):
    """Margin of MN4 at the end of a 1.0 V capture: saturated, or 4 Ut in weak inversion."""
    point = operating_point(sizes, model, resistance, supply, PEAKS[0])
    mn4 = model["MN4"]
    needed = max(mn4.overdrive(point.vgs5), HEADROOM_UT * mn4.ut)
    return point.tail - needed, point


def _charging(sizes, model, point, supply, vin, hold, damping):
    """MP2's current with the input at vin and the hold capacitor at hold, the pair handing IB over from MN1 to MN2;
    MN2's gate and MP2's drain sit on the charge net, which the current's own drop across damping (ohms) lifts above
    the hold."""
    mn1, mn2, mn4, mp1, mp2 = (model[name] for name in ("MN1", "MN2", "MN4", "MP1", "MP2"))
    s1, s2, s4 = ratio(sizes, "MN1"), ratio(sizes, "MN2"), ratio(sizes, "MN4")

    def current(drop):
        charge_net = hold + drop

        def side(tail):
            return mn2.current(charge_net - tail, s2, vsb=tail, vds=supply - tail) if charge_net > tail else 0.0

        def balance(tail):
            return mn1.current(vin - tail, s1, vsb=tail) + side(tail) - mn4.current(point.vgs5, s4, vds=tail)

        tail = _bisect(balance, 0.0, max(vin, charge_net) + 0.5, "tail voltage", rounds=40)
        mirror = mn1.current(vin - tail, s1, vsb=tail) - point.ipu
        if mirror <= 0:
            return 0.0
        gate = _diode(mp1, mirror, ratio(sizes, "MP1"), "the MP1 diode")
        return mp2.current(gate, ratio(sizes, "MP2"), vds=supply - charge_net)

    found = current(0.0)
    if found > 0 and damping > 0:
        # more current, a higher gate of MN2 and less drain voltage for MP2, so less current
        found = _false_position(lambda amps: amps - current(amps * damping), 0.0, found,
                                "the charging current through RZ", tolerance=1e-4 * found)
    return found


def charge_budget(sizes, model, resistance, supply, kit, damping=0.0, step=20e-9):
    """Charge that MP2 can deliver while a 1.0 V pulse rises at the capture slope, with the hold capacitor still at
    0 V, over the charge that the hold capacitor needs to reach its settled value; the charging current's drop across
    damping (ohms) lifts MN2's gate and takes drain voltage from MP2."""
    point = operating_point(sizes, model, resistance, supply, PEAKS[0])
    delivered, time = 0.0, 0.0
    while time < PEAKS[0] / SLOPE:
        delivered += _charging(sizes, model, point, supply, SLOPE * time, 0.0, damping) * step
        time += step
    return delivered / (capacitance(sizes, kit) * point.hold), point


def capacitance(sizes, kit):
    unit = sizes["C"]
    return kits.get(kit).device("mim").density * unit["w"] * unit["l"] * unit["m"]


@dataclass(frozen=True)
class Recovery:
    """Node a's rise after a fast edge, from where MP1 carries the slewing current to the balance, pulled up by MP4's
    current alone: its capacitance (F), the rise (V), the current (A) and the time (s)."""

    capacitance: float
    rise: float
    current: float

    @property
    def time(self):
        return self.capacitance * self.rise / self.current


def recovery(sizes, model, resistance, supply, kit):
    """Node a's recovery at the 1.0 V peak, where MP2 has the most drain voltage and the pair the least tail."""
    point = operating_point(sizes, model, resistance, supply, PEAKS[0])
    slewing = _diode(model["MP1"], point.ib - point.ipu, ratio(sizes, "MP1"), "the MP1 diode")
    gates = kits.get(kit).device("pmos").density * sum(sizes[name]["w"] * sizes[name]["l"] for name in ("MP1", "MP2"))
    return Recovery(gates + NODE_A_OTHER, slewing - (supply - point.node_a), point.ipu)


def damping_ohms(sizes, fits, resistors, corner="tt"):
    """RZ that one corner needs (ohms): DAMPING times node a's recovery there, over the hold capacitance."""
    model, resistance, supply = condition(sizes, fits, resistors, corner)
    return DAMPING * recovery(sizes, model, resistance, supply, fits.kit).time / capacitance(sizes, fits.kit)


def damping_resistor(sizes, fits, resistors):
    """{l, segments} of RZ, sized at tt, where the held-error row reads the fast edges: node a's recovery is longest at
    ss_hot by this estimate, but there the slow charging leaves the least overshoot, so the acquisition row at every
    corner is left to check the other corners."""
    return netlist.folded(damping_ohms(sizes, fits, resistors), resistors[CORNERS["tt"][0]], SEGMENT_LENGTH)


def settling(sizes, model, resistance, supply, kit, damping=0.0, step=2e-9, limit=20e-6):
    """Time for a hold 1 V below its settled value to come within 20 mV of it with the input at 1.6 V, the pair
    handing IB over from MN1 to MN2 on the way, MN2 seeing the hold plus the drop of the charging current across
    damping (ohms), and MP2 leaving saturation near vdd, then the follower's own approach into the load."""
    point = operating_point(sizes, model, resistance, supply, PEAKS[-1])
    hold, time = point.hold - 1.0, 0.0
    while hold < point.hold - 0.02:
        if time > limit:
            raise DesignError(f"an acquisition step at {supply:g} V does not settle in {limit * 1e6:g} us")
        hold += _charging(sizes, model, point, supply, PEAKS[-1], hold, damping) * step / capacitance(sizes, kit)
        time += step

    slope = model["MN3"].n * model["MN3"].ut
    start, end = 0.1 / slope, 0.02 / slope
    follower = LOAD_CAP * slope / point.iout * math.log((1 - math.exp(-start)) / (1 - math.exp(-end)))
    return time + follower, point


def supply_current(sizes, model, resistance, supply):
    point = operating_point(sizes, model, resistance, supply, PEAKS[-1])
    return point.ir + point.ib + point.iout + point.leg, point


def _fingers(width, finger=FINGER):
    count = max(1, math.ceil(width / finger - 1e-9))
    return {"w": round(width / count, 2) * count, "nf": count}


def mos(width, length, finger=FINGER):
    split = _fingers(width, finger)
    return {"w": round(split["w"], 4), "l": length, "nf": split["nf"]}


def resistance_at(sizes, resistors, corner):
    """The bias resistor at one corner, each of its segments with its own heads."""
    return netlist.resistance(sizes["R"], resistors[CORNERS[corner][0]])


def damping_at(sizes, resistors, corner):
    """RZ at one corner (ohms)."""
    if "RZ" not in sizes:
        raise DesignError("the sizes have no RZ, which the equations set with damping_resistor")
    return netlist.resistance(sizes["RZ"], resistors[CORNERS[corner][0]])


def rule_sizes(fits, resistors, pull_up_fingers=PULL_UP_FINGERS, hold_width=2.0):
    """Every size that the design rules fix, MN2 left at a trial width."""
    fit_corner = CORNERS["tt"][0]
    mirror = fits["nmos", MIRROR_LENGTH, devices.WIDTH, fit_corner]
    mirror_ratio = 2 * REFERENCE_CURRENT / (mirror.kp * 1e-6 * MIRROR_OVERDRIVE ** 2)
    follower = fits["nmos", FOLLOWER_LENGTH, devices.WIDTH, fit_corner]
    follower_ratio = 2 * REFERENCE_CURRENT / (follower.kp * 1e-6 * FOLLOWER_OVERDRIVE ** 2)
    unit = round(math.sqrt(CAP_UNIT_VALUE / kits.get(fits.kit).device("mim").density), 1)
    sizes = {
        "MN1": mos(PAIR_WIDTH, PAIR_LENGTH),
        "MN2": {"w": hold_width, "l": kits.within(fits.kit, "nmos", HOLD_SIDE_LENGTH), "nf": 1},
        "MP1": {"w": LOAD_WIDTH, "l": LOAD_LENGTH, "nf": 1},
        "MP2": {"w": LOAD_WIDTH * CHARGE_RATIO, "l": LOAD_LENGTH, "nf": CHARGE_RATIO},
        "C": {"w": unit, "l": unit, "m": CAP_UNITS},
        "MN3": mos(follower_ratio * FOLLOWER_LENGTH, FOLLOWER_LENGTH),
        "MN4": mos(mirror_ratio * MIRROR_LENGTH, MIRROR_LENGTH),
        "MN5": mos(mirror_ratio * MIRROR_LENGTH, MIRROR_LENGTH),
        "MN6": mos(mirror_ratio * MIRROR_LENGTH, MIRROR_LENGTH),
        "R": {"l": 100.0, "segments": 1},
        "MN7": {"w": round(mirror_ratio * MIRROR_LENGTH / PULL_UP_LEG, 2), "l": MIRROR_LENGTH, "nf": 1},
        "MP3": {"w": PULL_UP_FINGER * PULL_UP_DIODE, "l": PULL_UP_LENGTH, "nf": PULL_UP_DIODE},
        "MP4": {"w": PULL_UP_FINGER * pull_up_fingers, "l": PULL_UP_LENGTH, "nf": pull_up_fingers},
    }

    # equations (1) and (2) at the reference current set the resistor
    model = models(fits, sizes, "tt")
    vgs5 = model["MN5"].vgs(REFERENCE_CURRENT, ratio(sizes, "MN5"), vds=None)
    # every segment brings its own heads, so the length is found with the least count that keeps segments short
    sizes["R"] = netlist.folded((SUPPLY - vgs5) / REFERENCE_CURRENT, resistors[fit_corner], SEGMENT_LENGTH)
    return sizes


def solve_hold_side(sizes, fits, resistors, target, supply=SUPPLY, rounds=60):
    """Width of MN2 that puts the centre of the 3.3 V readings at target (mV); 24 rounds reach the 0.01 um that the
    sizing keeps."""
    model = models(fits, sizes, "tt")
    resistance = resistance_at(sizes, resistors, "tt")

    def centre(log_width):
        trial = dict(sizes, MN2=dict(sizes["MN2"], w=math.exp(log_width)))
        return centre_mv(readings(trial, model, resistance, supply)) - target

    width = math.exp(_bisect(centre, math.log(0.42), math.log(100.0), "width of MN2", rounds=rounds))
    return round(width, 2)


def equations_only(sizes, fits, resistors):
    """Equation (17) as printed, error = 0 at 3.3 V: W2 of MN2 in closed form."""
    model = models(fits, sizes, "tt")
    resistance = resistance_at(sizes, resistors, "tt")
    _, ib, _, vgs3 = printed_error(sizes, model, resistance, SUPPLY)
    mn2 = model["MN2"]
    return round(2 * ib * sizes["MN2"]["l"] / (mn2.kp * vgs3 ** 2), 2)


@dataclass
class Design:
    sizes: dict
    window: Window
    centre: float
    checks: dict
    reference_width: float


def equation_centre(sizes, fits, resistors):
    """Centre of the 3.3 V readings over the peaks (mV), by the equations."""
    return centre_mv(readings(sizes, models(fits, sizes, "tt"), resistance_at(sizes, resistors, "tt"), SUPPLY))


def design(fits, resistors, coefficients, offset=0.0):
    """Sizes from the design rules and equations (1) to (17), aimed at the window's centre, with their checks.

    offset (mV) is how far the simulated readings lie above the equations' static ones, which leave out the lag
    of node a after each peak; the aim is lowered by it."""
    sizes = rule_sizes(fits, resistors)

    # the window depends a little on MN2, so aim twice
    target = 0.0
    for _ in range(3):
        sizes["MN2"]["w"] = solve_hold_side(sizes, fits, resistors, target - offset)
        found, centre = window(sizes, models(fits, sizes, "tt"), models(fits, sizes, "tt_low"),
                               resistance_at(sizes, resistors, "tt"), coefficients, fits.kit)
        target = found.centre
    sizes["MN2"]["w"] = solve_hold_side(sizes, fits, resistors, target - offset)
    found, centre = window(sizes, models(fits, sizes, "tt"), models(fits, sizes, "tt_low"),
                           resistance_at(sizes, resistors, "tt"), coefficients, fits.kit)
    sizes["MN2"] = mos(sizes["MN2"]["w"], sizes["MN2"]["l"])
    sizes["RZ"] = damping_resistor(sizes, fits, resistors)
    return Design(sizes, found, centre, checks(sizes, fits, resistors), equations_only(sizes, fits, resistors))


def checks(sizes, fits, resistors, judged=True):
    """Headroom, first capture, acquisition and supply figures, each at its corner, judged against their budgets
    unless judged is false, and node a's recovery at tt, which RZ serves and no budget judges."""
    found = {}
    for corner in ("ff_cold", "ss_cold"):
        model = models(fits, sizes, corner)
        resistance = resistance_at(sizes, resistors, corner)
        supply = CORNERS[corner][1]
        margin, _ = headroom(sizes, model, resistance, supply)
        found[f"headroom_{corner}_mv"] = 1000 * margin
        budget, _ = charge_budget(sizes, model, resistance, supply, fits.kit, damping_at(sizes, resistors, corner))
        found[f"charge_budget_{corner}"] = budget
    slow, _ = settling(sizes, models(fits, sizes, "ss_hot"), resistance_at(sizes, resistors, "ss_hot"),
                       CORNERS["ss_hot"][1], fits.kit, damping_at(sizes, resistors, "ss_hot"))
    found["acquisition_ss_hot_us"] = slow * 1e6
    current, _ = supply_current(sizes, models(fits, sizes, "ff_cold"), resistance_at(sizes, resistors, "ff_cold"),
                                CORNERS["ff_cold"][1])
    found["supply_ff_cold_ua"] = current * 1e6
    model, resistance, supply = condition(sizes, fits, resistors, "tt")
    found["recovery_tt_ns"] = recovery(sizes, model, resistance, supply, fits.kit).time * 1e9
    if judged:
        judge(found)
    return found


CHECKS = ("headroom_ff_cold_mv", "charge_budget_ff_cold", "headroom_ss_cold_mv", "charge_budget_ss_cold",
          "acquisition_ss_hot_us", "supply_ff_cold_ua", "recovery_tt_ns")


def judge(found):
    """Raise DesignError on a missing, unknown or non-finite figure, or the first figure past its budget."""
    missing = [name for name in CHECKS if name not in found]
    unknown = [name for name in found if name not in CHECKS]
    if missing or unknown:
        raise DesignError(f"sizing checks: missing {', '.join(missing) or 'none'}, unknown {', '.join(unknown) or 'none'}")
    for name in CHECKS:
        value = found[name]
        if not sizing.is_number(value):
            raise DesignError(f"{name} is {value}")
        if name.startswith("headroom_") and value < 0:
            raise DesignError(f"MN4 leaves saturation at the end of a 1.0 V capture at {name[9:-3]}: "
                              f"{-value:.1f} mV short")
        if name.startswith("charge_budget_") and value < CHARGE_MARGIN:
            raise DesignError(f"the first 1.0 V capture at {name[14:]} has {value:.2f} times the charge it needs "
                              f"by the peak, at least {CHARGE_MARGIN:g} wanted")
        if name.startswith("acquisition_") and value > SETTLE_BUDGET * 1e6:
            raise DesignError(f"acquisition estimate {value:.2f} us at ss_hot, budget {SETTLE_BUDGET * 1e6:g} us")
        if name.startswith("supply_") and value > SUPPLY_LIMIT * 1e6:
            raise DesignError(f"supply current {value:.1f} uA at ff_cold, limit {SUPPLY_LIMIT * 1e6:g} uA")


def area(sizes):
    """Bounding-box estimate (um^2) of the layout that the Magic script draws."""
    return layout_area(sizes)
