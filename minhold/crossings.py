import csv
import io
import math
from pathlib import Path

from . import kits, sizing

# the parts that `make crossings` runs, each into a folder of its own
PARTS = ("corners", "droop_hot", "droop_cold", "droop_27", "temperature")
FIELDS = ("part", "row", "where", "value", "unit", "netlist")
PEAKS = ("1.0", "1.6")


class CrossingsError(ValueError):
    pass


def folder_of(block, kit):
    return sizing.ROOT / "build" / "signoff" / f"{block}_{kits.stem(kit)}_crossings"


def path_of(block, kit):
    return sizing.ROOT / "doc" / f"{block}_{kits.stem(kit)}_crossings.csv"


def collect(block, kit, commit, folder=None, out=None):
    """Gathers the values of every part of the crossings run into one committed file."""
    folder = Path(folder or folder_of(block, kit))
    out = Path(out or path_of(block, kit))
    rows = []
    for part in PARTS:
        found = sizing.read_rows(folder / part / "spec" / "values.csv", FIELDS[1:], CrossingsError,
                                 "table of values", "; run make crossings")
        rows += [{"part": part, **row} for row in found]
    text = io.StringIO()
    text.write(f"# written by `minhold crossings {block} --kit {kit}` from {sizing.shown(folder)}; run make crossings "
               "again rather than edit this file\n")
    text.write(f"# run: make crossings on {commit}\n")
    writer = csv.DictWriter(text, FIELDS, lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)
    out.write_text(text.getvalue())
    return out


def _where(text):
    """The case and the settings of a value's condition, as signoff prints it ('ff_hot temp=125.0 vpeak=1.0')."""
    words = text.split()
    if not words:
        raise CrossingsError("a value has no condition")
    settings = {}
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not equals:
            raise CrossingsError(f"condition {text!r} is garbled")
        try:
            settings[name] = f"{float(value):g}"
        except ValueError:
            raise CrossingsError(f"condition {text!r} is garbled") from None
    return words[0], settings


def read(path):
    """{(part, row, case, settings): value} of a crossings file, and the line that says how it was made."""
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except FileNotFoundError:
        raise CrossingsError(f"{path}: no crossings file; run make crossings") from None
    if not lines[0].startswith("# written by") or not lines[1:2] or not lines[1].startswith("# run: "):
        raise CrossingsError(f"{path} does not say how it was made")
    values = {}
    for row in sizing.read_rows(path, FIELDS, CrossingsError, "crossings file", comments=2):
        case, settings = _where(row["where"])
        try:
            value = float(row["value"])
        except ValueError:
            raise CrossingsError(f"{path}: {row['row']} at {row['where']} is not a number") from None
        values[(row["part"], row["row"], case, tuple(sorted(settings.items())))] = value
    run, _, commit = lines[1].removeprefix("# run: ").partition(" on ")
    if not run or not commit:
        raise CrossingsError(f"{path} does not say how it was made")
    return values, (run, commit)


def _pick(values, part, row, case, **settings):
    key = (part, row, case, tuple(sorted((name, f"{float(value):g}") for name, value in settings.items())))
    if key not in values:
        condition = " ".join(f"{name}={value}" for name, value in settings.items())
        raise CrossingsError(f"the crossings hold no {row} of {part} at {case} {condition}".rstrip())
    return values[key]


def table(values, corners, passives_cases):
    """Rows of the crossings table: the case, its conditions and its figures, in the order of the configuration."""
    rows = []
    for corner in corners:
        case, temp = corner["name"], corner["temp"]
        droop = [_pick(values, "droop_hot" if temp > 27 else "droop_cold", "droop", case, temp=temp, vpeak=peak,
                       vrest=0) for peak in PEAKS]
        creep = _pick(values, "droop_hot" if temp > 27 else "droop_cold", "creep_near_peak", case, temp=temp,
                      vpeak=1.0, vrest=0.6)
        at_27 = ([_pick(values, "droop_27", "droop", case, temp=27, vpeak=peak, vrest=0) for peak in PEAKS]
                 if case in passives_cases else None)
        rows.append({"case": case, "process": corner["process"], "temp": temp, "vdd": corner["vdd"],
                     "passives": corner.get("res", "typical"),
                     "error": _pick(values, "corners", "held_error", case),
                     "acquisition": _pick(values, "corners", "acquisition", case),
                     "supply": _pick(values, "corners", "supply_current", case, vdd=3.6),
                     "droop": droop, "creep": creep, "droop_27": at_27})
    return rows


def corners_of(config):
    corners = sizing.read_toml(config, CrossingsError, "crossings configuration").get("corner", [])
    if not corners:
        raise CrossingsError(f"{config} names no crossing corners")
    return corners


def misses(rows, limits):
    """The binding rows that a crossing misses, as 'row at case'; rows whose values the table does not hold are left
    to the sign-off."""
    found = []
    for row in rows:
        checked = [("acquisition", [row["acquisition"]]), ("supply_current", [row["supply"]]),
                   ("droop", row["droop_27"] or [])]
        for name, readings in checked:
            limit = limits[name]
            if any(value < limit.get("min", -math.inf) or value > limit.get("max", math.inf) for value in readings):
                found.append(f"{name} at {row['case']}")
    return found


def section(block, kit, path=None, config=None, limits=None):
    """The datasheet's lines on the crossings."""
    values, made = read(path or path_of(block, kit))
    limits = sizing.read_toml(limits or sizing.ROOT / "signoff" / f"{block}_{kits.stem(kit)}.limits.toml",
                              CrossingsError, "limits file")
    limits = {row["name"]: row for row in limits["spec"]}
    corners = corners_of(config or sizing.ROOT / "signoff" / f"{block}_{kits.stem(kit)}_crossings.toml")
    known = kits.get(kit)
    passives = [corner["name"] for corner in corners if corner["process"] != "tt"
                and corner.get("res") != known.passive({"ss": "high", "ff": "low"}[corner["process"]])]
    rows = table(values, corners, passives)
    missed = misses(rows, limits)
    verdict = (f"The crossings miss {', '.join(missed)}." if missed else "Every binding row that the crossings reach "
               "(acquisition, supply current, and droop at 27 C with the passives crossed) is met there.")
    temperatures = [(temp, _pick(values, "temperature", "held_error", "tt", temp=temp)) for temp in (-40, 27, 125)]

    lines = ["Crossings", "---------", "",
             "The specification's ranges allow process, temperature, supply and passives to cross in ways that its "
             "three corners do not hold. The shortest benches were run once at six such crossings, outside CI, "
             f"on {'the netlist extracted from the layout' if known.layout else 'the schematic'}. The specification "
             "binds the held error at tt and 3.3 V "
             "only and droop at 27 C only, so the held error and the droop at a crossing's own temperature are "
             "figures for the design and not rows. " + verdict, "",
             f"The figures come from ``{made[0]}`` on {made[1]}, which runs ``signoff sim "
             f"signoff/{block}_{kits.stem(kit)}_crossings.toml`` once for each group of benches.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Case", "     - Process", "     - Temperature", "     - Supply", "     - Passives",
             "     - Held error", "     - Acquisition", "     - Supply current at 3.6 V",
             "     - Droop at its temperature, 1.0 V and 1.6 V peaks", "     - Creep, 0.6 V rest",
             "     - Droop at 27 C"]
    for row in rows:
        at_27 = " and ".join(f"{value:.3g}" for value in row["droop_27"]) + " mV/ms" if row["droop_27"] else "not run"
        lines += [f"   * - {row['case']}", f"     - {row['process']}", f"     - {row['temp']:g} C",
                  f"     - {row['vdd']:.1f} V", f"     - {row['passives']}", f"     - {row['error']:+.1f} mV",
                  f"     - {row['acquisition']:.3f} us", f"     - {row['supply']:.1f} uA",
                  f"     - {row['droop'][0]:.3g} and {row['droop'][1]:.3g} mV/ms", f"     - {row['creep']:.3g} mV/ms",
                  f"     - {at_27}"]
    lines += ["", "At tt and 3.3 V the held error runs " + ", ".join(f"{value:+.1f} mV at {temp:g} C"
                                                                 for temp, value in temperatures) + ".", ""]
    return lines
