import math
import re
from dataclasses import dataclass

import numpy

from ... import benches, kits, ngspice, spec

# bias resistor length factors, for about -10 %, 0 and +10 % of current
VARIANTS = (("minus", 1 / 0.9), ("nominal", 1.0), ("plus", 1 / 1.1))
JOBS = 4
LENGTH = re.compile(r"(?<=\s)([lL]\s*=\s*)(\S+)")
NUMBER = re.compile(rf"^{ngspice.NUMBER}$")


class SlopeError(ValueError):
    pass


@dataclass(frozen=True)
class Slope:
    corner: str
    currents: tuple
    centres: tuple
    slope: float

    @property
    def points(self):
        return log_points(self.currents, self.centres)


def corners(kit):
    return tuple(spec.sign_off_corners("detector", kit))


def scaled(netlist_text, factor, kit):
    """The netlist with the length of every bias resistor segment multiplied by factor, and nothing else changed."""
    if not (isinstance(factor, (int, float)) and math.isfinite(factor) and factor > 0):
        raise SlopeError(f"length factor {factor!r} is not a positive number")
    device = kits.get(kit).device("hires")
    model = device.model.lower()
    # the kit's unit after each length, such as SG13G2's u
    unit = re.search(r"l=\{l:g\}(\S*)", device.fields)[1]
    lines = netlist_text.split("\n")
    found = 0

    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0][0] not in "Xx" or model not in (word.lower() for word in words):
            continue
        found += 1
        lengths = LENGTH.findall(line)
        if len(lengths) != 1:
            raise SlopeError(f"resistor {words[0]}: {len(lengths)} l= fields on its line, not one")
        value = lengths[0][1]
        number = value.removesuffix(unit)
        if not value.endswith(unit) or not NUMBER.match(number) or not float(number) > 0:
            raise SlopeError(f"resistor {words[0]}: l={value} is not a positive number")
        lines[index] = LENGTH.sub(lambda match: f"{match[1]}{float(number) * factor:.9g}{unit}", line)

    if not found:
        raise SlopeError(f"no {model} in the netlist")
    return "\n".join(lines)


def supply(figures, where):
    current = figures.get("idd_ua")
    if current is None:
        raise ngspice.RunError(f"deck {where}: no figure idd_ua")
    if not (math.isfinite(current) and current > 0):
        raise SlopeError(f"deck {where}: supply current {current:g} uA is not a positive number")
    return current


def least_squares(points):
    """Slope of y against x over (x, y) points."""
    points = list(points)
    if len(points) < 2:
        raise SlopeError(f"{len(points)} points give no slope")
    if len({x for x, _ in points}) < 2:
        raise SlopeError("the points share the same x and give no slope")
    return float(numpy.polyfit([x for x, _ in points], [y for _, y in points], 1)[0])


def log_points(currents, centres):
    """(ln I in A, centre in V) from currents in uA and centres in mV."""
    return tuple((math.log(current * 1e-6), centre / 1000) for current, centre in zip(currents, centres))


def judge(corner, currents, centres):
    """The slope of one corner from its currents (uA) and centres (mV), in the order of VARIANTS."""
    if not len(currents) == len(centres) == len(VARIANTS):
        raise SlopeError(f"corner {corner}: {len(currents)} currents and {len(centres)} centres, not {len(VARIANTS)} of each")
    for index in range(1, len(VARIANTS)):
        if not currents[index] > currents[index - 1]:
            raise SlopeError(f"corner {corner}: supply current {currents[index]:g} uA at {VARIANTS[index][0]} does not "
                             f"rise above {currents[index - 1]:g} uA at {VARIANTS[index - 1][0]}, though the bias "
                             "resistor is shorter")
    return Slope(corner, tuple(currents), tuple(centres), least_squares(log_points(currents, centres)))


def chosen(kit, at=None):
    """The kit's sign-off corners named in at, or all of them."""
    known = {corner.name: corner for corner in corners(kit)}
    unknown = [name for name in at or () if name not in known]
    if unknown:
        raise SlopeError(f"no sign-off corner {unknown[0]!r}: the corners are {', '.join(known)}")
    return [corner for name, corner in known.items() if not at or name in at]


def decks(netlist_text, kit, at=None):
    """Capture and supply decks of every corner and variant, each named by both."""
    found = []
    for variant, factor in VARIANTS:
        circuit = scaled(netlist_text, factor, kit)
        for corner in chosen(kit, at):
            name = f"{corner.name}_{variant}"
            found.append(ngspice.Deck(f"{name}_capture", benches.body("detector", "capture", circuit), corner, kit=kit,
                                      wants=("error_mv",)))
            found.append(ngspice.Deck(f"{name}_supply", benches.body("detector", "supply", circuit), corner, kit=kit,
                                      wants=("idd_ua",)))
    return found


def measure(netlist_text, kit, folder="build/runs/slope", workers=None, at=None, progress=None):
    """{corner: Slope} of the held error against ln of the bias current, from a sweep of the bias resistor."""
    runs = decks(netlist_text, kit, at)
    figures = dict(zip((deck.name for deck in runs), ngspice.run(runs, folder, workers or JOBS, progress=progress)))

    # every current of the block is mirrored from the resistor's, so the supply current stands for it
    found = {}
    for corner in chosen(kit, at):
        currents, centres = [], []
        for variant, _ in VARIANTS:
            name = f"{corner.name}_{variant}"
            centres.append(benches.readings_centre(figures[f"{name}_capture"], f"{name}_capture")[0])
            currents.append(supply(figures[f"{name}_supply"], f"{name}_supply"))
        found[corner.name] = judge(corner.name, currents, centres)
    return found
