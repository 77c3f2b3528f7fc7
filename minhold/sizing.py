import csv
import math
import re
import tomllib
from pathlib import Path

from . import kits

ROOT = Path(__file__).resolve().parent.parent
FIELDS = {"mos": ("w", "l", "nf"), "cap": ("w", "l", "m"), "res": ("l", "segments"), "bjt": ("count",)}
WHOLE = ("nf", "m", "segments", "count")


class SizingError(ValueError):
    pass


def is_number(value):
    """A finite int or float, and not a bool, as TOML gives it."""
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def topology(block):
    path = ROOT / "designs" / block / f"{block}.spice"
    if not path.exists():
        raise SizingError(f"block {block!r} has no topology at {path}")
    return path


def instances(block):
    """{device name: generic device} of the topology, in the order drawn."""
    found = {}
    for line in topology(block).read_text().split("\n"):
        words = line.split()
        if words and words[0][0] in "Xx" and words[-1].startswith("{"):
            found[words[0][1:]] = words[-2]
    return found


def path_of(block, kit):
    return ROOT / "designs" / block / f"{kits.stem(kit)}.toml"


def read_toml(path, error, what, hint=""):
    """A TOML file's tables; a missing or garbled file raises error, naming what it should have been."""
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise error(f"{path}: no {what}{hint}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as problem:
        raise error(f"{path}: not a {what} ({problem})") from None


def read_rows(path, fields, error, what, hint="", comments=0):
    """The rows of a CSV file with exactly the columns fields, after its first comments lines; a missing, empty or
    garbled file raises error, naming what it should have been."""
    try:
        with open(path, newline="") as handle:
            lines = handle.read().split("\n")[comments:]
    except FileNotFoundError:
        raise error(f"{path}: no {what}{hint}") from None
    rows = list(csv.DictReader(lines))
    if not rows or any(set(row) != set(fields) or None in row.values() for row in rows):
        raise error(f"{path}: {what} is empty or garbled")
    return rows


def shown(path):
    """A path as the project names it: from the root where it lies inside the project, else its last part."""
    path = Path(path).resolve()
    return path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else path.name


def header(path):
    """The comment lines that open a sizing file, without their marks."""
    found = []
    for line in Path(path).read_text().split("\n"):
        if not line.startswith("#"):
            break
        found.append(line[2:] if line.startswith("# ") else line[1:])
    return found


def load(path, block=None, derived=()):
    """Read a sizing file and check it against the topology and the kit's device limits; the devices named in derived,
    which the equations set from the others, may be missing."""
    path = Path(path)
    hint = ""
    known = kits.named(path.stem)
    if block and known and path == path_of(block, known.name):
        hint = f", run make size KIT={known.name} or minhold size {block} --kit {known.name}"
    data = read_toml(path, SizingError, "sizing file", hint)
    for key in ("block", "kit", "command", "devices"):
        if key not in data:
            raise SizingError(f"{path}: {key} is missing")
    if block and data["block"] != block:
        raise SizingError(f"{path}: sizes block {data['block']!r}, not {block!r}")
    kit = kits.get(data["kit"])
    devices = data["devices"]
    wanted = {name: generic for name, generic in instances(data["block"]).items()
              if name in devices or name not in derived}
    missing = [name for name in wanted if name not in devices]
    extra = [name for name in devices if name not in wanted]
    if missing or extra:
        raise SizingError(f"{path}: devices missing {missing or 'none'}, not in the topology {extra or 'none'}")
    for name, generic in wanted.items():
        check(name, devices[name], kit.device(generic), path)
    return data


def fingers(size, count):
    """A transistor drawn with count fingers of its own finger width."""
    return {"w": round(size["w"] / size["nf"] * count, 4), "l": size["l"], "nf": count}


def check(name, sizes, device, where="sizing"):
    fields = FIELDS[device.kind]
    if not isinstance(sizes, dict) or sorted(sizes) != sorted(fields):
        raise SizingError(f"{where}: {name} needs exactly {', '.join(fields)}")
    for key, value in sizes.items():
        whole = key in WHOLE
        if not is_number(value) or value <= 0:
            raise SizingError(f"{where}: {name}.{key} = {value!r} is not a positive number")
        if whole and value != int(value):
            raise SizingError(f"{where}: {name}.{key} = {value!r} is not a whole number")
    if device.kind == "mos":
        spans = {"l": sizes["l"], "finger": sizes["w"] / sizes["nf"]}
    elif device.kind == "cap":
        spans = {"l": sizes["l"], "w": sizes["w"]}
    elif device.kind == "bjt":
        spans = {"count": sizes["count"]}
    else:
        spans = {"segment": sizes["l"] / sizes["segments"]}
    for key, value in spans.items():
        low, high = device.limits[key]
        if not low <= value <= high:
            unit = "" if key == "count" else " um"
            raise SizingError(f"{where}: {name} {key} {value:g}{unit} lies outside {low:g} to {high:g}{unit} of "
                              f"{device.model}")


def dump(data):
    """TOML text of a sizing, devices in topology order."""
    lines = [f"# {line}" for line in data.get("header", [])]
    for key in ("block", "kit", "command"):
        lines.append(f"{key} = {_value(data[key])}")
    for table in ("point", "reference", "optimiser", "repair"):
        if data.get(table):
            lines += ["", f"[{table}]"] + [f"{key} = {_value(value)}" for key, value in data[table].items()]
    lines += ["", "[devices]"]
    for name in instances(data["block"]):
        sizes = ", ".join(f"{key} = {_value(value)}" for key, value in data["devices"][name].items())
        lines.append(f"{name} = {{{sizes}}}")
    return "\n".join(lines) + "\n"


def replace(path, data):
    """Writes a sizing in place of the file at path, only once the written text reads back as a valid sizing."""
    path = Path(path)
    trial = path.with_suffix(".trial")
    trial.write_text(dump(data))
    try:
        load(trial, data["block"])
    except SizingError:
        trial.unlink()
        raise
    trial.replace(path)
    return path


def _value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return str(value).lower()
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return f"{value:.10g}" if re.search(r"[.e]", f"{value:.10g}") else f"{value:.10g}.0"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {_value(item)}" for key, item in value.items()) + "}"
    raise SizingError(f"can't write {value!r} to a sizing file")
