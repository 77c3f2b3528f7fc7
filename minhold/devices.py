import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import kits, ngspice, sizing

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# lengths of the blocks' sizing rules, in um
WIDTH = 4.0
SIZES = (("nmos", 1.0), ("nmos", 2.0), ("nmos", 8.0), ("nmos", 20.0), ("pmos", 0.5), ("pmos", 4.0))


def sizes(kit):
    """The lengths of the design rules that a kit's devices allow, each cut to the kit's longest."""
    return tuple(dict.fromkeys((device, kits.within(kit, device, length)) for device, length in SIZES))
CORNERS = (
    ngspice.Corner("tt_27", "tt", temp=27.0),
    ngspice.Corner("ss_m40", "ss", temp=-40.0),
    ngspice.Corner("ff_m40", "ff", temp=-40.0),
    ngspice.Corner("ss_125", "ss", temp=125.0),
    ngspice.Corner("tt_m40", "tt", temp=-40.0),
    ngspice.Corner("tt_125", "tt", temp=125.0),
)
# the resistor and PNP fits add ff at 125 C, so that each process has both ends of the temperature range
JUNCTION_CORNERS = (*CORNERS, ngspice.Corner("ff_125", "ff", temp=125.0))
POLARITY = {"nmos": 1, "pmos": -1}

# sweep set, magnitudes in volts
STEP = 0.01
TOP = 3.3
SWEEPS = {"saturated": (3.0, 0.0), "drain": (2.0, 0.0), "half": (3.0, 0.5), "body": (3.0, 1.0),
          "d025": (0.025, 0.0), "d050": (0.05, 0.0), "d100": (0.1, 0.0), "d200": (0.2, 0.0), "d300": (0.3, 0.0),
          "d500": (0.5, 0.0), "d1000": (1.0, 0.0)}

# fit windows and limits
STRONG = (0.2, 1.0)
WEAK = (0.25, 0.1)
SLOPES = (1.0, 4.0)
SPAN = 11
LEAST = 5
ROUNDS = 20
SETTLED = 0.5e-3
OVERDRIVE = 0.5
PHI = 0.8

FIELDS = ("vt", "kp", "lambda", "swing", "n", "gamma", "gamma_st", "phi_st")

# drain current a square at which the square law's body effect is read
STRONG_REFERENCE = 10e-6

# drain currents a square of the gate-voltage tables, four a decade, and the drain sweeps of the fraction table
DENSITIES = tuple(float(f"{1e-9 * 10 ** (step / 4):.6g}") for step in range(19))
TABLES = {"gate": "saturated", "gate_half": "half", "gate_body": "body"}
DRAINS = ("d025", "d050", "d100", "d200", "d300", "d500", "d1000", "drain")


class FitError(ValueError):
    pass


class Fits(dict):
    """{(device, length, finger width, corner): Fit} of one kit, which it names."""

    def __init__(self, kit, fits=()):
        super().__init__(fits)
        self.kit = kit


@dataclass(frozen=True)
class Fit:
    """Square-law and subthreshold figures of one device; magnitudes for a pmos."""

    device: str
    length: float
    width: float
    corner: str
    process: str
    temp: float
    vt: float
    kp: float
    lambda_: float
    swing: float
    n: float
    gamma: float
    gamma_st: float = math.nan
    phi_st: float = math.nan
    gate: tuple = ()
    gate_half: tuple = ()
    gate_body: tuple = ()
    fraction: tuple = ()

    def figure(self, name):
        return getattr(self, "lambda_" if name == "lambda" else name)


def deck(device, length, kit, width=WIDTH, at=CORNERS[0]):
    if device not in POLARITY:
        raise FitError(f"no fit for device {device!r}: only {', '.join(POLARITY)}")
    part = kits.get(kit).device(device)
    sign = POLARITY[device]

    # a pmos has its sources turned round, so every sweep runs in magnitudes
    def source(name, node, value):
        return f"{name} {node} 0 {value}" if sign > 0 else f"{name} 0 {node} {value}"

    lines = [source("Vg", "g", 0), source("Vd", "d", SWEEPS["saturated"][0]), source("Vb", "b", 0),
             f"X1 d g 0 b {part.model} {part.fields.format(w=width, l=length, nf=1)}", ".control"]
    for name, (drain, body) in SWEEPS.items():
        lines += [f"alter vd dc = {drain:g}", f"alter vb dc = {-body:g}", f"dc vg 0 {TOP:g} {STEP:g}",
                  f"let vgs = {sign} * v(g)", "let id = -i(vd)", "let k = 0", "while k < length(id)",
                  "let gate = vgs[k]", "let current = id[k]", f'echo "{name}_vgs_$&k = $&gate"',
                  f'echo "{name}_id_$&k = $&current"', "let k = k + 1", "end"]
    lines.append(".endc")
    return ngspice.Deck(f"{device}_l{length:g}_w{width:g}_{at.name}", "\n".join(lines), corner=at, kit=kit)


def sweep(figures, name):
    """Gate voltages and drain currents of one sweep, in order, from the runner's figures."""
    pattern = re.compile(rf"{name}_(vgs|id)_(\d+)$")
    points = {}
    for key, value in figures.items():
        if match := pattern.match(key):
            points.setdefault(int(match[2]), {})[match[1]] = value
    if not points:
        raise FitError(f"sweep {name}: no points")
    if sorted(points) != list(range(len(points))) or any(len(point) != 2 for point in points.values()):
        raise FitError(f"sweep {name} is garbled: points are missing")
    vgs = numpy.array([points[index]["vgs"] for index in range(len(points))], dtype=float)
    current = numpy.array([points[index]["id"] for index in range(len(points))], dtype=float)
    if not (numpy.isfinite(vgs).all() and numpy.isfinite(current).all()):
        raise FitError(f"sweep {name} is garbled: a point is not a number")
    if len(vgs) < 2 or (numpy.diff(vgs) <= 0).any():
        raise FitError(f"sweep {name} is garbled: the gate voltage does not rise")
    return vgs, current


def square(vgs, current, name="saturated"):
    """VT and slope of sqrt(ID) over the strong-inversion window, found by moving the window with VT."""
    if (current <= 0).any():
        raise FitError(f"sweep {name}: the drain current is not positive throughout")
    root = numpy.sqrt(current)
    steps = numpy.diff(root) / numpy.diff(vgs)
    steepest = int(numpy.argmax(steps))
    if steps[steepest] <= 0:
        raise FitError(f"sweep {name}: sqrt(ID) never rises")
    vt = vgs[steepest] - root[steepest] / steps[steepest]

    for _ in range(ROUNDS):
        if vgs[0] > vt + STRONG[0] or vgs[-1] < vt + STRONG[1]:
            raise FitError(f"sweep {name} is too short: it must span {vt + STRONG[0]:.2f} V to {vt + STRONG[1]:.2f} V")
        window = (vgs >= vt + STRONG[0]) & (vgs <= vt + STRONG[1])
        if window.sum() < LEAST:
            raise FitError(f"sweep {name}: {window.sum()} points in the strong-inversion window, {LEAST} needed")
        if (numpy.diff(current[window]) <= 0).any():
            raise FitError(f"sweep {name}: the drain current does not rise in strong inversion")
        # sqrt(ID) is read between the sweep points, so the window slides smoothly and VT cannot hop between two grids
        gates = vt + numpy.linspace(*STRONG, round((STRONG[1] - STRONG[0]) / STEP) + 1)
        slope, intercept = numpy.polyfit(gates, numpy.interp(gates, vgs, root), 1)
        if slope <= 0:
            raise FitError(f"sweep {name}: sqrt(ID) falls in strong inversion")
        settled, vt = abs(-intercept / slope - vt) < SETTLED, -intercept / slope
        if settled:
            return vt, slope
    raise FitError(f"sweep {name}: VT did not settle in {ROUNDS} rounds")


def swing(vgs, current, vt, temp=27.0, name="saturated"):
    """Least gate voltage a decade of drain current (mV) over SPAN-point runs well below VT, and its slope factor n."""
    if vgs[0] > vt - WEAK[0]:
        raise FitError(f"sweep {name} is too short: it must start at {vt - WEAK[0]:.2f} V or below")
    usable = (vgs >= vt - WEAK[0]) & (vgs <= vt - WEAK[1])
    steepest = None
    for start in range(len(vgs) - SPAN + 1):
        run = slice(start, start + SPAN)
        if usable[run].all():
            slope = numpy.polyfit(vgs[run], numpy.log10(current[run]), 1)[0]
            steepest = slope if steepest is None else max(steepest, slope)
    if steepest is None:
        raise FitError(f"sweep {name}: fewer than {SPAN} points in the subthreshold window")
    if steepest <= 0:
        raise FitError(f"sweep {name}: the drain current does not rise below VT")

    # a slope factor outside these bounds means a leakage floor or strong inversion, not a subthreshold slope
    millivolts = 1000.0 / steepest
    n = millivolts / (1000 * BOLTZMANN * (temp + 273.15) / CHARGE * math.log(10))
    if not SLOPES[0] <= n <= SLOPES[1]:
        raise FitError(f"sweep {name}: swing {millivolts:.1f} mV/decade gives n {n:.2f}, outside {SLOPES[0]:g} to {SLOPES[1]:g}")
    return millivolts, n


def constant_current(vgs, current, squares, name, reference):
    """Gate voltage at which the drain current is reference a square, read between sweep points on ln ID."""
    per = current / squares
    above = numpy.nonzero(per > reference)[0]
    if not len(above) or above[0] == 0 or not (per[above[0]:] > reference).all() or per[above[0] - 1] <= 0:
        raise FitError(f"sweep {name} does not rise once through {reference:g} A a square")
    low, high = above[0] - 1, above[0]
    part = (math.log(reference) - math.log(per[low])) / (math.log(per[high]) - math.log(per[low]))
    return float(vgs[low] + part * (vgs[high] - vgs[low]))


def body_effect(shifts, what):
    """gamma and 2 phi_F of shift = gamma (sqrt(2 phi_F + VSB) - sqrt(2 phi_F)) through the half and full bias."""
    (near, first), (far, second) = shifts
    if not 0 < first < second:
        raise FitError(f"{what}: shifts {first:.4g} V and {second:.4g} V do not grow with source-body bias")

    def ratio(phi):
        return (math.sqrt(phi + far) - math.sqrt(phi)) / (math.sqrt(phi + near) - math.sqrt(phi))

    low, high = 0.05, 20.0
    if not ratio(low) <= second / first <= ratio(high):
        raise FitError(f"{what}: shifts {first:.4g} V and {second:.4g} V fit no 2 phi_F from {low:g} to {high:g} V")
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if ratio(middle) < second / first else (low, middle)
    phi = (low + high) / 2
    return second / (math.sqrt(phi + far) - math.sqrt(phi)), phi


def fit(figures, device, length, width=WIDTH, at=CORNERS[0]):
    """Fit of one device from the figures of its deck."""
    curves = {name: sweep(figures, name) for name in SWEEPS}
    vgs, current = curves["saturated"]
    if len(vgs) != len(curves["drain"][0]) or (curves["drain"][0] != vgs).any():
        raise FitError("sweeps saturated and drain are garbled: their gate voltages differ")
    vt, slope = square(vgs, current)
    kp = 2 * slope ** 2 * length / width * 1e6

    # lambda between the two drain voltages, at one overdrive
    point = int(numpy.argmin(abs(vgs - vt - OVERDRIVE)))
    high, low = current[point], curves["drain"][1][point]
    far, near = SWEEPS["saturated"][0], SWEEPS["drain"][0]
    if not low < high < far / near * low:
        raise FitError(f"ID {low:.3g} A at {near:g} V and {high:.3g} A at {far:g} V fit no positive lambda")
    lambda_ = (high - low) / (far * low - near * high)

    millivolts, n = swing(vgs, current, vt, at.temp)

    shifted, _ = square(*curves["body"], name="body")
    bias = SWEEPS["body"][1]
    gamma = (shifted - vt) / (math.sqrt(PHI + bias) - math.sqrt(PHI))
    if gamma <= 0:
        raise FitError(f"gamma {gamma:.3g}: VT does not rise with source-body bias")

    squares = width / length
    zero = constant_current(vgs, current, squares, "saturated", STRONG_REFERENCE)
    shifts = [(SWEEPS[name][1], constant_current(*curves[name], squares, name, STRONG_REFERENCE) - zero)
              for name in ("half", "body")]
    strong = body_effect(shifts, "strong body effect")
    tables = {key: gate_table(*curves[name], squares, name) for key, name in TABLES.items()}
    tables["fraction"] = tuple(fraction_table(*curves[name], tables["gate"], squares, name) for name in DRAINS)
    for low, high in zip(tables["fraction"], tables["fraction"][1:] + ((1.0,) * len(DENSITIES),)):
        if any(near >= far for near, far in zip(low, high)):
            raise FitError("sweeps d025 to saturated: the drain current does not rise with the drain voltage")
    return Fit(device, float(length), float(width), at.name, at.process, at.temp, float(vt), float(kp),
               float(lambda_), float(millivolts), float(n), float(gamma), *strong, **tables)


def fraction_table(vgs, current, gates, squares, name):
    """Drain current of one sweep at each saturated gate voltage, as a share of the saturated current."""
    if (current <= 0).any():
        raise FitError(f"sweep {name}: the drain current is not positive throughout")
    logs = numpy.interp(gates, vgs, numpy.log(current / squares))
    return tuple(float(numpy.exp(log) / density) for log, density in zip(logs, DENSITIES))


def gate_table(vgs, current, squares, name):
    """Gate voltage at each of DENSITIES, which must rise with the current."""
    table = tuple(constant_current(vgs, current, squares, name, density) for density in DENSITIES)
    if any(high <= low for low, high in zip(table, table[1:])):
        raise FitError(f"sweep {name}: the gate voltage does not rise with the drain current")
    return table


def characterise(requests, kit, folder="build/runs/characterise", workers=None, progress=None):
    """Fits of (device, length, width, corner) requests, all decks in one batch."""
    requests = list(requests)
    decks = [deck(device, length, kit, width, at) for device, length, width, at in requests]
    results = ngspice.run(decks, folder, workers, progress=progress)
    fits = []
    for (device, length, width, at), figures, run in zip(requests, results, decks):
        try:
            fits.append(fit(figures, device, length, width, at))
        except FitError as error:
            raise FitError(f"deck {run.name}: {error}") from None
    return fits


def _kept_tables(kit, path, key, what):
    """The path of a kit's fits file, checked whole, and its tables under key, which must hold one or more."""
    path = Path(path or path_of(kit))
    load_fits(kit, path)
    tables = tomllib.loads(path.read_text()).get(key)
    if not isinstance(tables, dict) or not tables:
        raise FitError(f"{path}: no {what} fits, run minhold characterise --kit {kit}")
    return path, tables


def load_resistors(kit, path=None):
    """{corner: (ohms per um, fixed ohms)} of the bias resistor, from the fits file."""
    path, tables = _kept_tables(kit, path, "hires", "resistor")
    found = {}
    for name, table in tables.items():
        values = [table.get(key) if isinstance(table, dict) else None for key in ("per_um", "fixed")]
        if not all(sizing.is_number(value) for value in values):
            raise FitError(f"{path}: resistor {name}: per_um and fixed must be numbers")
        if values[0] <= 0:
            raise FitError(f"{path}: resistor {name}: per_um must be positive")
        found[name] = tuple(float(value) for value in values)
    return found


# the passive corner that goes with each fit corner
PASSIVES = {"tt": "typ", "ss": "high", "ff": "low"}
RESISTOR_LENGTHS = (20.0, 100.0)


def resistor_deck(length, at, kit):
    # the process corner stays, because it sets the poly's drawn width (sw_polycd), which moves the high poly 3 %
    part = kits.get(kit).device("hires")
    passive = PASSIVES[at.process]
    corner = ngspice.Corner(at.name, at.process, at.vdd, at.temp, passive, passive)
    body = "\n".join(["V1 a 0 1", f"X1 a 0 0 {part.model} {part.fields.format(l=length)}", ".control", "op",
                      "let ohms = 1 / abs(i(v1))", "print ohms", ".endc"])
    return ngspice.Deck(f"hires_l{length:g}_{at.name}", body, corner=corner, kit=kit, wants=("ohms",))


def resistor_fits(kit, folder="build/runs/characterise", workers=None, progress=None):
    """{corner: (ohms per um, fixed ohms)} of the bias resistor, from two lengths at each fit corner."""
    requests = [(length, at) for at in JUNCTION_CORNERS for length in RESISTOR_LENGTHS]
    results = ngspice.run([resistor_deck(length, at, kit) for length, at in requests], folder, workers,
                          progress=progress)
    found = {}
    for at in JUNCTION_CORNERS:
        (short, long_), = [[figures["ohms"] for (length, where), figures in zip(requests, results) if where is at]]
        per_um = (long_ - short) / (RESISTOR_LENGTHS[1] - RESISTOR_LENGTHS[0])
        if not per_um > 0:
            raise FitError(f"resistor at {at.name}: resistance does not grow with length")
        found[at.name] = (per_um, short - per_um * RESISTOR_LENGTHS[0])
    return found


# emitter currents of the PNP table, four a decade, and the one that its saturation current is read at
EMITTER_CURRENTS = tuple(float(f"{1e-8 * 10 ** (step / 4):.6g}") for step in range(13))
EMITTER_REFERENCE = 1e-6


@dataclass(frozen=True)
class Junction:
    """VEB (V) of the diode-connected PNP at each emitter current (A) of one corner, and its saturation current (A)
    at EMITTER_REFERENCE."""

    corner: str
    process: str
    temp: float
    currents: tuple
    veb: tuple
    saturation: float


def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15) / CHARGE


def junction(corner, process, temp, currents, vebs, saturation, where="pnp"):
    """A Junction from a table's values, which must be numbers with the current and VEB rising together."""
    where = f"{where} {corner}"
    if not isinstance(process, str):
        raise FitError(f"{where}: process is missing")
    for key, values in (("currents", currents), ("veb", vebs)):
        if (not isinstance(values, (list, tuple)) or len(values) < 2
                or not all(sizing.is_number(value) for value in values)):
            raise FitError(f"{where}: {key} is missing or not a list of two numbers or more")
    if len(currents) != len(vebs):
        raise FitError(f"{where}: {len(currents)} currents but {len(vebs)} veb")
    if currents[0] <= 0 or any(high <= low for low, high in zip(currents, currents[1:])):
        raise FitError(f"{where}: currents must be positive and rise")
    if vebs[0] <= 0 or any(high <= low for low, high in zip(vebs, vebs[1:])):
        raise FitError(f"{where}: veb does not rise with the emitter current")
    for key, value in (("temp", temp), ("is", saturation)):
        if not sizing.is_number(value):
            raise FitError(f"{where}: {key} is missing or not a number")
    if not saturation > 0:
        raise FitError(f"{where}: is must be positive")
    return Junction(corner, process, float(temp), tuple(float(value) for value in currents),
                    tuple(float(value) for value in vebs), float(saturation))


def pnp_deck(at, kit):
    part = kits.get(kit).device("pnp")
    lines = ["I1 0 e 0", f"X1 0 0 e {part.model} {part.fields}".rstrip(), ".control"]
    for index, current in enumerate(EMITTER_CURRENTS):
        lines += [f"alter i1 dc = {current:g}", "op", f"let veb_{index} = v(e)", f"print veb_{index}"]
    lines.append(".endc")
    wants = tuple(f"veb_{index}" for index in range(len(EMITTER_CURRENTS)))
    return ngspice.Deck(f"pnp_{at.name}", "\n".join(lines), corner=at, kit=kit, wants=wants)


def pnp_fits(kit, folder="build/runs/characterise", workers=None, progress=None):
    """{corner: Junction} of the kit's PNP, diode-connected with its collector and base at 0 V, at each fit corner."""
    results = ngspice.run([pnp_deck(at, kit) for at in JUNCTION_CORNERS], folder, workers, progress=progress)
    found = {}
    for at, figures in zip(JUNCTION_CORNERS, results):
        vebs = [figures[f"veb_{index}"] for index in range(len(EMITTER_CURRENTS))]
        point = vebs[EMITTER_CURRENTS.index(EMITTER_REFERENCE)]
        saturation = EMITTER_REFERENCE / math.expm1(point / thermal_voltage(at.temp))
        try:
            found[at.name] = junction(at.name, at.process, at.temp, EMITTER_CURRENTS, vebs, saturation)
        except FitError as error:
            raise FitError(f"deck pnp_{at.name}: {error}") from None
    return found


def veb(table, corner, current):
    """VEB (V) at an emitter current (A), read between the points of a corner's table linearly in ln(current)."""
    if not isinstance(table, dict) or not table:
        raise FitError("no PNP table: run minhold characterise for the kit")
    if corner not in table:
        raise FitError(f"no PNP table at corner {corner!r}: only {', '.join(map(str, table))}")
    one = table[corner]
    if not isinstance(one, Junction):
        raise FitError(f"PNP table at corner {corner!r} is garbled")
    one = junction(corner, one.process, one.temp, one.currents, one.veb, one.saturation, "PNP table")
    if not sizing.is_number(current) or not one.currents[0] <= current <= one.currents[-1]:
        raise FitError(f"emitter current {current!r} A at {corner} lies outside the PNP table, "
                       f"{one.currents[0]:g} A to {one.currents[-1]:g} A")
    return float(numpy.interp(math.log(current), numpy.log(one.currents), one.veb))


def load_pnp(kit, path=None):
    """{corner: Junction} of the kit's PNP, from the fits file."""
    path, tables = _kept_tables(kit, path, "pnp", "PNP")
    found = {}
    for name, table in tables.items():
        if not isinstance(table, dict):
            raise FitError(f"{path}: pnp {name} is not a table")
        found[name] = junction(name, table.get("process"), table.get("temp"), table.get("currents"),
                               table.get("veb"), table.get("is"), f"{path}: pnp")
    return found


def path_of(kit):
    return ROOT / "designs" / "fits" / f"{kits.stem(kit)}.toml"


def _number(value):
    text = f"{value:.6g}"
    return text if any(mark in text for mark in ".e") else text + ".0"


def write_fits(kit, fits, command, path=None, resistors=None, junctions=None):
    path = Path(path or path_of(kit))
    lines = [f"# written by `{command}`",
             "# generated file, not to be edited by hand: run the command again instead",
             "# tables are keyed by device, length and finger width in um, then corner",
             f"# vt and kp (uA/V^2, mu Cox) from sqrt(ID) at |VDS| {SWEEPS['saturated'][0]:g} V over overdrive "
             f"{STRONG[0]:g} V to {STRONG[1]:g} V",
             f"# lambda (1/V) from ID at |VDS| {SWEEPS['drain'][0]:g} V and {SWEEPS['saturated'][0]:g} V, "
             f"overdrive {OVERDRIVE:g} V",
             f"# swing (mV/decade) the steepest {(SPAN - 1) * STEP:g} V run from VT - {WEAK[0]:g} V to VT - {WEAK[1]:g} V",
             f"# gamma (V^0.5) from VT at VSB 0 V and {SWEEPS['body'][1]:g} V, 2 phi_F {PHI:g} V",
             f"# gamma_st, phi_st: shifts of the gate voltage at {STRONG_REFERENCE:g} A a square at VSB "
             f"{SWEEPS['half'][1]:g} V and {SWEEPS['body'][1]:g} V",
             "# gate, gate_half, gate_body: gate voltage at each of densities (A a square) with "
             + ", ".join(f"|VDS| {SWEEPS[name][0]:g} V and VSB {SWEEPS[name][1]:g} V" for name in TABLES.values()),
             "# fraction: drain current at the gate voltage of each density over the saturated current, at |VDS| "
             + ", ".join(f"{SWEEPS[name][0]:g}" for name in DRAINS) + " V",
             "# pnp: veb (V) of the diode-connected PNP at each emitter current (A), is (A) from veb at "
             f"{EMITTER_REFERENCE:g} A",
             "",
             f'kit = "{kit}"',
             f'command = "{command}"',
             "densities = [" + ", ".join(f"{density:.6g}" for density in DENSITIES) + "]"]
    for one in fits:
        lines += ["", f'[{one.device}."{one.length:g}"."{one.width:g}".{one.corner}]', f'process = "{one.process}"',
                  f"temp = {_number(one.temp)}", f"width = {_number(one.width)}", f"length = {_number(one.length)}"]
        lines += [f"{name} = {_number(one.figure(name))}" for name in FIELDS]
        lines += [f"{name} = [" + ", ".join(_number(value) for value in one.figure(name)) + "]" for name in TABLES]
        lines += ["fraction = [" + ", ".join("[" + ", ".join(_number(value) for value in row) + "]"
                                             for row in one.fraction) + "]"]
    path.parent.mkdir(parents=True, exist_ok=True)
    for name, (per_um, fixed) in (resistors or {}).items():
        lines += ["", f"[hires.{name}]", f"per_um = {_number(per_um)}", f"fixed = {_number(fixed)}"]
    for name, one in (junctions or {}).items():
        lines += ["", f"[pnp.{name}]", f'process = "{one.process}"', f"temp = {_number(one.temp)}",
                  "currents = [" + ", ".join(_number(value) for value in one.currents) + "]",
                  "veb = [" + ", ".join(_number(value) for value in one.veb) + "]", f"is = {_number(one.saturation)}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def load_fits(kit, path=None):
    """{(device, length, finger width, corner): Fit} of a kit's fits file."""
    kits.get(kit)
    path = Path(path or path_of(kit))
    hint = f", run minhold characterise --kit {kit}"
    data = sizing.read_toml(path, FitError, "fits file", hint)
    if data.get("kit") != kit:
        raise FitError(f"{path}: fits kit {data.get('kit')!r}, not {kit!r}")
    if data.get("densities") != list(DENSITIES):
        raise FitError(f"{path}: its tables are not at the densities that minhold uses{hint}")
    fits = Fits(kit)
    for device in POLARITY:
        for length, widths in data.get(device, {}).items():
            for width, corners in widths.items():
                if not isinstance(corners, dict):
                    raise FitError(f"{path}: {device} {length} {width} is not a table of corners")
                for name, table in corners.items():
                    fit = _fit_table(path, device, length, width, name, table)
                    fits[device, fit.length, fit.width, name] = fit
    extra = [key for key in data if key not in ("kit", "command", "densities", "hires", "pnp", *POLARITY)]
    if extra or not fits:
        raise FitError(f"{path}: no fits" if not fits else f"{path}: unknown tables {extra}")
    return fits


def _fit_table(path, device, length, width, name, table):
    where = f"{path}: {device} {length} {width} {name}"
    if not isinstance(table, dict):
        raise FitError(f"{where} is not a table")
    numbers = {}
    for key in ("temp", "width", "length", *FIELDS):
        value = table.get(key)
        if not sizing.is_number(value):
            raise FitError(f"{where}: {key} is missing or not a number")
        numbers[key] = float(value)
    tables = {}
    for key in TABLES:
        values = table.get(key)
        if (not isinstance(values, list) or len(values) != len(DENSITIES)
                or not all(sizing.is_number(value) for value in values)):
            raise FitError(f"{where}: {key} is missing or not {len(DENSITIES)} numbers")
        if any(high <= low for low, high in zip(values, values[1:])):
            raise FitError(f"{where}: {key} does not rise with the drain current")
        tables[key] = tuple(float(value) for value in values)
    rows = table.get("fraction")
    if (not isinstance(rows, list) or len(rows) != len(DRAINS)
            or any(not isinstance(row, list) or len(row) != len(DENSITIES) for row in rows)
            or not all(sizing.is_number(value) and 0 < value < 1.5 for row in rows for value in row)):
        raise FitError(f"{where}: fraction is missing or not {len(DRAINS)} rows of {len(DENSITIES)} shares")
    tables["fraction"] = tuple(tuple(float(value) for value in row) for row in rows)
    if not isinstance(table.get("process"), str):
        raise FitError(f"{where}: process is missing")
    if f"{numbers['length']:g}" != length or f"{numbers['width']:g}" != width:
        raise FitError(f"{where}: length {numbers['length']:g} and width {numbers['width']:g} do not match its table")
    return Fit(device, numbers["length"], numbers["width"], name, table["process"], numbers["temp"],
               *(numbers[key] for key in FIELDS), **tables)
