import math
from dataclasses import dataclass, replace

from . import devices

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# block
SUPPLY = 3.3
LOW_SUPPLY = 3.0
PEAKS = (1.0, 1.3, 1.6)
LOAD_CAP = 2e-12

# MIM density and the width of the xhigh poly resistor, as the kit draws them
CAP_DENSITY = 2e-15
RESISTOR_WIDTH = 0.35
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
CHARGE_RATIO = 4
PULL_UP_LENGTH = 4.0
PULL_UP_FINGER = 4.0
PULL_UP_LEG = 8
PULL_UP_DIODE = 5
# a new peak must first pull node a down from vdd, so a peak just above the held one is missed by a
# band that narrows as the square root of the pull-up current; four fingers of five give IR/10
PULL_UP_FINGERS = 4
FINGER = 8.0
CAP_UNIT = 22.4
CAP_UNITS = 2
SEGMENTS = 5

# allowances and budgets; the re-arm allowance is what the capture bench's 20 mV steps read
# below the repeated peaks with a pull-up of IR/10 (schematic, tt)
REARM_ALLOWANCE = 10.0
# the acquisition screen leaves a fifth of the 1.0 us row for what the estimate leaves out
SETTLE_BUDGET = 0.8e-6
# the charge that a first 1.0 V capture can take by the peak, as a multiple of what it needs
CHARGE_MARGIN = 2.0
HEADROOM_UT = 4.0
SUPPLY_LIMIT = 40e-6

# conditions of the fits that the checks use
CORNERS = {
    "tt": ("tt_27", SUPPLY, 27.0, "typ"),
    "tt_low": ("tt_27", LOW_SUPPLY, 27.0, "typ"),
    "ff_cold": ("ff_m40", 3.6, -40.0, "low"),
    "ss_cold": ("ss_m40", LOW_SUPPLY, -40.0, "high"),
    "ss_hot": ("ss_125", LOW_SUPPLY, 125.0, "high"),
}

NMOS = ("MN1", "MN2", "MN3", "MN4", "MN5", "MN6", "MN7")
PMOS = ("MP1", "MP2", "MP3", "MP4")


class DesignError(ValueError):
    pass


def thermal(temp):
    return BOLTZMANN * (temp + 273.15) / CHARGE


@dataclass(frozen=True)
class Model:
    """Square law above VT and the fitted swing below it, from one fit; currents scale by W/L."""

    vt: float
    kp: float
    n: float
    vcc: float
    gamma: float
    phi: float
    gamma_cc: float
    phi_cc: float
    lam: float
    ut: float

    def shift(self, vsb, weak=False):
        gamma, phi = (self.gamma_cc, self.phi_cc) if weak else (self.gamma, self.phi)
        return gamma * (math.sqrt(phi + max(vsb, 0.0)) - math.sqrt(phi))

    def _drain(self, vds):
        # the fits are taken at the sweep's drain voltage
        return 1.0 if vds is None else (1 + self.lam * vds) / (1 + self.lam * devices.SWEEPS["saturated"][0])

    def _weak(self, gate):
        return devices.REFERENCE * math.exp((gate - self.vcc) / (self.n * self.ut))

    def current(self, vgs, ratio, vsb=0.0, vds=None):
        """The exact inverse of vgs: the weak law up to where it meets VT, then the lesser of the two laws."""
        knee = self._weak(self.vt)
        per = self._weak(min(vgs - self.shift(vsb, weak=True), self.vt + 1.0))
        if per > knee:
            strong = vgs - self.shift(vsb) - self.vt
            per = max(knee, min(per, self.kp / 2 * strong ** 2 if strong > 0 else 0.0))
        return per * ratio * self._drain(vds)

    def vgs(self, current, ratio, vsb=0.0, vds=None):
        if current <= 0:
            raise DesignError(f"no gate voltage carries {current:g} A")
        per = current / ratio / self._drain(vds)
        weak = self.vcc + self.n * self.ut * math.log(per / devices.REFERENCE)
        if weak <= self.vt:
            return weak + self.shift(vsb, weak=True)
        return max(weak + self.shift(vsb, weak=True), self.vt + math.sqrt(2 * per / self.kp) + self.shift(vsb))

    def triode(self, vgs, vds):
        """Share of the saturated current that flows with the drain vds above the source."""
        over = vgs - self.vt
        weak = -math.expm1(-max(vds, 0.0) / self.ut)
        if over <= 0:
            return weak
        part = min(max(vds, 0.0) / over, 1.0)
        return min(weak, part * (2 - part))

    def overdrive(self, vgs, vsb=0.0):
        return max(vgs - self.shift(vsb) - self.vt, 0.0)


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


def models(fits, sizes, corner):
    """Model of every transistor at one condition, from the fit at its own length."""
    fit_corner, _, temp, _ = CORNERS[corner]
    ut = thermal(temp)
    found = {}
    for name in NMOS + PMOS:
        kind = "nmos" if name in NMOS else "pmos"
        length = sizes[name]["l"]
        key = (kind, float(length), fit_corner)
        if key not in fits:
            raise DesignError(f"no {kind} fit at l = {length:g} um and {fit_corner}: run minhold characterise")
        fit = fits[key]
        found[name] = Model(fit.vt, fit.kp * 1e-6, fit.n, fit.vcc, fit.gamma_st, fit.phi_st, fit.gamma_cc, fit.phi_cc,
                            fit.lambda_, ut)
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


def pull_up(sizes, model, vgs5, supply):
    """Current of MP4 into node a: MN7 mirrors MN5, MP3 takes it as a diode and MP4 mirrors MP3."""
    leg = model["MN7"].current(vgs5, ratio(sizes, "MN7"), vds=supply - 1.0)
    diode = model["MP3"].vgs(leg, ratio(sizes, "MP3"))
    return model["MP4"].current(diode, ratio(sizes, "MP4"))


def operating_point(sizes, model, resistance, supply, peak, pull=True):
    """Held voltage at one peak: MN1 carries the pull-up current, MN2 the rest of the tail current."""
    ir, vgs5 = bias(sizes, model, resistance, supply)
    mn5 = model["MN5"]
    reference = mn5.current(vgs5, ratio(sizes, "MN5"), vds=vgs5)
    ipu = pull_up(sizes, model, vgs5, supply) if pull else 0.0
    tail = peak - model["MN1"].vt
    out = peak
    for _ in range(60):
        ib = ir * model["MN4"].current(vgs5, ratio(sizes, "MN4"), vds=tail) / reference
        iout = ir * model["MN6"].current(vgs5, ratio(sizes, "MN6"), vds=out) / reference
        if ipu >= ib:
            raise DesignError(f"pull-up {ipu:.3g} A exceeds the tail current {ib:.3g} A")
        if pull:
            vgs1 = model["MN1"].vgs(ipu, ratio(sizes, "MN1"), vsb=tail)
        else:
            vgs1 = model["MN1"].threshold(tail)
        new_tail = peak - vgs1
        vgs2 = model["MN2"].vgs(ib - ipu, ratio(sizes, "MN2"), vsb=new_tail, vds=supply - new_tail)
        hold = new_tail + vgs2
        vgs3 = model["MN3"].vgs(iout, ratio(sizes, "MN3"), vds=supply - out)
        new_out = hold - vgs3
        if abs(new_tail - tail) < 1e-9 and abs(new_out - out) < 1e-9:
            break
        tail, out = new_tail, new_out
    else:
        raise DesignError(f"the operating point at {peak:g} V did not settle")
    return Point(supply, peak, ir, ib, iout, ipu, vgs5, vgs1, vgs2, vgs3, hold - peak, new_tail, hold, new_out)


def printed_error(sizes, model, resistance, supply):
    """Equation (17) as printed: Vos the whole overdrive of MN2 at IB, VGS3 by the square law."""
    ir, vgs5 = bias(sizes, model, resistance, supply)
    ib = ir * ratio(sizes, "MN4") / ratio(sizes, "MN5")
    iout = ir * ratio(sizes, "MN6") / ratio(sizes, "MN5")
    mn2, mn3 = model["MN2"], model["MN3"]
    vos = math.sqrt(2 * ib / (mn2.kp * ratio(sizes, "MN2")))
    vgs3 = mn3.vt + math.sqrt(2 * iout / (mn3.kp * ratio(sizes, "MN3")))
    return vos - vgs3, ib, iout, vgs3


def readings(sizes, model, resistance, supply, pull=True):
    return [operating_point(sizes, model, resistance, supply, peak, pull) for peak in PEAKS]


def errors_mv(points):
    return [1000 * point.error for point in points]


def mismatch_sigma(sizes, model, resistance, supply, coefficients):
    """One sigma of the held error (mV) from threshold and resistor mismatch, linearised at the middle peak."""
    peak = PEAKS[len(PEAKS) // 2]
    base = operating_point(sizes, model, resistance, supply, peak).error
    total = 0.0
    for name in NMOS + PMOS:
        area = sizes[name]["w"] * sizes[name]["l"]
        sigma = coefficients["nmos" if name in NMOS else "pmos"] / math.sqrt(area)
        moved = dict(model, **{name: replace(model[name], vt=model[name].vt + sigma)})
        total += (operating_point(sizes, moved, resistance, supply, peak).error - base) ** 2
    spread = coefficients["hires"] / math.sqrt(RESISTOR_WIDTH * sizes["R"]["l"])
    total += (operating_point(sizes, model, resistance * (1 + spread), supply, peak).error - base) ** 2
    return 1000 * math.sqrt(total)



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
        if self.lower > self.upper:
            raise DesignError(f"no window: the 3.0 V yield row needs a centre of at least {self.lower:.1f} mV "
                              f"and the held-error row at most {self.upper:.1f} mV")
        return (self.lower + self.upper) / 2


def window(sizes, model, low_model, resistance, coefficients):
    high = errors_mv(readings(sizes, model, resistance, SUPPLY))
    low = errors_mv(readings(sizes, low_model, resistance, LOW_SUPPLY))
    shift = sum(high) / len(high) - sum(low) / len(low)
    spread = max(high) - min(high) + REARM_ALLOWANCE
    sigma = mismatch_sigma(sizes, low_model, resistance, LOW_SUPPLY, coefficients)
    return Window(shift, spread, sigma), (max(high) + min(high)) / 2


def headroom(sizes, model, resistance, supply):
    """Margin of MN4 at the end of a 1.0 V capture: saturated, or 4 Ut in weak inversion."""
    point = operating_point(sizes, model, resistance, supply, PEAKS[0])
    mn4 = model["MN4"]
    needed = max(mn4.overdrive(point.vgs5), HEADROOM_UT * mn4.ut)
    return point.tail - needed, point


def charge_budget(sizes, model, resistance, supply, step=20e-9):
    """Charge that MP2 can deliver while a 1.0 V pulse rises at the capture slope, with hold still at 0 V and MN2 off,
    over the charge that the hold capacitor needs to reach its settled value."""
    point = operating_point(sizes, model, resistance, supply, PEAKS[0])
    mn1, mn4 = model["MN1"], model["MN4"]
    s1 = ratio(sizes, "MN1")
    gain = ratio(sizes, "MP2") / ratio(sizes, "MP1")
    delivered, time = 0.0, 0.0
    while time < PEAKS[0] / SLOPE:
        vin = SLOPE * time

        def balance(tail):
            return mn1.current(vin - tail, s1, vsb=tail) - point.ib * mn4.triode(point.vgs5, tail)

        tail = _bisect(balance, 0.0, vin + 0.5, "tail voltage", rounds=40)
        delivered += gain * max(0.0, mn1.current(vin - tail, s1, vsb=tail) - point.ipu) * step
        time += step
    return delivered / (capacitance(sizes) * point.hold), point


def capacitance(sizes):
    unit = sizes["C"]
    return CAP_DENSITY * unit["w"] * unit["l"] * unit["m"]



def settling(sizes, model, resistance, supply, step=2e-9, limit=20e-6):
    """Time for a hold 1 V below its settled value to come within 20 mV of it with the input at 1.6 V, the pair
    handing IB over from MN1 to MN2 on the way and MP2 leaving saturation near vdd, then the follower's own
    approach into the load."""
    point = operating_point(sizes, model, resistance, supply, PEAKS[-1])
    mn1, mn2, mn4, mp1, mp2 = (model[name] for name in ("MN1", "MN2", "MN4", "MP1", "MP2"))
    s1, s2 = ratio(sizes, "MN1"), ratio(sizes, "MN2")
    hold, time = point.hold - 1.0, 0.0
    while hold < point.hold - 0.02:
        if time > limit:
            raise DesignError(f"an acquisition step at {supply:g} V does not settle in {limit * 1e6:g} us")

        def balance(tail):
            return (mn1.current(PEAKS[-1] - tail, s1, vsb=tail) + mn2.current(hold - tail, s2, vsb=tail)
                    - point.ib * mn4.triode(point.vgs5, tail))

        tail = _bisect(balance, 0.0, PEAKS[-1] + 0.5, "tail voltage", rounds=40)
        mirror = mn1.current(PEAKS[-1] - tail, s1, vsb=tail) - point.ipu
        if mirror > 0:
            # MP1 is a diode, so its own drain voltage is its gate voltage
            gate = mp1.vgs(mirror, ratio(sizes, "MP1"), vds=1.0)
            gate = mp1.vgs(mirror, ratio(sizes, "MP1"), vds=gate)
            charge = mp2.current(gate, ratio(sizes, "MP2"), vds=supply - hold) * mp2.triode(gate, supply - hold)
            hold += charge * step / capacitance(sizes)
        time += step

    slope = model["MN3"].n * model["MN3"].ut
    start, end = 0.1 / slope, 0.02 / slope
    follower = LOAD_CAP * slope / point.iout * math.log((1 - math.exp(-start)) / (1 - math.exp(-end)))
    return time + follower, point


def supply_current(sizes, model, resistance, supply):
    point = operating_point(sizes, model, resistance, supply, PEAKS[-1])
    leg = model["MN7"].current(point.vgs5, ratio(sizes, "MN7"), vds=supply - 1.0)
    return point.ir + point.ib + point.iout + leg + point.ipu, point


def _fingers(width, finger=FINGER):
    count = max(1, math.ceil(width / finger - 1e-9))
    return {"w": round(width / count, 2) * count, "nf": count}


def _mos(width, length, finger=FINGER):
    split = _fingers(width, finger)
    return {"w": round(split["w"], 4), "l": length, "nf": split["nf"]}


def resistance_at(sizes, resistors, corner):
    per_um, fixed = resistors[CORNERS[corner][0]]
    return per_um * sizes["R"]["l"] + fixed


def rule_sizes(fits, resistors, pull_up_fingers=PULL_UP_FINGERS, hold_width=2.0):
    """Every size that the design rules fix, MN2 left at a trial width."""
    fit_corner = CORNERS["tt"][0]
    mirror = fits["nmos", MIRROR_LENGTH, fit_corner]
    mirror_ratio = 2 * REFERENCE_CURRENT / (mirror.kp * 1e-6 * MIRROR_OVERDRIVE ** 2)
    follower = fits["nmos", FOLLOWER_LENGTH, fit_corner]
    follower_ratio = 2 * REFERENCE_CURRENT / (follower.kp * 1e-6 * FOLLOWER_OVERDRIVE ** 2)
    sizes = {
        "MN1": _mos(PAIR_WIDTH, PAIR_LENGTH),
        "MN2": {"w": hold_width, "l": HOLD_SIDE_LENGTH, "nf": 1},
        "MP1": {"w": LOAD_WIDTH, "l": LOAD_LENGTH, "nf": 1},
        "MP2": {"w": LOAD_WIDTH * CHARGE_RATIO, "l": LOAD_LENGTH, "nf": CHARGE_RATIO},
        "C": {"w": CAP_UNIT, "l": CAP_UNIT, "m": CAP_UNITS},
        "MN3": _mos(follower_ratio * FOLLOWER_LENGTH, FOLLOWER_LENGTH),
        "MN4": _mos(mirror_ratio * MIRROR_LENGTH, MIRROR_LENGTH),
        "MN5": _mos(mirror_ratio * MIRROR_LENGTH, MIRROR_LENGTH),
        "MN6": _mos(mirror_ratio * MIRROR_LENGTH, MIRROR_LENGTH),
        "R": {"l": 100.0, "segments": SEGMENTS},
        "MN7": {"w": round(mirror_ratio * MIRROR_LENGTH / PULL_UP_LEG, 2), "l": MIRROR_LENGTH, "nf": 1},
        "MP3": {"w": PULL_UP_FINGER * PULL_UP_DIODE, "l": PULL_UP_LENGTH, "nf": PULL_UP_DIODE},
        "MP4": {"w": PULL_UP_FINGER * pull_up_fingers, "l": PULL_UP_LENGTH, "nf": pull_up_fingers},
    }

    # equations (1) and (2) at the reference current set the resistor
    model = models(fits, sizes, "tt")
    vgs5 = model["MN5"].vgs(REFERENCE_CURRENT, ratio(sizes, "MN5"), vds=None)
    per_um, fixed = resistors[fit_corner]
    sizes["R"]["l"] = round(((SUPPLY - vgs5) / REFERENCE_CURRENT - fixed) / per_um, 2)
    return sizes


def solve_hold_side(sizes, fits, resistors, target, pull=True, supply=SUPPLY):
    """Width of MN2 that puts the centre of the 3.3 V readings at target (mV)."""
    model = models(fits, sizes, "tt")
    resistance = resistance_at(sizes, resistors, "tt")

    def centre(log_width):
        trial = dict(sizes, MN2=dict(sizes["MN2"], w=math.exp(log_width)))
        found = errors_mv(readings(trial, model, resistance, supply, pull))
        return (max(found) + min(found)) / 2 - target

    width = math.exp(_bisect(centre, math.log(0.42), math.log(100.0), "width of MN2", rounds=60))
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
    found = errors_mv(readings(sizes, models(fits, sizes, "tt"), resistance_at(sizes, resistors, "tt"), SUPPLY))
    return (max(found) + min(found)) / 2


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
                               resistance_at(sizes, resistors, "tt"), coefficients)
        target = found.centre
    sizes["MN2"]["w"] = solve_hold_side(sizes, fits, resistors, target - offset)
    found, centre = window(sizes, models(fits, sizes, "tt"), models(fits, sizes, "tt_low"),
                           resistance_at(sizes, resistors, "tt"), coefficients)
    sizes["MN2"] = _mos(sizes["MN2"]["w"], HOLD_SIDE_LENGTH)
    return Design(sizes, found, centre, checks(sizes, fits, resistors), equations_only(sizes, fits, resistors))


def checks(sizes, fits, resistors):
    """Headroom, first capture, acquisition and supply figures, each at its corner, judged against their budgets."""
    found = {}
    for corner in ("ff_cold", "ss_cold"):
        model = models(fits, sizes, corner)
        resistance = resistance_at(sizes, resistors, corner)
        supply = CORNERS[corner][1]
        margin, _ = headroom(sizes, model, resistance, supply)
        found[f"headroom_{corner}_mv"] = 1000 * margin
        budget, _ = charge_budget(sizes, model, resistance, supply)
        found[f"charge_budget_{corner}"] = budget
    slow, _ = settling(sizes, models(fits, sizes, "ss_hot"), resistance_at(sizes, resistors, "ss_hot"),
                       CORNERS["ss_hot"][1])
    found["acquisition_ss_hot_us"] = slow * 1e6
    current, _ = supply_current(sizes, models(fits, sizes, "ff_cold"), resistance_at(sizes, resistors, "ff_cold"),
                                CORNERS["ff_cold"][1])
    found["supply_ff_cold_ua"] = current * 1e6
    judge(found)
    return found


def judge(found):
    """Raise DesignError on the first figure past its budget."""
    for name, value in found.items():
        if not math.isfinite(value):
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
    """Drawn area estimate (um^2): gate area with diffusion and spacing, the MIM units and the resistor."""
    gates = sum(sizes[name]["w"] * (sizes[name]["l"] + 1.2) + 2.0 * sizes[name]["nf"]
                for name in NMOS + PMOS)
    capacitor = sizes["C"]["m"] * (sizes["C"]["w"] + 2.0) * (sizes["C"]["l"] + 2.0)
    resistor = sizes["R"]["l"] * 1.2
    return 3.0 * gates + capacitor + resistor
