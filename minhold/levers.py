import csv
import dataclasses
import io
import math
from dataclasses import dataclass

import numpy

from . import benches, cornermap, detector, detector_search, devices, kits, netlist, ngspice, sizing, spec

BLOCK = "detector"
AROUND = sizing.ROOT / "benches" / BLOCK / "levers.sp"
CURRENTS = ("tail", "pull_up", "follower")
STEPS = (0.9, 1.1)
DROPS = (0.05, 0.1, 0.2)
REFERENCE_TEMP = 27.0


class LeverError(ValueError):
    pass


def places(kit):
    """{name: Corner} of the sign-off corners and the crossings, in that order."""
    known = spec.corners(spec.crossings(BLOCK, kit))
    missing = [name for name in ("tt", "ss_hot", "ff_cold", *detector_search.CROSSINGS) if name not in known]
    if missing:
        raise LeverError(f"{sizing.shown(spec.crossings(BLOCK, kit))} has no corner {', '.join(missing)}")
    return {name: known[name] for name in ("tt", "ss_hot", "ff_cold", *detector_search.CROSSINGS)}


def circuit(sizes, kit, levers=True):
    """The detector with its resistor bias, or its core on the lever bench."""
    return netlist.render(BLOCK, {"kit": kit, "devices": sizes}, around=AROUND if levers else None)


def widened(sizes, scale):
    """The sizes with MN2 a factor wider, the trim that centres the error again."""
    return dict(sizes, MN2=dict(sizes["MN2"], w=round(sizes["MN2"]["w"] * scale, 4)))


@dataclass(frozen=True)
class Setting:
    """The lever bench's bias: each current at 27 C (A) with its linear and square coefficients (1/K, 1/K^2), and
    the series drop (V) with its linear coefficient."""

    currents: dict
    shapes: dict = None
    drop: float = 0.0
    drop_linear: float = 0.0

    def params(self):
        shapes = self.shapes or {}
        found = {}
        for name in CURRENTS:
            value = self.currents.get(name)
            if not sizing.is_number(value) or value <= 0:
                raise LeverError(f"the {name} current {value!r} is not a positive number")
            linear, square = shapes.get(name, (0.0, 0.0))
            found.update({f"{name}_current": value, f"{name}_linear": linear, f"{name}_square": square})
        return found | {"drop": self.drop, "drop_linear": self.drop_linear}


def shape(cold, hot, cold_temp=-40.0, hot_temp=125.0):
    """(linear, square) of the quadratic in T - 27 C that is 1 at 27 C, cold at cold_temp and hot at hot_temp."""
    low, high = cold_temp - REFERENCE_TEMP, hot_temp - REFERENCE_TEMP
    square = ((hot - 1) / high - (cold - 1) / low) / (high - low)
    return (cold - 1) / low - square * low, square


# diode current of the resistor bias

def bias_deck(text, kit, corner):
    model = kits.get(kit).device("nmos").model
    probe = f"@m.x1.xmn5.m{model}[id]"
    body = f"""{text}
vdd vdd 0 {{vdd}}
vin in 0 0
x1 vdd 0 in out detector
.control
save {probe}
op
let ir = {probe}
print ir
.endc"""
    return ngspice.Deck(f"bias_{corner.name}", body, corner, kit=kit, wants=("ir",))


def bias_currents(sizes, kit, corners, folder, workers=None, progress=None):
    """{corner: the resistor bias's diode current (A)}."""
    text = circuit(sizes, kit, levers=False)
    decks = [bias_deck(text, kit, corner) for corner in corners.values()]
    return {name: found["ir"] for name, found in zip(corners, ngspice.run(decks, folder, workers, progress=progress))}


# the decks of one setting

def readings(figures, where):
    """(highest, lowest) capture reading (mV)."""
    _, found = benches.readings_centre(figures, where)
    return max(found.values()), min(found.values())


def deck(bench, name, text, kit, corner, setting, wants):
    return ngspice.Deck(name, benches.body(BLOCK, bench, text), corner, kit=kit, params=setting.params(), wants=wants)


def campaign(sizes, kit, currents, corners, rows):
    """Decks of the slope measurement, named by bench, corner and lever: each current and MN2's width alone at each
    step, and the series drop, at every place; acquisition at ss_hot and the supply current at ff_cold."""
    decks = []
    nominal = circuit(sizes, kit)
    for name, corner in corners.items():
        current = currents[name]
        flat = dict.fromkeys(CURRENTS, current)
        runs = [("nominal", nominal, Setting(flat))]
        for lever in CURRENTS:
            runs += [(f"{lever}_{step:g}", nominal, Setting(dict(flat, **{lever: current * step}))) for step in STEPS]
        runs += [(f"hold_side_{step:g}", circuit(widened(sizes, step), kit), Setting(flat)) for step in STEPS]
        runs += [(f"drop_{drop:g}", nominal, Setting(flat, drop=drop)) for drop in DROPS]
        for label, text, setting in runs:
            decks.append(deck("capture", f"capture_{name}_{label}", text, kit, corner, setting, ("error_mv",)))
            if name == "ss_hot":
                decks.append(deck("acquire", f"acquire_{name}_{label}", text, kit, corner, setting,
                                  ("time_us", "held", "gap_mv")))
            if name == "ff_cold" and not label.startswith(("hold_side", "drop")):
                decks.append(deck("supply", f"supply_{name}_{label}", text, kit, spec.at(corner, rows["supply_current"]),
                                  setting, ("idd_ua",)))
    return decks


def trimmed_for_drop(sizes, fits, resistors, drop):
    """The sizes with MN2 narrowed until the equations' overdrive at tt and the middle peak rises by drop."""
    model, resistance, supply = detector.condition(sizes, fits, resistors, "tt")
    vos = detector.operating_point(sizes, model, resistance, supply, detector.PEAKS[1]).vos
    return widened(sizes, (vos / (vos + drop)) ** 2)


def headroom_decks(sizes, kit, fits, resistors, current, corner):
    """Capture and acquisition at ss_hot with each series drop and MN2 trimmed to centre it again."""
    decks = []
    for drop in (0.0, *DROPS):
        text = circuit(trimmed_for_drop(sizes, fits, resistors, drop), kit)
        setting = Setting(dict.fromkeys(CURRENTS, current), drop=drop)
        decks.append(deck("capture", f"capture_trimmed_{drop:g}", text, kit, corner, setting, ("error_mv",)))
        decks.append(deck("acquire", f"acquire_trimmed_{drop:g}", text, kit, corner, setting, ("time_us", "held")))
    return decks


def slope(low, high, steps=STEPS):
    """d(value)/d(ln x) between two steps."""
    if None in (low, high) or not all(math.isfinite(value) for value in (low, high)):
        raise LeverError("a lever run gave no value")
    return (high - low) / math.log(steps[1] / steps[0])


# the equations' shapes

# the equations have fits at these corners; a crossing takes the shape of the corner of its process and temperature
SHAPE_CORNERS = {"tt": "tt", "ss_hot": "ss_hot", "ff_cold": "ff_cold", "ss_cold": "ss_cold", "ff_hot": "ff_cold",
                 "ss_hot_low": "ss_hot", "ff_cold_high": "ff_cold", "tt_hot": "tt_hot", "tt_cold": "tt_cold"}
GRID = tuple(float(value) for value in numpy.linspace(math.log(0.25), math.log(4.0), 41))


# the step of the equations' cross terms
CROSS_STEP = 1.2


def cross_terms(sizes, fits, resistors, corner):
    """{"first*second": d2(centre)/d(ln x)d(ln y) in V} of every pair of levers by the equations at a corner."""
    found = {}
    for index, first in enumerate(detector.LEVERS):
        for second in detector.LEVERS[index + 1:]:
            settings = [{first: CROSS_STEP ** one, second: CROSS_STEP ** other} for one in (1, -1) for other in (1, -1)]
            plus_plus, plus_minus, minus_plus, minus_minus = detector.scaled_centres(sizes, fits, resistors, corner,
                                                                                      settings)
            found[f"{first}*{second}"] = (plus_plus - plus_minus - minus_plus + minus_minus) / (
                4 * math.log(CROSS_STEP) ** 2)
    return found


def curves(sizes, fits, resistors, places):
    """{place: {lever: the equations' centre shift (V) on GRID, scaled to a slope of 1 V}} and {place: the
    equations' cross terms}; a ratio where the equations have no balance is nan."""
    found, cross, done = {}, {}, {}
    for place in places:
        corner = SHAPE_CORNERS[place]
        if corner not in done:
            done[corner] = {}
            for lever in detector.LEVERS:
                scale = detector.lever_slope(sizes, fits, resistors, corner, lever, STEPS)
                centre = detector.lever_centres(sizes, fits, resistors, corner, lever, [1.0])[0]
                shifts = []
                for log in GRID:
                    try:
                        value = detector.lever_centres(sizes, fits, resistors, corner, lever, [math.exp(log)])[0]
                    except detector.DesignError:
                        value = math.nan
                    shifts.append((value - centre) / scale)
                done[corner][lever] = tuple(shifts)
            done[corner]["cross"] = cross_terms(sizes, fits, resistors, corner)
        found[place] = {lever: done[corner][lever] for lever in detector.LEVERS}
        cross[place] = done[corner]["cross"]
    return found, cross


def family(sizes, fits, resistors, share):
    """(ratio at -40 C, ratio at 125 C) of a current that is share parts VGS/R and 1 - share parts PTAT/R, VGS being
    MN5's at the resistor bias's current and R the bias resistor, by the equations at tt."""
    parts = {}
    for corner in ("tt_cold", "tt", "tt_hot"):
        model, resistance, supply = detector.condition(sizes, fits, resistors, corner)
        _, vgs5 = detector.bias(sizes, model, resistance, supply)
        kelvin = detector.CORNERS[corner][2] + 273.15
        parts[corner] = (vgs5 / resistance, kelvin / resistance)
    ratios = []
    for corner in ("tt_cold", "tt_hot"):
        vgs, ptat = (parts[corner][index] / parts["tt"][index] for index in (0, 1))
        ratios.append(share * vgs + (1 - share) * ptat)
    return tuple(ratios)


# the measured levers

def figure_of(figures, name, wanted):
    found = figures.get(name)
    if not found or wanted not in found:
        raise LeverError(f"the lever run {name} gave no {wanted}")
    return found[wanted]


def centre_of(figures, name):
    high, low = readings(figures.get(name) or {}, name)
    return (high + low) / 2000


def measured(figures, corners, currents, passives, shapes, cross, rows):
    """The Levers of cornermap from the campaign's figures, and the rows of the slope table."""
    places, slopes, drops, table = {}, {}, {}, []
    for name, corner in corners.items():
        high, low = readings(figures.get(f"capture_{name}_nominal") or {}, name)
        places[name] = cornermap.Place(corner.temp, currents[name], passives[name], high, low)
        slopes[name] = {}
        for lever in detector.LEVERS:
            low_value, high_value = (centre_of(figures, f"capture_{name}_{lever}_{step:g}") for step in STEPS)
            slopes[name][lever] = slope(low_value, high_value)
        centres = [centre_of(figures, f"capture_{name}_nominal")]
        centres += [centre_of(figures, f"capture_{name}_drop_{drop:g}") for drop in DROPS]
        drops[name] = float(numpy.polyfit((0.0, *DROPS), centres, 1)[0])
        table.append({"place": name, "current_ua": 1e6 * currents[name], "passives": passives[name],
                      "high_mv": high, "low_mv": low,
                      **{f"{lever}_v": slopes[name][lever] for lever in detector.LEVERS}, "drop": drops[name]})
    times = {label: figure_of(figures, f"acquire_ss_hot_{label}", "time_us")
             for label in ["nominal", *(f"{lever}_{step:g}" for lever in detector.LEVERS for step in STEPS),
                           *(f"drop_{drop:g}" for drop in DROPS)]}
    exponents = {lever: slope(*(math.log(times[f"{lever}_{step:g}"]) for step in STEPS)) for lever in detector.LEVERS}
    acquisition_drop = float(numpy.polyfit((0.0, *DROPS), [math.log(times["nominal"])] + [
        math.log(times[f"drop_{drop:g}"]) for drop in DROPS], 1)[0])
    supplies = {label: figure_of(figures, f"supply_ff_cold_{label}", "idd_ua")
                for label in ["nominal", *(f"{lever}_{step:g}" for lever in CURRENTS for step in STEPS)]}
    per_ratio = {lever: (supplies[f"{lever}_{STEPS[1]:g}"] - supplies[f"{lever}_{STEPS[0]:g}"]) / (STEPS[1] - STEPS[0])
                 for lever in CURRENTS}
    held = figure_of(figures, "acquire_ss_hot_nominal", "held")
    gaps = {label: figure_of(figures, f"acquire_ss_hot_{label}", "gap_mv") for label in times}
    gap_slopes = {lever: slope(*(gaps[f"{lever}_{step:g}"] for step in STEPS)) for lever in detector.LEVERS}
    gap_drop = float(numpy.polyfit((0.0, *DROPS), [gaps["nominal"]] + [gaps[f"drop_{drop:g}"] for drop in DROPS], 1)[0])
    found = cornermap.Levers(places, slopes, drops, shapes, times["nominal"], exponents, acquisition_drop,
                             supplies["nominal"], per_ratio, held, corners["ss_hot"].vdd, gaps["nominal"], gap_slopes,
                             gap_drop, cross, GRID)
    return found, table


def passive_factors(kit, corners, folder, workers=None):
    """{corner: R of the high poly at tt and 27 C over R at the corner's passives and 27 C}, by one resistor."""
    model = kits.get(kit).device("hires").model
    body = f"""vsense top 0 1
xr top 0 0 {model} l=20
.control
op
let r_ohm = -1 / i(vsense)
print r_ohm
.endc"""
    decks = [ngspice.Deck(f"passives_{name}", body, dataclasses.replace(corner, temp=REFERENCE_TEMP, vdd=3.3), kit=kit,
                          wants=("r_ohm",)) for name, corner in corners.items()]
    values = dict(zip(corners, (found["r_ohm"] for found in ngspice.run(decks, folder, workers))))
    return {name: values["tt"] / value for name, value in values.items()}


def measure(kit, workers=None, folder="build/runs/levers", progress=None):
    """The lever runs of the committed sizing: the Levers for the map, the slope table, the trimmed-drop figures
    and the equations' slopes at tt and both extreme corners."""
    data = sizing.load(sizing.path_of(BLOCK, kit), BLOCK)
    sizes = data["devices"]
    fits, resistors = devices.load_fits(kit), devices.load_resistors(kit)
    corners = places(kit)
    rows = spec.rows(spec.configuration(BLOCK, kit))
    currents = bias_currents(sizes, kit, corners, f"{folder}/bias", workers, progress)
    passives = passive_factors(kit, corners, f"{folder}/passives", workers)
    decks = campaign(sizes, kit, currents, corners, rows)
    decks += headroom_decks(sizes, kit, fits, resistors, currents["ss_hot"], corners["ss_hot"])
    figures = dict(zip((deck.name for deck in decks), ngspice.run(decks, f"{folder}/runs", workers, progress=progress)))
    found, table = measured(figures, corners, currents, passives, *curves(sizes, fits, resistors, corners), rows)
    trimmed = [{"drop_v": drop, "error_1v6_mv": figure_of(figures, f"capture_trimmed_{drop:g}", "error_1v6_mv"),
                "error_mv": figure_of(figures, f"capture_trimmed_{drop:g}", "error_mv"),
                "headroom_v": corners["ss_hot"].vdd - figure_of(figures, f"acquire_trimmed_{drop:g}", "held"),
                "acquisition_us": figure_of(figures, f"acquire_trimmed_{drop:g}", "time_us")} for drop in (0.0, *DROPS)]
    predicted = {corner: {lever: detector.lever_slope(sizes, fits, resistors, corner, lever, STEPS)
                          for lever in detector.LEVERS} for corner in ("tt", "ss_hot", "ff_cold")}
    return found, table, trimmed, predicted, figures


# a point of the map on the lever bench

def check_decks(sizes, kit, found, bias, label, corners, rows):
    """Decks of one bias of the map on the lever bench, MN2 trimmed as the map trims it: capture at every place,
    acquisition at ss_hot and the supply current at ff_cold."""
    width = float(cornermap.trim(found, bias))
    if math.isnan(width):
        raise LeverError(f"the map's point {label} has no trim of MN2 that centres it")
    text = circuit(widened(sizes, math.exp(width)), kit)
    shapes = {name: shape(bias.cold[name], bias.hot[name]) for name in CURRENTS}
    decks = []
    for name, corner in corners.items():
        scale = found.places["tt"].current * found.places[name].passives
        setting = Setting({lever: bias.levels[lever] * scale for lever in CURRENTS}, shapes, bias.drop,
                          bias.drop_linear)
        decks.append(deck("capture", f"check_{label}_capture_{name}", text, kit, corner, setting, ("error_mv",)))
        if name == "ss_hot":
            decks.append(deck("acquire", f"check_{label}_acquire_{name}", text, kit, corner, setting,
                              ("time_us", "held", "gap_mv")))
        if name == "ff_cold":
            decks.append(deck("supply", f"check_{label}_supply_{name}", text, kit,
                              spec.at(corner, rows["supply_current"]), setting, ("idd_ua",)))
    return decks


def compared(found, bias, label, figures):
    """Rows of (figure, place, map, bench) for one checked point."""
    def bench(name, wanted):
        # a measure that failed on the bench is a miss of the map, kept as nan
        if name not in figures:
            raise LeverError(f"no check run {name}")
        return figures[name].get(wanted, math.nan)

    predicted = cornermap.errors(found, bias)
    rows = [{"point": label, "figure": "error_mv", "place": name, "map": float(predicted[name]),
             "bench": bench(f"check_{label}_capture_{name}", "error_mv")} for name in found.places]
    acquire = figures[f"check_{label}_acquire_ss_hot"]
    rows.append({"point": label, "figure": "acquisition_us", "place": "ss_hot",
                 "map": float(cornermap.acquisition(found, bias)),
                 "bench": bench(f"check_{label}_acquire_ss_hot", "time_us")})
    rows.append({"point": label, "figure": "headroom_v", "place": "ss_hot", "map": float(cornermap.headroom(found, bias)),
                 "bench": found.supply_voltage - acquire.get("held", math.nan)})
    rows.append({"point": label, "figure": "gap_mv", "place": "ss_hot", "map": float(cornermap.gap(found, bias)),
                 "bench": acquire.get("gap_mv", math.nan)})
    rows.append({"point": label, "figure": "supply_ua", "place": "ff_cold", "map": float(cornermap.supply(found, bias)),
                 "bench": bench(f"check_{label}_supply_ff_cold", "idd_ua")})
    return rows



# the map and its checks

SLOPES = sizing.ROOT / "doc" / "corner_study_levers.csv"
POINTS = sizing.ROOT / "doc" / "corner_study_points.csv"
CHECKS = sizing.ROOT / "doc" / "corner_study_checks.csv"
FIGURE = sizing.ROOT / "doc" / "corner_study_map.png"
# the grids of the search: each current's 27 C value as a ratio to the resistor bias's at tt, and its ratios at
# -40 C and 125 C; the rising current of the pull-up and the follower stays near a PTAT current over a high poly
TAIL_LEVELS = tuple(round(0.5 + 0.1 * step, 2) for step in range(16))
OTHER_LEVELS = tuple(round(0.4 + 0.2 * step, 2) for step in range(9))
TAIL_HOT = tuple(round(0.3 + 0.025 * step, 4) for step in range(37))
TAIL_COLD = tuple(round(0.8 + 0.05 * step, 4) for step in range(37))
RISING_COLD = (0.6, 0.7, 0.8, 0.9, 1.0)
RISING_HOT = (1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6)
SHARES = tuple(round(0.01 * step, 2) for step in range(241))
DROPS_MAP = tuple(round(0.01 * step, 3) for step in range(21))
DROP_COEFFICIENTS = tuple(round(0.001 * step, 4) for step in range(31))
# tolerances of a checked point against the map
TOLERANCE_MV = 10.0
TOLERANCE_SHARE = 0.1


def headroom_floor(trimmed):
    """The least headroom of MP2 at ss_hot that the trimmed drops reached with the 1.6 V capture whole: the 1.6 V
    reading stays within 5 mV of the others' worst, as it does without a drop."""
    if not trimmed:
        raise LeverError("no trimmed drop runs")
    base = trimmed[0]["error_1v6_mv"] - trimmed[0]["error_mv"]
    whole = [row for row in trimmed if abs(row["error_1v6_mv"] - row["error_mv"] - base) <= 5.0]
    return min(row["headroom_v"] for row in whole)


def families(found, limits, sizes, fits, resistors):
    """{family: (score, Bias)} of the least excess in each family of currents, and of the series drop alone; the
    quadratic family's grid is searched again at a fifth of its steps around its best point."""
    ptat = family(sizes, fits, resistors, 0.0)
    shares = [family(sizes, fits, resistors, share) for share in SHARES]
    plane = [(cold, hot) for hot in TAIL_HOT for cold in TAIL_COLD]
    rising = [(cold, hot) for cold in RISING_COLD for hot in RISING_HOT]
    hots = [round(0.3 + 0.005 * step, 4) for step in range(181)]
    coarse = cornermap.search(found, limits, TAIL_LEVELS, plane, rising, OTHER_LEVELS, OTHER_LEVELS)[1]
    def near(value, step, low, high):
        return sorted({round(min(max(value + step * count, low), high), 4) for count in range(-5, 6)})

    fine = [(cold, hot) for hot in near(coarse.hot["tail"], 0.005, TAIL_HOT[0], TAIL_HOT[-1])
            for cold in near(coarse.cold["tail"], 0.01, TAIL_COLD[0], TAIL_COLD[-1])]
    fine_rising = [(cold, hot) for cold in near(coarse.cold["pull_up"], 0.02, RISING_COLD[0], RISING_COLD[-1])
                   for hot in near(coarse.hot["pull_up"], 0.02, RISING_HOT[0], RISING_HOT[-1])]
    return {
        "quadratic": cornermap.search(found, limits, near(coarse.levels["tail"], 0.02, TAIL_LEVELS[0], TAIL_LEVELS[-1]),
                                      fine, fine_rising, (coarse.levels["pull_up"],), (coarse.levels["follower"],)),
        "linear": cornermap.search(found, limits, TAIL_LEVELS, [(float(cornermap.linear(hot)), hot) for hot in hots],
                                   [(float(cornermap.linear(hot)), hot) for hot in RISING_HOT], OTHER_LEVELS,
                                   OTHER_LEVELS),
        "vgs_share": cornermap.search(found, limits, TAIL_LEVELS, [pair for pair in shares if min(pair) > 0.05], [ptat],
                                      OTHER_LEVELS, OTHER_LEVELS),
        "drop": cornermap.search(found, limits, (1.0,), [(1.0, 1.0)], [(1.0, 1.0)], (1.0,), (1.0,),
                                 [(drop, coefficient) for drop in DROPS_MAP for coefficient in DROP_COEFFICIENTS]),
    }


# the map is trusted where no current departs from the resistor bias's by more than this factor
SPREAD = 2.0


def limits_of(kit, trimmed):
    rows = spec.rows(spec.configuration(BLOCK, kit))
    return cornermap.Limits(spec.bound(rows["corner_error"], "max"), spec.bound(rows["acquisition"], "max"),
                            spec.bound(rows["supply_current"], "max"), headroom_floor(trimmed),
                            detector_search.GAP_LIMIT_MV, SPREAD)


def within(row):
    """Whether a checked figure lies within the study's tolerance of the map; a bench figure of nan, a measure that
    failed, lies outside."""
    bench = row.get("bench")
    if not sizing.is_number(row.get("map")) or not isinstance(bench, float) or math.isinf(bench):
        raise LeverError(f"check {row.get('point')} {row.get('figure')} at {row.get('place')} has no number")
    if math.isnan(bench):
        return False
    if row["figure"] in ("error_mv", "gap_mv"):
        return abs(bench - row["map"]) <= TOLERANCE_MV
    return abs(bench - row["map"]) <= TOLERANCE_SHARE * abs(row["map"])


def write_rows(path, fields, rows, command, run):
    """A CSV of rows under two comment lines that name its command and its run."""
    text = io.StringIO()
    text.write(f"# written by `{command}`; run it again rather than edit this file\n# run: {run}\n")
    writer = csv.DictWriter(text, fields, lineterminator="\n")
    writer.writeheader()
    for row in rows:
        missing = [field for field in fields if field not in row]
        if missing:
            raise LeverError(f"a row of {path.name} has no {', '.join(missing)}")
        writer.writerow({key: (f"{row[key]:.6g}" if isinstance(row[key], float) else row[key]) for key in fields})
    path.write_text(text.getvalue())
    return path


SLOPE_FIELDS = ("place", "current_ua", "passives", "high_mv", "low_mv", "tail_v", "pull_up_v", "follower_v",
                "hold_side_v", "drop", "equations_tail_v", "equations_pull_up_v", "equations_follower_v",
                "equations_hold_side_v")
POINT_FIELDS = ("family", "score", "tail_level", "tail_cold", "tail_hot", "pull_up_level", "follower_level",
                "rising_cold", "rising_hot", "drop_v", "drop_per_k", "trim", "ss_hot_mv", "ff_cold_mv",
                "acquisition_us", "supply_ua", "headroom_v", "gap_mv", "spread", "binding")
CHECK_FIELDS = ("point", "figure", "place", "map", "bench", "within")


def slope_rows(table, predicted):
    rows = []
    for row in table:
        equations = predicted.get(row["place"], {})
        rows.append(row | {f"equations_{lever}_v": equations.get(lever, "") for lever in detector.LEVERS})
    return rows


def point_row(name, score, bias, found, limits):
    figures = {key: float(value) for key, value in cornermap.figures(found, bias).items()}
    return {"family": name, "score": score, "tail_level": bias.levels["tail"], "tail_cold": bias.cold["tail"],
            "tail_hot": bias.hot["tail"], "pull_up_level": bias.levels["pull_up"],
            "follower_level": bias.levels["follower"], "rising_cold": bias.cold["pull_up"],
            "rising_hot": bias.hot["pull_up"], "drop_v": bias.drop, "drop_per_k": bias.drop_linear,
            "trim": math.exp(float(cornermap.trim(found, bias))), **figures,
            "binding": cornermap.binding(figures, limits)}


def plot(found, limits, chosen, checked, sizes, fits, resistors, path=None):
    """The tail's plane of ratios at 125 C and -40 C with the other currents of the best point, where each row
    holds, with the linear and the VGS/R families; and the series drop's plane with constant currents."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    hot = numpy.linspace(0.3, 1.2, 121)
    cold = numpy.linspace(0.8, 2.6, 121)
    figures = cornermap.figures(found, cornermap.plane(found, chosen, hot, cold))
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(9.0, 3.8), dpi=100)
    score = cornermap.excess(figures, limits)
    left.contourf(hot, cold, (score <= 0).T.astype(float), levels=[0.5, 1.5], colors=["#cfe8cf"])
    lines = {"|ss_hot| = 60 mV": (numpy.abs(figures["ss_hot_mv"]), limits.corner_mv, "tab:red"),
             "|ff_cold| = 60 mV": (numpy.abs(figures["ff_cold_mv"]), limits.corner_mv, "tab:blue"),
             f"acquisition = {limits.acquisition_us:g} us": (figures["acquisition_us"], limits.acquisition_us,
                                                             "tab:orange"),
             f"supply = {limits.supply_ua:g} uA": (figures["supply_ua"], limits.supply_ua, "tab:purple")}
    for label, (values, limit, colour) in lines.items():
        left.contour(hot, cold, numpy.asarray(values).T, levels=[limit], colors=[colour], linewidths=1)
        left.plot([], [], color=colour, lw=1, label=label)
    left.plot(hot, cornermap.linear(hot), "k--", lw=0.8, label="linear in T")
    shares = numpy.array([family(sizes, fits, resistors, share) for share in SHARES])
    left.plot(shares[:, 1], shares[:, 0], "k:", lw=1.2, label="VGS/R less PTAT/R")
    for label, bias in checked.items():
        left.plot([bias.hot["tail"]], [bias.cold["tail"]], "*", ms=9, label=f"checked: {label}")
    left.set_xlim(hot[0], hot[-1])
    left.set_ylim(cold[0], cold[-1])
    left.set_xlabel("tail current at 125 C / at 27 C")
    left.set_ylabel("tail current at -40 C / at 27 C")
    left.legend(fontsize=6, loc="upper right")
    left.set_title(f"tail level {chosen.levels['tail']:g}, rising current {chosen.cold['pull_up']:g} to "
                   f"{chosen.hot['pull_up']:g}", fontsize=8)

    drops = numpy.linspace(0, 0.2, 81)
    coefficients = numpy.linspace(0, 0.03, 61)
    values, rates = numpy.meshgrid(drops, coefficients, indexing="ij")
    flat = cornermap.Bias(dict.fromkeys(cornermap.CURRENTS, 1.0), dict.fromkeys(cornermap.CURRENTS, 1.0),
                          dict.fromkeys(cornermap.CURRENTS, 1.0), values, rates)
    found_drop = cornermap.figures(found, flat)
    score = cornermap.excess(found_drop, limits)
    right.contourf(drops, 100 * coefficients, (score <= 0).T.astype(float), levels=[0.5, 1.5], colors=["#cfe8cf"])
    for key, colour in (("ss_hot_mv", "tab:red"), ("ff_cold_mv", "tab:blue")):
        right.contour(drops, 100 * coefficients, numpy.abs(found_drop[key]).T, levels=[limits.corner_mv],
                      colors=[colour], linewidths=1)
    right.contour(drops, 100 * coefficients, (values * rates * 1000).T, levels=[1.0, 2.0, 3.0], colors=["0.6"],
                  linewidths=0.6)
    right.set_xlabel("series drop at 27 C (V)")
    right.set_ylabel("its coefficient (%/K)")
    right.set_title("constant currents with a series drop; grey: 1, 2, 3 mV/K", fontsize=8)
    figure.tight_layout()
    path = path or FIGURE
    figure.savefig(path)
    pyplot.close(figure)
    return path


def study(kit, command, run, workers=None, progress=None):
    """The lever runs, the map's best point of each family, the check of three of them on the lever bench, and the
    files of doc/ that hold them."""
    found, table, trimmed, predicted, _ = measure(kit, workers, progress=progress)
    sizes = sizing.load(sizing.path_of(BLOCK, kit), BLOCK)["devices"]
    fits, resistors = devices.load_fits(kit), devices.load_resistors(kit)
    limits = limits_of(kit, trimmed)
    best = families(found, limits, sizes, fits, resistors)
    write_rows(SLOPES, SLOPE_FIELDS, slope_rows(table, predicted), command, run)
    points = [point_row(name, score, bias, found, limits) for name, (score, bias) in best.items()]
    write_rows(POINTS, POINT_FIELDS, points, command, run)

    checked = {name: best[name][1] for name in ("quadratic", "linear", "vgs_share")}
    corners = places(kit)
    rows = spec.rows(spec.configuration(BLOCK, kit))
    decks = [deck for name, bias in checked.items()
             for deck in check_decks(sizes, kit, found, bias, name, corners, rows)]
    figures = {deck.name: ({} if isinstance(result, ngspice.MeasureError) else result) for deck, result in
               zip(decks, ngspice.run(decks, "build/runs/levers/checks", workers, keep_errors=True, progress=progress))}
    broken = [result for result in figures.values() if isinstance(result, ngspice.RunError)]
    if broken:
        raise LeverError(f"a check of the map could not run: {broken[0]}")
    compared_rows = [row | {"within": int(within(row))} for name, bias in checked.items()
                     for row in compared(found, bias, name, figures)]
    write_rows(CHECKS, CHECK_FIELDS, compared_rows, command, run)
    chosen = min(best.items(), key=lambda item: item[1][0])
    plot(found, limits, best["quadratic"][1], checked, sizes, fits, resistors)
    return points, compared_rows, chosen[0]
