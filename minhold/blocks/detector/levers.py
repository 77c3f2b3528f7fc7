import csv
import dataclasses
import io
import math
from dataclasses import dataclass

import numpy

from ... import benches, blocks, devices, kits, netlist, ngspice, optimise, reference, sizing, spec
from . import cornermap, equations, search

BLOCK = "detector"
AROUND = sizing.ROOT / "benches" / BLOCK / "levers.sp"
CURRENTS = cornermap.CURRENTS
STEPS = (0.9, 1.1)
DROPS = (0.05, 0.1, 0.2)
REFERENCE_TEMP = cornermap.REFERENCE_TEMP
KELVIN = 273.15
# the bandgap's PNP at its PTAT current, and its area ratio, for the offset's share of the PTAT part
PNP_CURRENT = 2e-6
PNP_RATIO = 8
# the bandgap op-amp's offset and one copy's mismatch, each one sigma; the offset is the plan's budget, the copy
# that of a mirror of the size of MN5
OFFSET_SIGMA = 5e-3
MIRROR_SIGMA = 0.01


class LeverError(ValueError):
    pass


def places(kit):
    """{name: Corner} of the sign-off corners and the crossings, in that order."""
    known = spec.corners(spec.crossings(BLOCK, kit))
    names = ("tt", "ss_hot", "ff_cold", *search.CROSSINGS)
    missing = [name for name in names if name not in known]
    if missing:
        raise LeverError(f"{sizing.shown(spec.crossings(BLOCK, kit))} has no corner {', '.join(missing)}")
    return {name: known[name] for name in names}


def droop_places(kit):
    """{name: Corner} of the droop row's conditions at each sign-off corner."""
    row = spec.rows(spec.configuration(BLOCK, kit))["droop"]
    return {f"{corner.name}_27": dataclasses.replace(spec.at(corner, row), name=f"{corner.name}_27")
            for corner in spec.sign_off_corners(BLOCK, kit)}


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


# the resistor bias's diode current, and the basis currents of a bandgap

def bias_deck(text, kit, corner):
    probe = kits.get(kit).current("nmos", "x1.xmn5")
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


def basis_deck(sizes, kit, corner, current, name):
    """One high poly resistor, MN5 as a diode at current and the bandgap's PNP at its PTAT current, at a corner."""
    known = kits.get(kit)
    resistor, nmos, pnp = (known.device(generic) for generic in ("hires", "nmos", "pnp"))
    diode = sizes["MN5"]
    emitter = PNP_CURRENT * (corner.temp + KELVIN) / (REFERENCE_TEMP + KELVIN)
    body = f"""vsense top 0 1
xr top 0 0 {resistor.model} {resistor.fields.format(l=20)}
idiode 0 gate {current:g}
xdiode gate gate 0 0 {nmos.model} {nmos.fields.format(**{key: int(value) if key == "nf" else value
                                                         for key, value in diode.items()})}
iemitter 0 emitter {emitter:g}
xpnp 0 0 emitter {pnp.model}
.control
op
let r_ohm = -1 / i(vsense)
let vgs_v = v(gate)
let veb_v = v(emitter)
print r_ohm vgs_v veb_v
.endc"""
    return ngspice.Deck(name, body, corner, kit=kit, wants=("r_ohm", "vgs_v", "veb_v"))


def basis_currents(sizes, kit, corners, current, folder, workers=None):
    """{place: {basis: the current's ratio to its value at tt and 27 C}} of PTAT/R, VGS/R and VEB/R, and {place:
    R of the high poly at tt and 27 C over R at the place's passives and 27 C}; VGS is MN5's at the resistor bias's
    current of tt, VEB the PNP's at a PTAT current."""
    reference = ngspice.Corner("reference", "tt", 3.3, REFERENCE_TEMP)
    decks = [basis_deck(sizes, kit, reference, current, "basis_reference")]
    for name, corner in corners.items():
        decks.append(basis_deck(sizes, kit, corner, current, f"basis_{name}"))
        decks.append(basis_deck(sizes, kit, dataclasses.replace(corner, temp=REFERENCE_TEMP), current,
                                f"passives_{name}"))
    found = dict(zip((deck.name for deck in decks), ngspice.run(decks, folder, workers)))
    base = found["basis_reference"]
    bases, passives = {}, {}
    for name, corner in corners.items():
        one = found[f"basis_{name}"]
        resistance = base["r_ohm"] / one["r_ohm"]
        bases[name] = {"ptat": (corner.temp + KELVIN) / (REFERENCE_TEMP + KELVIN) * resistance,
                       "vgs": one["vgs_v"] / base["vgs_v"] * resistance,
                       "veb": one["veb_v"] / base["veb_v"] * resistance}
        passives[name] = base["r_ohm"] / found[f"passives_{name}"]["r_ohm"]
    return bases, passives


# the decks of one setting

def readings(figures, where):
    """(highest, lowest) capture reading (mV), the fast edges' among them."""
    found = benches.every_reading(figures, where)
    return max(found.values()), min(found.values())


def deck(bench, name, text, kit, corner, setting, wants, params=None):
    return ngspice.Deck(name, benches.body(BLOCK, bench, text), corner, kit=kit,
                        params=setting.params() | (params or {}), wants=wants)


def campaign(sizes, kit, currents, corners, rows):
    """Decks of the slope measurement, named by bench, place and lever: each current and MN2's width alone at each
    step, and the series drop, at every place; acquisition and the supply current at the sign-off corners; the
    capture bench at tt and 3.0 V with the currents of tt and 3.3 V."""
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
            if name in cornermap.CORNERS:
                decks.append(deck("acquire", f"acquire_{name}_{label}", text, kit, corner, setting,
                                  ("time_us", "held", "gap_mv")))
            if name in cornermap.CORNERS and not label.startswith(("hold_side", "drop")):
                decks.append(deck("supply", f"supply_{name}_{label}", text, kit,
                                  spec.at(corner, rows["supply_current"]), setting, ("idd_ua",)))
    low = spec.at(corners["tt"], rows["yield_3v0"])
    decks.append(deck("capture", "capture_tt_low_nominal", nominal, kit, dataclasses.replace(low, name="tt_low"),
                      Setting(dict.fromkeys(CURRENTS, currents["tt"])), ("error_mv",)))
    return decks


def trimmed_for_drop(sizes, fits, resistors, drop):
    """The sizes with MN2 narrowed until the equations' overdrive at tt and the middle peak rises by drop."""
    model, resistance, supply = equations.condition(sizes, fits, resistors, "tt")
    vos = equations.operating_point(sizes, model, resistance, supply, equations.PEAKS[1]).vos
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
    for index, first in enumerate(equations.LEVERS):
        for second in equations.LEVERS[index + 1:]:
            settings = [{first: CROSS_STEP ** one, second: CROSS_STEP ** other} for one in (1, -1) for other in (1, -1)]
            plus_plus, plus_minus, minus_plus, minus_minus = equations.scaled_centres(sizes, fits, resistors, corner,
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
            for lever in equations.LEVERS:
                scale = equations.lever_slope(sizes, fits, resistors, corner, lever, STEPS)
                centre = equations.lever_centres(sizes, fits, resistors, corner, lever, [1.0])[0]
                shifts = []
                for log in GRID:
                    try:
                        value = equations.lever_centres(sizes, fits, resistors, corner, lever, [math.exp(log)])[0]
                    except equations.DesignError:
                        value = math.nan
                    shifts.append((value - centre) / scale)
                done[corner][lever] = tuple(shifts)
            done[corner]["cross"] = cross_terms(sizes, fits, resistors, corner)
        found[place] = {lever: done[corner][lever] for lever in equations.LEVERS}
        cross[place] = done[corner]["cross"]
    return found, cross


# the measured levers

def figure_of(figures, name, wanted):
    found = figures.get(name)
    if not found or wanted not in found:
        raise LeverError(f"the lever run {name} gave no {wanted}")
    return found[wanted]


def centre_of(figures, name):
    """Centre of a capture run's readings (V)."""
    return benches.readings_centre(figures.get(name) or {}, name)[0] / 1000


def corner_of(figures, name):
    """The acquire and supply benches' Corner of cornermap at one sign-off corner."""
    labels = ["nominal", *(f"{lever}_{step:g}" for lever in equations.LEVERS for step in STEPS),
              *(f"drop_{drop:g}" for drop in DROPS)]
    times = {label: figure_of(figures, f"acquire_{name}_{label}", "time_us") for label in labels}
    gaps = {label: figure_of(figures, f"acquire_{name}_{label}", "gap_mv") for label in labels}
    supplies = {label: figure_of(figures, f"supply_{name}_{label}", "idd_ua")
                for label in ["nominal", *(f"{lever}_{step:g}" for lever in CURRENTS for step in STEPS)]}
    drops = (0.0, *DROPS)

    def fitted(values):
        return float(numpy.polyfit(drops, [values["nominal"]] + [values[f"drop_{drop:g}"] for drop in DROPS], 1)[0])

    logs = {label: math.log(value) for label, value in times.items()}
    return cornermap.Corner(
        times["nominal"], {lever: slope(*(logs[f"{lever}_{step:g}"] for step in STEPS)) for lever in equations.LEVERS},
        fitted(logs), gaps["nominal"],
        {lever: slope(*(gaps[f"{lever}_{step:g}"] for step in STEPS)) for lever in equations.LEVERS}, fitted(gaps),
        supplies["nominal"],
        {lever: (supplies[f"{lever}_{STEPS[1]:g}"] - supplies[f"{lever}_{STEPS[0]:g}"]) / (STEPS[1] - STEPS[0])
         for lever in CURRENTS})


def offset_share():
    """The sigma of ln of the PTAT part, VT ln N, that the op-amp's offset gives."""
    return OFFSET_SIGMA / (equations.thermal(REFERENCE_TEMP) * math.log(PNP_RATIO))


def mismatch_sigma(kit, path=None):
    """The sigma (mV) of the worst 3.0 V readings of the two-objective method, the committed sizing, over the
    reference run's 300 confirmation seeds on the schematic."""
    path = path or reference.outputs(kit)["csv"]
    rows = [row for row in reference.read_csv(blocks.get(BLOCK), path) if row["method"] == "both"]
    if len(rows) != 1 or not rows[0]["sigma_mv"]:
        raise LeverError("the reference table has no one sigma of the two-objective method")
    return float(rows[0]["sigma_mv"])


def measured(figures, corners, currents, passives, bases, shapes, cross, sigma):
    """The Levers of cornermap from the campaign's figures, and the rows of the slope table."""
    places, slopes, drops, table = {}, {}, {}, []
    for name, corner in corners.items():
        high, low = readings(figures.get(f"capture_{name}_nominal") or {}, name)
        places[name] = cornermap.Place(corner.temp, currents[name], passives[name], high, low, bases[name])
        slopes[name] = {}
        for lever in equations.LEVERS:
            low_value, high_value = (centre_of(figures, f"capture_{name}_{lever}_{step:g}") for step in STEPS)
            slopes[name][lever] = slope(low_value, high_value)
        centres = [centre_of(figures, f"capture_{name}_nominal")]
        centres += [centre_of(figures, f"capture_{name}_drop_{drop:g}") for drop in DROPS]
        drops[name] = float(numpy.polyfit((0.0, *DROPS), centres, 1)[0])
        table.append({"place": name, "current_ua": 1e6 * currents[name], "passives": passives[name],
                      **{f"{basis}_ratio": bases[name][basis] for basis in cornermap.BASES},
                      "high_mv": high, "low_mv": low,
                      **{f"{lever}_v": slopes[name][lever] for lever in equations.LEVERS}, "drop": drops[name]})
    found = cornermap.Levers(places, slopes, drops, shapes, {name: corner_of(figures, name) for name in
                                                             cornermap.CORNERS},
                             figure_of(figures, "acquire_ss_hot_nominal", "held"), corners["ss_hot"].vdd,
                             readings(figures.get("capture_tt_low_nominal") or {}, "tt_low"), sigma, offset_share(),
                             MIRROR_SIGMA, cross, GRID)
    return found, table


def measure(kit, workers=None, folder="build/runs/levers", progress=None):
    """The lever runs of the committed sizing: the Levers for the map, the slope table, the trimmed-drop figures
    and the equations' slopes at tt and both extreme corners."""
    sizes = sizing.load(sizing.path_of(BLOCK, kit), BLOCK)["devices"]
    fits, resistors = devices.load_fits(kit), devices.load_resistors(kit)
    corners = places(kit)
    rows = spec.rows(spec.configuration(BLOCK, kit))
    currents = bias_currents(sizes, kit, corners, f"{folder}/bias", workers, progress)
    bases, passives = basis_currents(sizes, kit, corners | droop_places(kit), currents["tt"], f"{folder}/bases",
                                     workers)
    decks = campaign(sizes, kit, currents, corners, rows)
    decks += headroom_decks(sizes, kit, fits, resistors, currents["ss_hot"], corners["ss_hot"])
    figures = dict(zip((deck.name for deck in decks), ngspice.run(decks, f"{folder}/runs", workers, progress=progress)))
    found, table = measured(figures, corners, currents, passives, bases, *curves(sizes, fits, resistors, corners),
                            mismatch_sigma(kit))
    trimmed = [{"drop_v": drop, "error_1v6_mv": figure_of(figures, f"capture_trimmed_{drop:g}", "error_1v6_mv"),
                "error_mv": figure_of(figures, f"capture_trimmed_{drop:g}", "error_mv"),
                "headroom_v": corners["ss_hot"].vdd - figure_of(figures, f"acquire_trimmed_{drop:g}", "held"),
                "acquisition_us": figure_of(figures, f"acquire_trimmed_{drop:g}", "time_us")} for drop in (0.0, *DROPS)]
    predicted = {corner: {lever: equations.lever_slope(sizes, fits, resistors, corner, lever, STEPS)
                          for lever in equations.LEVERS} for corner in cornermap.CORNERS}
    droop_bases = {name: bases[name] | {"passives": passives[name]} for name in droop_places(kit)}
    return found, table, trimmed, predicted, droop_bases


# a point of the map on the lever bench

def absolute(found, bias, place, spot=None):
    """{current: A} of a bias at a place, or at a spot of droop_places whose bases are given."""
    if spot is None:
        spot = found.places[place]
        ratios = cornermap.currents(found, bias, place)
        return {name: float(ratios[name]) * spot.current for name in CURRENTS}
    reference = found.places["tt"].current
    stand = cornermap.Place(REFERENCE_TEMP, reference, spot["passives"], 0.0, 0.0, spot)
    shifted = dataclasses.replace(found, places={**found.places, place: stand})
    ratios = cornermap.currents(shifted, bias, place)
    return {name: float(ratios[name]) * reference for name in CURRENTS}


def setting_of(found, bias, place, spot=None):
    """The lever bench's setting of a bias at a place: a quadratic shape is left to the bench's own temperature
    coefficients, from the 27 C value moved by the passives, and a sum of basis currents is set at its value."""
    if bias.shares:
        return Setting(absolute(found, bias, place, spot), None, bias.drop, bias.drop_linear)
    passives = found.places[place].passives if spot is None else spot["passives"]
    reference = found.places["tt"].current * passives
    return Setting({name: bias.levels[name] * reference for name in CURRENTS},
                   {name: cornermap.coefficients(bias.cold[name], bias.hot[name]) for name in CURRENTS}, bias.drop, bias.drop_linear)


def check_decks(sizes, kit, found, bias, label, corners, droops, rows):
    """Decks of one bias of the map on the lever bench, MN2 trimmed as the map trims it: capture at every place,
    acquisition and the supply current at the sign-off corners, and the droop and creep rows at theirs."""
    width = float(cornermap.trim(found, bias))
    if math.isnan(width):
        raise LeverError(f"the map's point {label} has no trim of MN2 that centres it")
    text = circuit(widened(sizes, math.exp(width)), kit)
    decks = []
    for name, corner in corners.items():
        setting = setting_of(found, bias, name)
        decks.append(deck("capture", f"check_{label}_capture_{name}", text, kit, corner, setting, ("error_mv",)))
        if name in cornermap.CORNERS:
            decks.append(deck("acquire", f"check_{label}_acquire_{name}", text, kit, corner, setting,
                              ("time_us", "held", "gap_mv")))
            decks.append(deck("supply", f"check_{label}_supply_{name}", text, kit,
                              spec.at(corner, rows["supply_current"]), setting, ("idd_ua",)))
    for name, spot in droops.items():
        corner = droop_places(kit)[name]
        setting = setting_of(found, bias, name, spot)
        for row in ("droop", "creep_near_peak"):
            peaks = rows[row]["at"]["vpeak"]
            for peak in peaks if isinstance(peaks, list) else [peaks]:
                decks.append(deck("droop", f"check_{label}_{row}_{name}_{peak:g}", text, kit, corner, setting,
                                  ("droop_mv_per_ms",), {"vpeak": peak, "vrest": rows[row]["at"]["vrest"]}))
    return decks


def compared(found, bias, label, figures, rows):
    """Rows of the checks table for one point: each figure of the map beside the bench's, and the droop and creep
    rows, which the map does not predict, beside their limits."""
    def bench(name, wanted):
        # a measure that failed on the bench is a miss, kept as nan
        if name not in figures:
            raise LeverError(f"no check run {name}")
        return figures[name].get(wanted, math.nan)

    predicted = cornermap.errors(found, bias)
    result = [{"point": label, "figure": "error_mv", "place": name, "map": float(predicted[name]),
               "bench": bench(f"check_{label}_capture_{name}", "error_mv")} for name in found.places]
    for figure, wanted in (("acquisition_us", "time_us"), ("gap_mv", "gap_mv"), ("supply_ua", "idd_ua")):
        mapped = cornermap.per_corner(found, bias, figure)
        bench_name = "supply" if figure == "supply_ua" else "acquire"
        result += [{"point": label, "figure": figure, "place": name, "map": float(mapped[name]),
                    "bench": bench(f"check_{label}_{bench_name}_{name}", wanted)} for name in cornermap.CORNERS]
    result.append({"point": label, "figure": "headroom_v", "place": "ss_hot",
                   "map": float(cornermap.headroom(found, bias)),
                   "bench": found.supply_voltage - bench(f"check_{label}_acquire_ss_hot", "held")})
    for key in sorted(name for name in figures if name.startswith(f"check_{label}_droop_")
                      or name.startswith(f"check_{label}_creep_near_peak_")):
        row = "creep_near_peak" if "_creep_near_peak_" in key else "droop"
        result.append({"point": label, "figure": row, "place": key.split(f"{row}_", 1)[1], "map": "",
                       "bench": bench(key, "droop_mv_per_ms")})
    for one in result:
        one["within"] = "" if one["map"] == "" else int(within(one))
        name = row_of(one)
        one["meets"] = "" if name is None else int(meets(one, rows[name]))
    return result


# figures that a row of the specification bounds, with the row
LIMITED = {"acquisition_us": "acquisition", "supply_ua": "supply_current", "droop": "droop",
           "creep_near_peak": "creep_near_peak"}


def row_of(row):
    """The specification's row that bounds a checked figure at its place, or None."""
    if row["figure"] == "error_mv":
        return {"tt": "held_error", "ss_hot": "corner_error", "ff_cold": "corner_error"}.get(row["place"])
    return LIMITED.get(row["figure"])


def meets(row, limits):
    """Whether a checked figure lies within its row's bounds; nan, a measure that failed, does not."""
    value = row["bench"]
    if not isinstance(value, float) or math.isinf(value):
        raise LeverError(f"check {row.get('point')} {row['figure']} at {row.get('place')} has no number")
    if math.isnan(value):
        return False
    return optimise.past(value, limits) <= 0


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


# the map and its checks

SLOPES = sizing.ROOT / "doc" / "corner_study_levers.csv"
POINTS = sizing.ROOT / "doc" / "corner_study_points.csv"
CHECKS = sizing.ROOT / "doc" / "corner_study_checks.csv"
FIGURE = sizing.ROOT / "doc" / "corner_study_map.png"
# the grids of the search: each current's 27 C value as a ratio to the resistor bias's at tt, and its ratios at
# -40 C and 125 C or its PTAT share; the quadratic rising current of the pull-up and the follower stays near a
# PTAT current over a high poly
TAIL_LEVELS = tuple(round(0.5 + 0.1 * step, 2) for step in range(16))
OTHER_LEVELS = tuple(round(0.4 + 0.2 * step, 2) for step in range(9))
TAIL_HOT = tuple(round(0.3 + 0.025 * step, 4) for step in range(37))
TAIL_COLD = tuple(round(0.8 + 0.05 * step, 4) for step in range(37))
RISING_COLD = (0.6, 0.7, 0.8, 0.9, 1.0)
RISING_HOT = (1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6)
TAIL_SHARES = tuple(round(-4.0 + 0.02 * step, 2) for step in range(251))
RISING_SHARES = tuple(round(0.1 * step, 1) for step in range(41))
DROPS_MAP = tuple(round(0.01 * step, 3) for step in range(21))
DROP_COEFFICIENTS = tuple(round(0.0005 * step, 4) for step in range(31))
# tolerances of a checked point against the map
TOLERANCE_MV = 10.0
TOLERANCE_SHARE = 0.1
# the map is trusted where no current departs from the resistor bias's by more than this factor
SPREAD = 1.6


def headroom_floor(trimmed):
    """The least headroom of MP2 at ss_hot that the trimmed drops reached with the 1.6 V capture whole: the 1.6 V
    reading stays within 5 mV of the others' worst, as it does without a drop."""
    if not trimmed:
        raise LeverError("no trimmed drop runs")
    base = trimmed[0]["error_1v6_mv"] - trimmed[0]["error_mv"]
    whole = [row for row in trimmed if abs(row["error_1v6_mv"] - row["error_mv"] - base) <= 5.0]
    return min(row["headroom_v"] for row in whole)


def limits_of(kit, trimmed):
    rows = spec.rows(spec.configuration(BLOCK, kit))
    return cornermap.Limits(spec.bound(rows["corner_error"], "max"), spec.bound(rows["acquisition"], "max"),
                            spec.bound(rows["supply_current"], "max"), headroom_floor(trimmed),
                            search.GAP_LIMIT_MV, SPREAD, equations.YIELD_Z)


def families(found, limits):
    """{family: (score, Bias)} of the least excess in each family: any quadratic shape, searched again at a fifth of
    its steps around its best point; linear shapes; sums of PTAT/R and VEB/R, and of PTAT/R and VGS/R; and constant
    currents with a series drop that stays positive."""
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
    flat = [(1.0, 1.0)]
    return {
        "quadratic": cornermap.search(found, limits, near(coarse.levels["tail"], 0.02, TAIL_LEVELS[0], TAIL_LEVELS[-1]),
                                      fine, fine_rising, (coarse.levels["pull_up"],), (coarse.levels["follower"],)),
        "linear": cornermap.search(found, limits, TAIL_LEVELS, [(float(cornermap.linear(hot)), hot) for hot in hots],
                                   [(float(cornermap.linear(hot)), hot) for hot in RISING_HOT], OTHER_LEVELS,
                                   OTHER_LEVELS),
        "veb": cornermap.search_shares(found, limits, "veb", TAIL_LEVELS, TAIL_SHARES, RISING_SHARES, OTHER_LEVELS,
                                       OTHER_LEVELS),
        "vgs": cornermap.search_shares(found, limits, "vgs", TAIL_LEVELS, TAIL_SHARES, RISING_SHARES, OTHER_LEVELS,
                                       OTHER_LEVELS),
        "drop": cornermap.search(found, limits, (1.0,), flat, flat, (1.0,), (1.0,),
                                 [(drop, coefficient) for drop in DROPS_MAP for coefficient in DROP_COEFFICIENTS]),
    }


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


SLOPE_FIELDS = ("place", "current_ua", "passives", "ptat_ratio", "vgs_ratio", "veb_ratio", "high_mv", "low_mv",
                "tail_v", "pull_up_v", "follower_v", "hold_side_v", "drop", "equations_tail_v",
                "equations_pull_up_v", "equations_follower_v", "equations_hold_side_v")
SHAPE_FIELDS = ("tail_level", "pull_up_level", "follower_level", "tail_cold", "tail_hot", "rising_cold",
                "rising_hot", "tail_share", "rising_share", "basis", "drop_v", "drop_per_k", "trim")
FIGURE_FIELDS = ("ss_hot_mv", "ff_cold_mv", "acquisition_us", "acquisition_tt_us", "acquisition_ss_hot_us",
                 "acquisition_ff_cold_us", "gap_mv", "supply_ua", "supply_tt_ua", "supply_ss_hot_ua",
                 "supply_ff_cold_ua", "headroom_v", "spread", "margin_z", "share_miss")
POINT_FIELDS = ("family", "score", *SHAPE_FIELDS, *FIGURE_FIELDS, "offset_mv_at_1.28", "offset_mv_at_3", "binding")
CHECK_FIELDS = ("point", "figure", "place", "map", "bench", "within", "meets")


def slope_rows(table, predicted):
    rows = []
    for row in table:
        slopes = predicted.get(row["place"], {})
        rows.append(row | {f"equations_{lever}_v": slopes.get(lever, "") for lever in equations.LEVERS})
    return rows


def shape_of(found, bias):
    """The point's currents: their levels, their ratios at -40 C and 125 C at tt, their PTAT shares and the trim."""
    spots = {place: found.places[place] for place in ("tt_cold", "tt_hot")}
    ratios = {name: [float(cornermap.factor(found, bias, name, place)) / spot.passives for place, spot in spots.items()]
              for name in ("tail", "pull_up")}
    shares, _ = cornermap.shares(found, bias)
    return {"tail_level": bias.levels["tail"], "pull_up_level": bias.levels["pull_up"],
            "follower_level": bias.levels["follower"], "tail_cold": ratios["tail"][0], "tail_hot": ratios["tail"][1],
            "rising_cold": ratios["pull_up"][0], "rising_hot": ratios["pull_up"][1],
            "tail_share": float(shares["tail"]), "rising_share": float(shares["pull_up"]),
            "basis": bias.basis or "veb, nearest", "drop_v": bias.drop, "drop_per_k": bias.drop_linear,
            "trim": math.exp(float(cornermap.trim(found, bias)))}


# the margins for which the op-amp's offset budget is given: the yield row's own, and one that passes the
# optimiser's 293 of 300 with room
BUDGET_MARGINS = (equations.YIELD_Z, 3.0)


def point_row(name, score, bias, found, limits):
    figures = {key: float(value) for key, value in cornermap.figures(found, bias).items()}
    thermal = OFFSET_SIGMA / found.offset
    budgets = {f"offset_mv_at_{target:.3g}": 1000 * thermal * float(cornermap.offset_for(found, bias, target))
               for target in BUDGET_MARGINS}
    return {"family": name, "score": score, **shape_of(found, bias),
            **{key: figures[key] for key in FIGURE_FIELDS}, **budgets, "binding": cornermap.binding(figures, limits)}


def plot(found, limits, chosen, checked, path=None):
    """The tail's plane of ratios at 125 C and -40 C with the other currents of the best quadratic point, where each
    row holds, with the linear and the basis families; and the series drop's plane with constant currents."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    hot = numpy.linspace(TAIL_HOT[0], TAIL_HOT[-1], 121)
    cold = numpy.linspace(TAIL_COLD[0], TAIL_COLD[-1], 121)
    hots, colds = numpy.meshgrid(hot, cold, indexing="ij")
    plane = dataclasses.replace(chosen, cold=dict(chosen.cold, tail=colds), hot=dict(chosen.hot, tail=hots))
    figures = cornermap.figures(found, plane)
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(9.0, 3.8), dpi=100)
    score = cornermap.excess(figures, limits)
    left.contourf(hot, cold, (score <= 0).T.astype(float), levels=[0.5, 1.5], colors=["#cfe8cf"])
    lines = {"|ss_hot| = 60 mV": (numpy.abs(figures["ss_hot_mv"]), limits.corner_mv, "tab:red"),
             "|ff_cold| = 60 mV": (numpy.abs(figures["ff_cold_mv"]), limits.corner_mv, "tab:blue"),
             f"acquisition = {limits.acquisition_us:g} us": (figures["acquisition_us"], limits.acquisition_us,
                                                             "tab:orange"),
             f"supply = {limits.supply_ua:g} uA": (figures["supply_ua"], limits.supply_ua, "tab:purple"),
             f"gap = {limits.gap_mv:g} mV": (figures["gap_mv"], limits.gap_mv, "tab:brown")}
    for label, (values, limit, colour) in lines.items():
        values = numpy.asarray(values, dtype=float)
        if numpy.nanmin(values) < limit < numpy.nanmax(values):
            left.contour(hot, cold, values.T, levels=[limit], colors=[colour], linewidths=1)
        left.plot([], [], color=colour, lw=1, label=label)
    left.plot(hot, cornermap.linear(hot), "k--", lw=0.8, label="linear in T")
    for basis, style in (("veb", "k:"), ("vgs", "k-.")):
        ends = [(found.places[place].bases["ptat"], found.places[place].bases[basis]) for place in ("tt_cold", "tt_hot")]
        shares = numpy.asarray(TAIL_SHARES)
        left.plot([share * ends[1][0] + (1 - share) * ends[1][1] for share in shares],
                  [share * ends[0][0] + (1 - share) * ends[0][1] for share in shares], style, lw=1,
                  label=f"PTAT/R and {basis.upper()}/R")
    for label, bias in checked.items():
        values = shape_of(found, bias)
        left.plot([values["tail_hot"]], [values["tail_cold"]], "*", ms=9, label=f"checked: {label}")
    left.set_xlim(hot[0], hot[-1])
    left.set_ylim(cold[0], cold[-1])
    left.set_xlabel("tail current at 125 C / at 27 C")
    left.set_ylabel("tail current at -40 C / at 27 C")
    left.legend(fontsize=6, loc="upper right")
    left.set_title(f"tail level {chosen.levels['tail']:.3g}, pull-up and follower {chosen.cold['pull_up']:.3g} "
                   f"at -40 C and {chosen.hot['pull_up']:.3g} at 125 C", fontsize=8)

    drops = numpy.linspace(0, DROPS_MAP[-1], 81)
    coefficients = numpy.linspace(0, DROP_COEFFICIENTS[-1], 61)
    values, rates = numpy.meshgrid(drops, coefficients, indexing="ij")
    ones = dict.fromkeys(CURRENTS, 1.0)
    flat = cornermap.Bias(ones, dict(ones), dict(ones), drop=values, drop_linear=rates)
    found_drop = cornermap.figures(found, flat)
    score = cornermap.excess(found_drop, limits)
    right.contourf(drops, 100 * coefficients, (score <= 0).T.astype(float), levels=[0.5, 1.5], colors=["#cfe8cf"])
    for key, colour in (("ss_hot_mv", "tab:red"), ("ff_cold_mv", "tab:blue")):
        right.contour(drops, 100 * coefficients, numpy.abs(found_drop[key]).T, levels=[limits.corner_mv],
                      colors=[colour], linewidths=1)
    right.contour(drops, 100 * coefficients, (values * rates * 1000).T, levels=[0.5, 1.0, 1.5], colors=["0.6"],
                  linewidths=0.6)
    right.set_xlabel("series drop at 27 C (V)")
    right.set_ylabel("its coefficient (%/K)")
    right.set_title("constant currents with a series drop; grey: 0.5, 1, 1.5 mV/K", fontsize=8)
    figure.tight_layout()
    path = path or FIGURE
    figure.savefig(path)
    pyplot.close(figure)
    return path


def study(kit, command, run, workers=None, progress=None):
    """The lever runs, the map's best point of each family, the check of three of them on the lever bench, and the
    files of doc/ that hold them."""
    found, table, trimmed, predicted, droops = measure(kit, workers, progress=progress)
    limits = limits_of(kit, trimmed)
    best = families(found, limits)
    write_rows(SLOPES, SLOPE_FIELDS, slope_rows(table, predicted), command, run)
    points = [point_row(name, score, bias, found, limits) for name, (score, bias) in best.items()]
    write_rows(POINTS, POINT_FIELDS, points, command, run)

    checked = {name: best[name][1] for name in ("quadratic", "veb", "vgs")}
    sizes = sizing.load(sizing.path_of(BLOCK, kit), BLOCK)["devices"]
    corners = places(kit)
    rows = spec.rows(spec.configuration(BLOCK, kit))
    decks = [deck for name, bias in checked.items()
             for deck in check_decks(sizes, kit, found, bias, name, corners, droops, rows)]
    results = ngspice.run(decks, "build/runs/levers/checks", workers, keep_errors=True, progress=progress)
    broken = [result for result in results if isinstance(result, ngspice.RunError)
              and not isinstance(result, ngspice.MeasureError)]
    if broken:
        raise LeverError(f"a check of the map could not run: {broken[0]}")
    figures = {deck.name: ({} if isinstance(result, ngspice.RunError) else result)
               for deck, result in zip(decks, results)}
    compared_rows = [row for name, bias in checked.items() for row in compared(found, bias, name, figures, rows)]
    write_rows(CHECKS, CHECK_FIELDS, compared_rows, command, run)
    plot(found, limits, best["quadratic"][1], checked)
    return points, compared_rows, min(best, key=lambda name: best[name][0]), trimmed
