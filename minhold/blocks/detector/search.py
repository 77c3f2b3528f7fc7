import math
from dataclasses import dataclass

from ... import benches, kits, montecarlo, ngspice, sizing, spec
from ...optimise import NO_VALUE, OptimiseError, past
from . import equations
from .equations import YIELD_LIMIT, DesignError, area

NAME = "detector"

# free sizes as ratios of the equations' point; the transistors of the pair, the follower and the mirrors change by
# whole fingers of their own width, so that every device keeps a fitted finger and the mirrors keep unit devices
# the trim of MN2 moves the 3.3 V error by about 20 mV at either end, the width of the held-error row
RATIOS = {"hold_capacitor": (0.5, 2.0), "hold_side_trim": (0.95, 1.05), "bias_resistor": (0.6, 1.6)}
FINGERS = {"MP2": (2, 8), "MP4": (2, 8), "MN1": (2, 6), "MN3": (1, 6), "MN4": (5, 20), "MN6": (5, 20)}
HOLD_SIDE_LENGTHS = (8.0, 20.0)
SOLVE_ROUNDS = 24

# the study runs on the schematic; the extracted landed design read its lowest 3.3 V reading 2.0 mV lower, its
# acquisition at ss_hot 9 % slower and the acquire bench's gap between the two passes 7.9 mV wider at ff_cold, so
# the study holds these rows that much tighter and more (c extraction, commit 96cae27)
HELD_MARGIN_MV = 5.0
ACQUISITION_MARGIN = 0.15
GAP_LIMIT_MV = 12.0
# the acquire bench's own band between the captured and the settled out, which the extracted check holds
BENCH_GAP_MV = 20.0

CONSTRAINTS = ("equations", "held_error", "acquisition", "acquire_gap", "droop", "supply_current", "area")

# benches
STUDY_BENCH = "capture_short"
CONFIRM_BENCH = "capture"
CROSSINGS = ("ss_cold", "ff_hot", "ss_hot_low", "ff_cold_high", "tt_hot", "tt_cold")

# columns of the reference table after its Monte Carlo figures: field, heading and format
SCORES = (("tt_mv", "tt mV", ".1f"), ("ss_hot_mv", "ss_hot mV", ".1f"), ("ff_cold_mv", "ff_cold mV", ".1f"),
          *((f"{name}_mv", f"{name} mV", ".1f") for name in CROSSINGS),
          ("acquisition_ss_hot_us", "Acquisition ss_hot us", ".3f"), ("supply_ff_cold_ua", "Current ff_cold uA", ".2f"),
          ("area_um2", "Area um2", ".0f"))

# the sizing file's point and reference tables
OFFSETS = ("model_offset_mv", "lag_offset_mv")
POINT_NOTES = ("point: what equations (1) to (17) and the sizing checks give for these sizes, unjudged, with",
               "the model and lag offsets that the equations' point was aimed with",
               "reference: equation (17) as printed, error = 0 at 3.3 V, for the optimiser's reference runs")


# the datasheet's words
TITLE = "Detector"
SUMMARY = ("The detector holds the highest input voltage on a MIM capacitor and buffers it with a follower whose body is "
           "tied to its source.")
PORTS = (("vdd", "supply", "3.0 V to 3.6 V"), ("vss", "ground", "substrate"),
         ("in", "input", "signal whose peak is held, peaks of 1.0 V to 1.6 V"),
         ("out", "output", "held peak, measured with 2 pF and no DC current in every figure below"))
# the inputs that each row's bench applies, as benches/detector/*.sp apply them, after a sentence on the load
INPUTS_LEAD = ("Every bench loads out with 2 pF and draws no DC current from it, so the figures hold for that load "
               "only. No bench reads a larger capacitance, and the follower's output falls with a DC current drawn "
               "from it (see the notes). The rows' benches apply these inputs:")
INPUTS = {
    "held_error": "out read 20 us after each pulse ends: pulses to 1.0, 1.3, 1.6 and 1.2 V, each ten times, and "
                  "pulses 10, 15 and 20 mV above a held peak, all rising and falling at 50 mV/us, and, on two more "
                  "detectors from rest, peaks of 1.0, 1.3 and 1.6 V in turn, each reached by a 1 ns step and left by a "
                  "1 ns fall, and a 1.0 V peak with a rise and a fall of 1 us, each with a 10 us top",
    "yield_3v0": "the held-error row's inputs; each sample's three detectors draw their own mismatch, and the sample "
                 "counts only when every reading of all three lies within 60 mV",
    "acquisition": "at peaks of 1.0, 1.3 and 1.6 V, the hold set 1 V below the value that a pulse to the peak at "
                   "50 mV/us leaves, then the input stepped to the peak in 1 ns and held there for 20 us; the time "
                   "runs from the step until out stays within 20 mV of both its settled value and the out that the "
                   "pulse left, and the row reads the longest of the three",
}


def origin(data):
    """How the sizing was made, from the sizing file's own record."""
    record = data.get("optimiser")
    if not record:
        return ("Its sizing comes from equations (1) to (17) of *CMOS Voltage Peak Detector* with the fitted device "
                "figures, aimed so that the 3.3 V error leaves the 3.0 V yield its margin.")
    try:
        trial = _trial(record)
    except (KeyError, TypeError, ValueError) as problem:
        raise ValueError(f"the sizing file's optimiser table is garbled ({problem})") from None
    try:
        return trial + _repair(data.get("repair"), record)
    except (KeyError, TypeError, ValueError, AttributeError) as problem:
        raise ValueError(f"the sizing file's repair table is garbled ({problem})") from None


def _repair(repair, record):
    """What was changed after the trial, from the sizing file's repair table and the study's record."""
    if not repair:
        return ""
    changes = []
    for key in sorted(repair):
        name = key.removesuffix("_trial_fingers")
        if name != key and repair[key] != repair[f"{name}_fingers"]:
            changes.append(f"drew {name} with {repair[f'{name}_fingers']:d} fingers in place of the trial's "
                           f"{repair[key]:d}")
    new = [name for name in repair["derived"].split(", ") if name and name not in record.get("derived", "").split(", ")]
    changes += [f"set {name}, which the study did not have, from the equations" for name in new]
    if not changes:
        return ""
    return (f" After the study, `{repair['command']}` {' and '.join(changes)}, so the confirmation above ran on the "
            "trial before that change.")


def _trial(record):
    """How the trial was chosen, from the sizing file's optimiser table."""
    return (f"Its sizing is trial {record['trial']} of the optimiser's study {record['study']} (sampler seed "
            f"{record['seed']}, {record['trials']} trials of {record['samples']} samples), which refined the "
            "sizing of equations (1) to (17) of *CMOS Voltage Peak Detector* for the 3.0 V yield and the error at "
            f"the extreme corners. It came from group {record['group']} of the acceptance order, with a margin of "
            f"{record['margin_z']:.2f} sigma in the study, and was the first to pass "
            f"{record['confirmed_passes']} of {record['confirmed_samples']} fresh samples on "
            f"{'its extracted netlist' if 'extracted' in record['confirmation_bench'] else 'the schematic'} at tt "
            "and 3.0 V (Wilson "
            f"{record['wilson_low']:.3f} to {record['wilson_high']:.3f}). The reference run of the *Optimiser* "
            "document compares it with the methods that it replaces.")


# candidates

@dataclass(frozen=True)
class Base:
    """The equations' point that the study's ratios scale, and the aim that MN2 is solved to."""

    sizes: dict
    target: float
    reference_width: float
    offsets: dict


def equations_point(kit, fits, resistors):
    """The sizing that minhold size gives, from the fits and the offsets that the committed sizing measured."""
    point = sizing.load(sizing.path_of(NAME, kit.name), NAME).get("point", {})
    offsets = {name: point.get(name) for name in OFFSETS}
    if not all(sizing.is_number(value) for value in offsets.values()):
        raise OptimiseError(f"{sizing.path_of(NAME, kit.name)}: the point has no model_offset_mv and lag_offset_mv; "
                            f"run minhold size {NAME} --kit {kit.name}")
    coefficients = {generic: kit.mismatch_coefficient(generic) for generic in ("nmos", "pmos", "hires")}
    found = equations.design(fits, resistors, coefficients, sum(offsets.values()))
    return Base(found.sizes, found.window.centre - sum(offsets.values()), found.reference_width, offsets)


def start(base):
    """The equations' point in the search space, which every fresh study runs first."""
    return {**dict.fromkeys(RATIOS, 1.0), **{f"{name}_fingers": base.sizes[name]["nf"] for name in FINGERS},
            "hold_side_length": base.sizes["MN2"]["l"]}


def parameter_names():
    """Names of the study's parameters, in the order drawn."""
    return [*RATIOS, *(f"{name}_fingers" for name in FINGERS), "hold_side_length"]


def hold_side_lengths(kit):
    """The lengths that MN2 is drawn at, each cut to the kit's longest."""
    return tuple(dict.fromkeys(kits.within(kit.name, "nmos", length) for length in HOLD_SIDE_LENGTHS))


def suggest(trial, kit):
    """The trial's point in the search space."""
    params = {name: trial.suggest_float(name, low, high, log=True) for name, (low, high) in RATIOS.items()}
    params.update({f"{name}_fingers": trial.suggest_int(f"{name}_fingers", low, high)
                   for name, (low, high) in FINGERS.items()})
    params["hold_side_length"] = trial.suggest_categorical("hold_side_length", hold_side_lengths(kit))
    return params


def candidate(base, params, fits, resistors, kit):
    """Sizes of one point: the ratios and finger counts applied to the equations' point, and MN2 solved by the
    equations to the same aim at its drawn length, then trimmed."""
    sizes = {name: dict(size) for name, size in base.sizes.items()}
    for name in FINGERS:
        sizes[name] = sizing.fingers(base.sizes[name], params[f"{name}_fingers"])

    # hold capacitor: the units grow until one would pass the kit's largest side
    unit = base.sizes["C"]
    total = unit["w"] * unit["l"] * unit["m"] * params["hold_capacitor"]
    largest = kit.device("mim").limits["w"][1]
    count = unit["m"]
    while math.sqrt(total / count) > largest:
        count += 1
    side = round(math.sqrt(total / count), 2)
    sizes["C"] = {"w": side, "l": side, "m": count}
    sizes["R"] = {"l": round(base.sizes["R"]["l"] * params["bias_resistor"], 2),
                  "segments": base.sizes["R"]["segments"]}

    sizes["MN2"] = {"w": base.sizes["MN2"]["w"], "l": float(params["hold_side_length"]), "nf": 1}
    width = equations.solve_hold_side(sizes, fits, resistors, base.target, rounds=SOLVE_ROUNDS)
    sizes["MN2"] = equations.mos(width * params["hold_side_trim"], float(params["hold_side_length"]))
    sizes = derived(sizes, fits, resistors)
    for name, generic in sizing.instances(NAME).items():
        sizing.check(name, sizes[name], kit.device(generic), "candidate")
    return sizes


# sizes that the equations set from the others in every candidate, named in the optimiser's record
DERIVED = ("RZ",)


def derived(sizes, fits, resistors):
    """The sizes with RZ set by the damping equation for the rest of them."""
    return dict(sizes, RZ=equations.damping_resistor(sizes, fits, resistors))


def equations_sizes(base):
    """The equations' point with MN2 at the width of equation (17) as printed."""
    return dict(base.sizes, MN2=equations.mos(base.reference_width, base.sizes["MN2"]["l"]))


def reference_sizes(base):
    """The sizing file's reference table."""
    return {"MN2": dict(base.sizes["MN2"], w=base.reference_width)}


def point_of(sizes, fits, resistors, offsets, target):
    """The point table of an optimised sizing: the equations' centre with the offsets that the equations' point was
    aimed with, the aim, and the sizing checks unjudged."""
    point = {"centre_mv": equations.equation_centre(sizes, fits, resistors) + sum(offsets.values()),
             "target_mv": target, **offsets, **equations.checks(sizes, fits, resistors, judged=False),
             "area_um2": area(sizes)}
    return {key: round(value, 4) for key, value in point.items()}


# benches of one point

def corner_decks(circuit, kit, rows, capture=STUDY_BENCH):
    """The decks of the binding rows at tt and both extreme corners, each named by bench and corner."""
    decks = []
    droop = rows["droop"]
    peaks = droop["at"]["vpeak"]
    for corner in spec.sign_off_corners(NAME, kit):
        decks.append(ngspice.Deck(f"{capture}_{corner.name}", benches.body(NAME, capture, circuit), corner, kit=kit,
                                  wants=("error_mv",)))
        decks.append(ngspice.Deck(f"acquire_{corner.name}", benches.body(NAME, "acquire", circuit), corner, kit=kit,
                                  wants=("time_us", "gap_mv")))
        decks.append(ngspice.Deck(f"supply_{corner.name}", benches.body(NAME, "supply", circuit),
                                  spec.at(corner, rows["supply_current"]), kit=kit, wants=("idd_ua",)))
        for peak in peaks if isinstance(peaks, list) else [peaks]:
            decks.append(ngspice.Deck(f"droop_{corner.name}_{peak:g}", benches.body(NAME, "droop", circuit),
                                      spec.at(corner, droop), kit=kit, wants=("droop_mv_per_ms",),
                                      params={"vpeak": peak, "vrest": droop["at"]["vrest"]}))
    return decks


def readings(figures, kit):
    """{corner: worst reading} of the study's capture decks among the figures, at each corner that gave one."""
    found = {}
    for corner in spec.sign_off_corners(NAME, kit):
        one = figures[f"{STUDY_BENCH}_{corner.name}"]
        if "error_mv" in one:
            found[corner.name] = montecarlo.sample_worst(one, f"{STUDY_BENCH}_{corner.name}")
    return found


def judge(figures, rows, area, margins=True, capture=STUDY_BENCH):
    """{constraint: how far past its row} from the figures of corner_decks, a figure that is missing counting as
    NO_VALUE past; without margins, at the specification's own limits and the acquire bench's own band."""
    held, acquiring, gap_limit = (HELD_MARGIN_MV, ACQUISITION_MARGIN, GAP_LIMIT_MV) if margins else (0.0, 0.0,
                                                                                                    BENCH_GAP_MV)

    def worst(prefix, figure, row, margin=0.0):
        values = [one.get(figure) for name, one in figures.items() if name.startswith(prefix)]
        if not values or any(value is None for value in values):
            return NO_VALUE
        return max(past(value, row, margin) for value in values)

    acquisition = rows["acquisition"]
    gaps = [one.get("gap_mv") for name, one in figures.items() if name.startswith("acquire_")]
    return {
        "equations": 0.0,
        "held_error": worst(f"{capture}_tt", "error_mv", rows["held_error"], held),
        "acquisition": worst("acquire_", "time_us", acquisition, acquiring * spec.bound(acquisition, "max")),
        "acquire_gap": NO_VALUE if not gaps or None in gaps else max(abs(gap) for gap in gaps) - gap_limit,
        "droop": worst("droop_", "droop_mv_per_ms", rows["droop"]),
        "supply_current": worst("supply_", "idd_ua", rows["supply_current"]),
        # a kit whose specification bounds no area yet, as SG13G2's before its layout, is held to nothing here
        "area": past(area, rows["area"]) if "area" in rows else 0.0,
    }


# the reference run's scores

def score_decks(circuit, kit, method):
    """Full capture bench at tt, the extreme corners and the crossings, acquisition at ss_hot and the supply
    current at ff_cold, each named by method and corner."""
    rows = spec.rows(spec.configuration(NAME, kit))
    known = spec.corners(spec.crossings(NAME, kit))
    decks = [ngspice.Deck(f"{method}_capture_{name}", benches.body(NAME, "capture", circuit), known[name],
                          kit=kit, wants=("error_mv",)) for name in ("tt", "ss_hot", "ff_cold", *CROSSINGS)]
    decks.append(ngspice.Deck(f"{method}_acquire_ss_hot", benches.body(NAME, "acquire", circuit),
                              known["ss_hot"], kit=kit, wants=("time_us",)))
    decks.append(ngspice.Deck(f"{method}_supply_ff_cold", benches.body(NAME, "supply", circuit),
                              spec.at(known["ff_cold"], rows["supply_current"]), kit=kit, wants=("idd_ua",)))
    return decks


def scores(found, method, sizes):
    """The SCORES columns of one method from the figures of its score decks, named without the method."""
    row = {"acquisition_ss_hot_us": found["acquire_ss_hot"]["time_us"],
           "supply_ff_cold_ua": found["supply_ff_cold"]["idd_ua"], "area_um2": area(sizes)}
    for name in ("tt", "ss_hot", "ff_cold", *CROSSINGS):
        row[f"{name}_mv"] = montecarlo.sample_worst(found[f"capture_{name}"], f"{method}_capture_{name}")
    return row
