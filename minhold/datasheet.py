import json
import subprocess
from pathlib import Path

from . import blocks, crossings, kits, sizing


# the columns of signoff's spec/values.csv
VALUES = ("row", "where", "value", "unit", "netlist")


class DatasheetError(ValueError):
    pass


def _read(folder):
    folder = Path(folder)
    try:
        report = json.loads((folder / "report.json").read_text())
    except (FileNotFoundError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{folder}: no whole sign-off run to read ({error})") from None
    values = sizing.read_rows(folder / "spec" / "values.csv", VALUES, DatasheetError, "table of sign-off values")
    if "verdict" not in report or "spec" not in report.get("checks", {}):
        raise DatasheetError(f"{folder}/report.json holds no verdict or no spec check")
    return report, values


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=sizing.ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=sizing.ROOT,
                             capture_output=True, text=True)
    if head.returncode or changed.stdout.strip():
        return "a tree with uncommitted changes"
    return f"commit {head.stdout.strip()}"


def render(block, kit, folder, limits, crossing_values=None, crossing_config=None, notes_file=None, sized=None):
    report, values = _read(folder)
    sized = sized or sizing.load(sizing.path_of(block, kit), block)
    rows = {row["name"]: row for row in sizing.read_toml(limits, DatasheetError, "limits file")["spec"]}
    # the project's own rows stand in its configuration beside the included limits
    config = Path(limits).with_name(Path(limits).name.replace(".limits.toml", ".toml"))
    if config.exists():
        rows.update({row["name"]: row for row in sizing.read_toml(config, DatasheetError, "sign-off configuration")
                     .get("spec", [])})
    notes_file = notes_file or sizing.ROOT / "doc" / f"{block}_{kits.stem(kit)}_notes.rst"
    described = blocks.get(block)
    title = f"{described.TITLE} on {kit}"
    try:
        origin = described.origin(sized)
    except ValueError as problem:
        raise DatasheetError(str(problem)) from None
    lines = [f".. written by `minhold datasheet {block} --kit {kit}` from {sizing.shown(folder)}; "
             "run it again rather than edit this file", "",
             title, "=" * len(title), "", f"{described.SUMMARY} {origin}", "",
             f"The figures below were measured by ``signoff run signoff/{block}_{kits.stem(kit)}.toml`` (signoff "
             f"{report.get('version', 'of unknown version')}, verdict {report['verdict']}) on the sources of "
             f"{commit()}, " + ("on the netlist extracted from the layout unless a row says schematic."
                                if kits.get(kit).layout else "on the schematic, because the layout is a later release."),
             "",
             "Ports", "-----", "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Port", "     - Direction", "     - Function"]
    for port, direction, function in described.PORTS:
        lines += [f"   * - {port}", f"     - {direction}", f"     - {function}"]
    lines += ["", "Specification", "-------------", "", ".. list-table::", "   :header-rows: 1", "",
              "   * - Row", "     - Limit", "     - Condition", "     - Value", "     - Netlist"]
    for value in values:
        row = rows.get(value["row"])
        if row is None:
            raise DatasheetError(f"row {value['row']} is not in {limits}")
        limit = " to ".join(f"{row[key]:g}" for key in ("min", "max") if key in row)
        limit = (f"at least {row['min']:g}" if "max" not in row else f"at most {row['max']:g}" if "min" not in row
                 else limit) + (" (stretch)" if row.get("stretch") else "")
        lines += [f"   * - {row.get('about', row['name'])}", f"     - {limit} {value['unit']}".rstrip(),
                  f"     - {value['where']}", f"     - {float(value['value']):.4g} {value['unit']}".rstrip(),
                  f"     - {value['netlist']}"]
    inputs = getattr(described, "INPUTS", {})
    named = [row for row in dict.fromkeys(value["row"] for value in values) if row in inputs]
    if named:
        lines += ["", described.INPUTS_LEAD, ""]
        lines += [f"- {rows[row].get('about', row)}: {inputs[row]}." for row in named]
    stretch = [note for note in report["checks"]["spec"].get("notes", []) if note.startswith("stretch row")]
    if stretch:
        lines += ["", "Stretch rows gate nothing. The run printed:", ""] + [f"- {note}" for note in stretch]
    if described.CROSSINGS:
        lines += [""] + crossings.section(block, kit, crossing_values, crossing_config, limits)
    try:
        notes = Path(notes_file).read_text().strip().split("\n")
    except FileNotFoundError:
        raise DatasheetError(f"{notes_file}: no notes for the datasheet") from None
    # the notes file opens with a comment on where it goes, which the datasheet leaves out
    lines += notes[1:] if notes[0].startswith("..") else notes
    return "\n".join(lines) + "\n"


def write(block, kit, folder=None, out=None):
    folder = Path(folder or sizing.ROOT / "build" / "signoff" / f"{block}_{kits.stem(kit)}")
    out = Path(out or sizing.ROOT / "doc" / f"{block}_{kits.stem(kit)}.rst")
    limits = sizing.ROOT / "signoff" / f"{block}_{kits.stem(kit)}.limits.toml"
    out.write_text(render(block, kit, folder, limits))
    return out
