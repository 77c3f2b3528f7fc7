import math
from dataclasses import dataclass

from ... import devices, netlist, sizing


# aims
CURRENT = 2.0e-6
VREF = 0.72
RATIO = 24
TEMPS = (-40.0, 125.0)
BOX = TEMPS[1] - TEMPS[0]

# rows, and the plan's budgets: the PTAT part may move 3 % for one sigma of offset, and the start-up lets go at
# ten times the unstable point of the false state or more
VREF_LIMITS = (0.5, 0.95)
SPREAD_LIMIT = 1.0
SUPPLY_LIMIT = 20.0
OFFSET_SIGMAS = 5.0
PTAT_BUDGET = 0.03
RELEASE_MARGIN = 10.0

# sign-off corners and the fit corner that stands for each
CORNERS = {"tt": ("tt_27", 3.3), "ss_hot": ("ss_125", 3.0), "ff_cold": ("ff_m40", 3.6)}
COLD, HOT = "tt_m40", "tt_125"
PROCESSES = ("tt", "ss", "ff")
RELEASE_CORNER = "ss_m40"

# mirror: MP1 to MP4 one size, the tails a sixteenth and the reference of pg a quarter of it
MIRROR = {"w": 8.0, "l": 20.0, "nf": 1}
TAIL_SHARE = 1 / 16
REFERENCE_SHARE = 1 / 4

# op-amp: the pair's area and the load's, each load two devices in series
PAIR = {"w": 60.0, "l": 20.0, "nf": 6}
LOAD = {"w": 4.0, "l": 20.0, "nf": 1}
STACK = 2
COMPENSATION = {"w": 22.0, "l": 22.0, "m": 6}
ZERO_RESISTOR = 150.0

# start-up: the comparator's pair is four to one, the chain four devices of the kit's least width
COMPARATOR = {"w": 2.0, "l": 4.0, "nf": 1}
COMPARATOR_RATIO = 4
INJECTOR = {"w": 0.42, "l": 8.0, "nf": 1}
INJECTOR_MIRROR = {"w": 1.0, "l": 2.0, "nf": 1}
CHAIN = {"w": 0.42, "l": 20.0, "nf": 1}
CHAIN_COUNT = 4

# the resistors are folded into segments of at most this length (um)
SEGMENT_LENGTH = 150.0
SOLVE_ROUNDS = 60


class DesignError(ValueError):
    pass


# the thermal voltage at a temperature in C
thermal = devices.thermal_voltage


def resistance(resistors, corner, sizes):
    """A resistor's value at a fit corner, as the netlist draws it."""
    return netlist.resistance(sizes, resistors[corner])


def folded(resistors, corner, ohms):
    return netlist.folded(ohms, resistors[corner], SEGMENT_LENGTH)


@dataclass(frozen=True)
class Core:
    """The core at one fit corner: the PTAT and CTAT parts of the branch current, the emitter voltage, vref."""

    ptat: float
    ctat: float
    emitter: float
    vref: float

    @property
    def current(self):
        return self.ptat + self.ctat


def core(sizes, resistors, pnp, corner, offset=0.0):
    """The core solved at a fit corner; offset is the op-amp's, in series with its input at a, so that b sits that
    much above a and R2 of b carries offset/R2 more than R2 of a."""
    temp = pnp[corner].temp
    r1 = resistance(resistors, corner, sizes["R1"])
    r2 = 0.5 * (resistance(resistors, corner, sizes["R2A"]) + resistance(resistors, corner, sizes["R2T"])
                + resistance(resistors, corner, sizes["R2B"]))
    r3 = resistance(resistors, corner, sizes["R3"])
    count = sizes["Q2"]["count"] / sizes["Q1"]["count"]

    # both sides carry the mirror's current, so Q1 takes what R2 of b takes more, and R1 sees the PNPs' difference
    lower = (thermal(temp) * math.log(count) + offset) / r1
    for _ in range(SOLVE_ROUNDS):
        unit = lower + offset / r2
        if lower <= 0 or unit <= 0:
            raise DesignError(f"no PTAT current at {corner} with an offset of {offset * 1e3:g} mV")
        settled, lower = lower, (thermal(temp) * math.log(count * unit / lower) + offset) / r1
        if abs(lower - settled) < 1e-12 * settled:
            break
    else:
        raise DesignError(f"the core at {corner} did not settle with an offset of {offset * 1e3:g} mV")
    unit = lower + offset / r2
    emitter = devices.veb(pnp, corner, unit / sizes["Q1"]["count"])
    ctat = emitter / r2
    return Core(unit, ctat, emitter, r3 * (unit + ctat))


@dataclass(frozen=True)
class Design:
    sizes: dict
    point: dict


def resistors_for(resistors, pnp, ratio=RATIO, current=CURRENT, vref=VREF):
    """R1, R2 and R3 in ohm at tt and 27 C: the current at its aim, vref equal at -40 C and 125 C, vref at its aim."""
    log = math.log(ratio)
    r1 = 0.1 / current
    for _ in range(SOLVE_ROUNDS):
        # the PNP current at each end of the box follows the PTAT voltage over R1 at that temperature
        cold, hot = (thermal(pnp[name].temp) * log * resistors["tt_27"][0] / (r1 * resistors[name][0])
                     for name in (COLD, HOT))
        drop = devices.veb(pnp, COLD, cold) - devices.veb(pnp, HOT, hot)
        share = drop / (log * (thermal(pnp[HOT].temp) - thermal(pnp[COLD].temp)))
        ptat = thermal(pnp["tt_27"].temp) * log
        emitter = devices.veb(pnp, "tt_27", ptat / r1)
        settled, r1 = abs((ptat + emitter / share) / current - r1) < 1e-9 * r1, (ptat + emitter / share) / current
        if settled:
            break
    else:
        raise DesignError("R1 and R2 did not settle")
    return r1, share * r1, vref / current


def rule_sizes(detector_load):
    """The sizes that rules set, before the resistors."""
    mirror = dict(MIRROR)
    tail = dict(mirror, w=round(mirror["w"] * TAIL_SHARE, 3))
    reference = dict(mirror, w=round(mirror["w"] * REFERENCE_SHARE, 3))
    # MN3 runs at the load's current density, so that the pair balances with v at the load's gate voltage
    density = (REFERENCE_SHARE / (TAIL_SHARE / 2)) * LOAD["w"]
    fingers = max(1, round(density / 16))
    sink = {"w": density, "l": LOAD["l"], "nf": fingers}
    wide = dict(COMPARATOR, w=COMPARATOR["w"] * COMPARATOR_RATIO)
    sizes = {"MP1": mirror, "MP2": mirror, "MP3": mirror, "MP4": mirror, "MP5": tail, "MP6": tail, "MP7": reference,
             "Q1": {"count": 1}, "Q2": {"count": RATIO}, "MP8": PAIR, "MP9": PAIR, "MN1": LOAD, "MN1B": LOAD,
             "MN2": LOAD, "MN2B": LOAD, "MN3": sink, "MN3B": sink, "C": COMPENSATION,
             "MP10": wide, "MP11": COMPARATOR, "MN4": COMPARATOR, "MN5": COMPARATOR, "MN6": INJECTOR,
             "MP12": INJECTOR_MIRROR, "MP13": INJECTOR_MIRROR,
             **{f"MP{14 + index}": CHAIN for index in range(CHAIN_COUNT)}, "MN7": detector_load}
    return {name: dict(value) for name, value in sizes.items()}


def design(kit, fits, resistors, pnp, detector_load):
    """The sizing and its predicted figures."""
    r1, r2, r3 = resistors_for(resistors, pnp)
    sizes = rule_sizes(detector_load)
    sizes["R1"] = folded(resistors, "tt_27", r1)
    sizes["R3"] = folded(resistors, "tt_27", r3)
    # the tap: R2T equals R3, so that the tap sits at R3 VEB/R2
    sizes["R2T"] = dict(sizes["R3"])
    sizes["R2A"] = folded(resistors, "tt_27", r2 - resistance(resistors, "tt_27", sizes["R3"]))
    sizes["R2B"] = folded(resistors, "tt_27", r2)
    sizes["RC"] = folded(resistors, "tt_27", resistors["tt_27"][0] * ZERO_RESISTOR + resistors["tt_27"][1])
    ordered = {name: sizes[name] for name in sizing.instances("bandgap")}
    return Design(ordered, predicted(kit, ordered, fits, resistors, pnp))


def nearest(fits, device, sizes, corner):
    """The fit of a transistor at the length nearest its own, and there at the finger width nearest its own."""
    length, finger = sizes["l"], sizes["w"] / sizes["nf"]
    found = [(abs(math.log(key[1] / length)), abs(math.log(key[2] / finger)), key)
             for key in fits if key[0] == device and key[3] == corner]
    if not found:
        raise DesignError(f"no {device} fit at {corner}: run minhold characterise")
    return fits[min(found)[2]]


def transconductance(fit, current, sizes, stack=1):
    """gm/ID of a device from the fitted n, KP and temperature, on the EKV interpolation from weak to strong."""
    ut = thermal(fit.temp)
    ratio = sizes["w"] / (sizes["l"] * stack)
    level = current / (2 * fit.n * fit.kp * 1e-6 * ratio * ut ** 2)
    root = math.sqrt(level)
    return (1 - math.exp(-root)) / root / (fit.n * ut)


def threshold_sigma(coefficient, sizes, stack=1):
    """Threshold sigma of one device from the kit's Pelgrom coefficient (V um)."""
    return coefficient / math.sqrt(sizes["w"] * sizes["l"] * stack)


def spread_terms(kit, sizes, fits, resistors, pnp):
    """Sigma of vref over its mean at tt, each term named, and the op-amp's offset sigma in V."""
    coefficients = {generic: kit.mismatch_coefficient(generic) for generic in ("nmos", "pmos", "hires")}
    typical = core(sizes, resistors, pnp, "tt_27")
    current = typical.current
    tail = current * TAIL_SHARE
    pair_fit, load_fit, mirror_fit = (nearest(fits, "pmos", sizes["MP8"], "tt_27"),
                                      nearest(fits, "nmos", sizes["MN1"], "tt_27"),
                                      nearest(fits, "pmos", sizes["MP1"], "tt_27"))
    pair_gm = transconductance(pair_fit, tail / 2, sizes["MP8"])
    load_gm = transconductance(load_fit, tail / 2, sizes["MN1"], STACK)
    pair = math.sqrt(2) * threshold_sigma(coefficients["pmos"], sizes["MP8"])
    load = math.sqrt(2) * threshold_sigma(coefficients["nmos"], sizes["MN1"], STACK) * load_gm / pair_gm
    offset = math.hypot(pair, load)

    # vref's sensitivity to an offset, from the equations themselves
    step = 1e-3
    sensitivity = (core(sizes, resistors, pnp, "tt_27", step).vref - typical.vref) / step / typical.vref
    mirror = threshold_sigma(coefficients["pmos"], sizes["MP1"]) * transconductance(mirror_fit, current, sizes["MP1"])
    # a share d more current in MP1 raises Q1's VEB by VT d I/I(Q1), which acts as that much offset; the loop holds
    # MP2's current, so d more in MP2 takes d from every copy as well, and MP3 copies it with its own mismatch
    equivalent = abs(sensitivity) * thermal(27.0) * current / typical.ptat
    branches = mirror * math.sqrt(1 + (1 + equivalent) ** 2 + equivalent ** 2)
    width = kit.device("hires").width
    resistor = {name: coefficients["hires"] / math.sqrt(width * sizes[name]["l"]) for name in ("R1", "R2B", "R3")}
    share = typical.ptat / current
    terms = {"op-amp offset": abs(sensitivity) * offset,
             "mirror": branches,
             "R1, R2 and R3": math.sqrt(resistor["R3"] ** 2 + (share * resistor["R1"]) ** 2
                                        + ((1 - share) * resistor["R2B"] / math.sqrt(2)) ** 2)}
    return terms, offset, {"pair": pair, "load": load}, sensitivity


def predicted(kit, sizes, fits, resistors, pnp):
    """The figures that the equations give for a sizing."""
    point = {}
    for name, (corner, _) in CORNERS.items():
        found = core(sizes, resistors, pnp, corner)
        point.update({f"vref_{name}_v": found.vref, f"current_{name}_ua": found.current * 1e6,
                      f"ptat_{name}_ua": found.ptat * 1e6, f"ctat_{name}_ua": found.ctat * 1e6,
                      f"emitter_{name}_v": found.emitter})

    # temperature at tt, from the three fit temperatures, and each part's coefficient at each process
    ends = [core(sizes, resistors, pnp, name) for name in (COLD, "tt_27", HOT)]
    values = [one.vref for one in ends]
    point["tc_ppm"] = (max(values) - min(values)) / (values[1] * BOX) * 1e6
    for process in PROCESSES:
        # the fits hold no ss or ff at 27 C, so each coefficient is taken over the mean of its two ends
        cold, hot = (core(sizes, resistors, pnp, f"{process}_{end}") for end in ("m40", "125"))
        for part in ("current", "ptat", "ctat"):
            low, high = getattr(cold, part), getattr(hot, part)
            point[f"{part}_tc_{process}_pct_per_k"] = (high - low) / ((high + low) / 2 * BOX) * 100

    # the fitted devices at the core's own current: the PNP's VEB slope and saturation current, the high poly's
    # coefficient, and the op-amp's first-stage gain from the fitted lambdas
    unit = ends[1].ptat / sizes["Q1"]["count"]
    point["veb_slope_mv_per_k"] = (devices.veb(pnp, HOT, unit) - devices.veb(pnp, COLD, unit)) / BOX * 1e3
    point["pnp_saturation_a"] = unit / math.expm1(ends[1].emitter / thermal(pnp["tt_27"].temp))
    point["resistor_tc_pct_per_k"] = (resistance(resistors, HOT, sizes["R1"]) - resistance(resistors, COLD, sizes["R1"])) / (
        resistance(resistors, "tt_27", sizes["R1"]) * BOX) * 100
    pair_fit, load_fit = nearest(fits, "pmos", sizes["MP9"], "tt_27"), nearest(fits, "nmos", sizes["MN2"], "tt_27")
    tail = ends[1].current * TAIL_SHARE
    gain = transconductance(pair_fit, tail / 2, sizes["MP9"]) / (pair_fit.lambda_ + load_fit.lambda_ / STACK)
    point["opamp_gain_db"] = 20 * math.log10(gain)

    # mismatch and the start-up's release
    terms, offset, parts, sensitivity = spread_terms(kit, sizes, fits, resistors, pnp)
    point["offset_sigma_mv"] = offset * 1e3
    point["offset_pair_mv"], point["offset_load_mv"] = parts["pair"] * 1e3, parts["load"] * 1e3
    point["vref_per_offset_pct_per_mv"] = sensitivity * 100 * 1e-3
    point["ptat_per_offset_sigma"] = offset / (thermal(27.0) * math.log(sizes["Q2"]["count"]))
    for name, value in terms.items():
        point[f"spread_{name.replace(',', '').replace(' ', '_').lower()}_pct"] = value * 100
    point["spread_pct"] = math.sqrt(sum(value ** 2 for value in terms.values())) * 100

    cold = core(sizes, resistors, pnp, RELEASE_CORNER)
    comparator = nearest(fits, "pmos", sizes["MP11"], RELEASE_CORNER)
    threshold = comparator.n * thermal(comparator.temp) * math.log(sizes["MP10"]["w"] / sizes["MP11"]["w"])
    release = threshold / resistance(resistors, RELEASE_CORNER, sizes["R3"])
    unstable = OFFSET_SIGMAS * offset / ((sizes["Q2"]["count"] - 1)
                                        * resistance(resistors, RELEASE_CORNER, sizes["R2B"]))
    point["release_threshold_mv"] = threshold * 1e3
    point["release_share"] = release / cold.ptat
    point["unstable_share"] = unstable / cold.ptat

    # supply at ff_cold and 3.6 V, the chain taken as one device at the full supply, an upper bound
    fast = core(sizes, resistors, pnp, CORNERS["ff_cold"][0])
    shares = 4 + REFERENCE_SHARE + 2 * TAIL_SHARE
    chain = nearest(fits, "pmos", sizes["MP14"], CORNERS["ff_cold"][0])
    leak = 0.5 * chain.kp * 1e-6 * sizes["MP14"]["w"] / (sizes["MP14"]["l"] * CHAIN_COUNT) * (
        CORNERS["ff_cold"][1] - chain.vt) ** 2
    point["chain_ua"] = leak * 1e6
    point["supply_ff_cold_ua"] = (fast.current * shares + leak) * 1e6
    return {key: float(f"{value:.6g}") for key, value in point.items()}


def misses(point):
    """What a predicted point misses of the rows and budgets that the equations can judge, as sentences."""
    wanted = [*(f"vref_{name}_v" for name in CORNERS), "spread_pct", "supply_ff_cold_ua", "ptat_per_offset_sigma",
              "release_share", "unstable_share"]
    absent = [name for name in wanted if not sizing.is_number(point.get(name))]
    if absent:
        raise DesignError(f"the point has no {', '.join(absent)}")
    found = []
    for name in CORNERS:
        value = point[f"vref_{name}_v"]
        if not VREF_LIMITS[0] <= value <= VREF_LIMITS[1]:
            found.append(f"vref at {name} is {value:.4g} V, outside {VREF_LIMITS[0]:g} V to {VREF_LIMITS[1]:g} V")
    if point["spread_pct"] > SPREAD_LIMIT:
        found.append(f"the spread of vref is {point['spread_pct']:.3g} %, over {SPREAD_LIMIT:g} %")
    if point["supply_ff_cold_ua"] > SUPPLY_LIMIT:
        found.append(f"the supply current at ff_cold is {point['supply_ff_cold_ua']:.3g} uA, over {SUPPLY_LIMIT:g} uA")
    if point["ptat_per_offset_sigma"] > PTAT_BUDGET:
        found.append(f"one sigma of offset moves the PTAT part {100 * point['ptat_per_offset_sigma']:.3g} %, over "
                     f"{100 * PTAT_BUDGET:g} %")
    if point["release_share"] < RELEASE_MARGIN * point["unstable_share"]:
        found.append(f"the start-up lets go at {100 * point['release_share']:.3g} % of Q1's current, under "
                     f"{RELEASE_MARGIN:g} times the unstable point at {100 * point['unstable_share']:.3g} %")
    if point["release_share"] >= 1:
        found.append("the start-up never lets go, because its release lies above Q1's operating current")
    return found
