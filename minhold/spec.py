import dataclasses
from pathlib import Path

from . import kits, ngspice, sizing


class SpecError(ValueError):
    pass


def configuration(block, kit):
    return sizing.ROOT / "signoff" / f"{block}_{kits.stem(kit)}.toml"


def crossings(block, kit):
    return sizing.ROOT / "signoff" / f"{block}_{kits.stem(kit)}_crossings.toml"


def _tables(path, seen=()):
    """Every table of a sign-off configuration and the files it includes, the included ones first."""
    path = Path(path)
    if path in seen:
        raise SpecError(f"{path} includes itself")
    data = sizing.read_toml(path, SpecError, "sign-off configuration")
    found = []
    include = data.get("include")
    for name in [include] if isinstance(include, str) else include or []:
        found += _tables(sizing.ROOT / name, (*seen, path))
    return found + [data]


def corners(path):
    """{name: Corner} of a configuration, in the order given."""
    found = {}
    for data in _tables(path):
        for table in data.get("corner", []):
            try:
                corner = ngspice.Corner(table["name"], table["process"], float(table["vdd"]), float(table["temp"]),
                                        table.get("res", "typ"), table.get("cap", "typ"))
            except (KeyError, TypeError, ValueError):
                raise SpecError(f"{path}: corner {table.get('name', '?')} is garbled") from None
            if corner.name in found:
                raise SpecError(f"{path}: corner {corner.name} is given twice")
            found[corner.name] = corner
    if not found:
        raise SpecError(f"{path}: no corners")
    return found


def rows(path):
    """{name: row} of the specification rows of a configuration."""
    found = {}
    for data in _tables(path):
        for table in data.get("spec", []):
            if "name" not in table or "figure" not in table:
                raise SpecError(f"{path}: a specification row has no name or figure")
            found[table["name"]] = table
    return found


def bound(row, key):
    """A row's min or max as a number; a row without it raises."""
    value = row.get(key)
    if not sizing.is_number(value):
        raise SpecError(f"row {row.get('name')} has no {key}")
    return float(value)


def sign_off_corners(block, kit):
    """The corners of a block's sign-off configuration, tt and both extremes, in its order."""
    return list(corners(configuration(block, kit)).values())


def at(corner, row):
    """The corner with the supply and temperature of a row's at table in place."""
    settings = row.get("at", {})
    return dataclasses.replace(corner, vdd=float(settings.get("vdd", corner.vdd)),
                               temp=float(settings.get("temp", corner.temp)))
