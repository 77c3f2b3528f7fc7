import math
import re
from pathlib import Path

from . import kits
from .devices import FitError

# kit files that hold the resistors' cards, under libs.tech/combined
RESISTOR_FILES = ("continuous/models_resistors.spice", "rescap/sky130_fd_pr__model__res.model.spice")
# a term of a parameter that carries one of these switches is zero at a plain corner, and is not read further
MONTE_CARLO = ("mc_mm_switch", "mc_pr_switch", "process_mc_factor")
# ngspice reads a card that names no reference temperature at its option tnom, 27 C
NOMINAL = 27.0
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
TOKEN = re.compile(r"\s*(?:((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?(?![\w.])|([a-z_]\w*)|([-+*/(),]))")
PAIR = re.compile(r"(?<![\w.])([a-z_]\w*)\s*=(?!=)")
TEMPER = re.compile(r"\(1\+(\w+)\*\(temper-(\w+)\)\+(\w+)\*\(temper-\2\)\*\(temper-\2\)\)")


def resistor_coefficients(kit, device, corner="typ"):
    """tc1, tc2 and reference temperature (C) of the card that carries a kit resistor's body, at a passive corner."""
    try:
        kit.passive(corner)
    except kits.KitError as error:
        raise FitError(str(error)) from None
    if kit.name == "ihp-sg13g2":
        return _r3_card(kit, device)
    try:
        lines = kit.models("tt", corner, corner)
        folder = kit.root / "libs.tech/combined"
    except kits.KitError as error:
        raise FitError(str(error)) from None

    # the corner's own switches and sheet resistances, then the resistor cards
    texts = {}
    for line in lines:
        if line.lower().startswith(".param"):
            texts.update(_pairs(line.lower()[len(".param"):])[0])
    files = [Path(line.split()[1]) for line in lines
             if line.startswith(".include") and Path(line.split()[1]).name.startswith("parameters_res_")]
    models, circuits = {}, {}
    for path in files + [folder / name for name in RESISTOR_FILES]:
        _read_library(path, texts, models, circuits)
    scope = _Scope(texts)

    # a subcircuit that only wraps another is followed to the one that holds the body; the wrapper's fields are not
    # passed down, so a coefficient is read at the inner subcircuit's own defaults
    name, seen = device.lower(), set()
    while name in circuits and name not in seen:
        seen.add(name)
        header, body = circuits[name]
        local = _Scope(_pairs(header)[0], scope)
        for line in body:
            if line.startswith(".param"):
                local.texts.update(_pairs(line[len(".param"):])[0])
        cards = {line.split()[1]: line for line in body if line.startswith(".model") and len(line.split()) > 1}
        resistors = [line for line in body if line.startswith("r")]
        bodies = [line for line in resistors if line.split()[0] == "rbody"] or resistors
        if len(bodies) == 1:
            return _body(bodies[0], local, {**models, **cards}, f"{device}: subcircuit {name}")
        calls = [line for line in body if line.startswith("x")]
        if bodies or len(calls) != 1:
            raise FitError(f"{device}: subcircuit {name} has no single resistor body")
        name = _pairs(calls[0])[1][-1]
    if name in models:
        return _card(models[name], scope, device)
    raise FitError(f"{device}: no resistor of that name in kit {kit.name}")


# the kit's resistors are subcircuits around one r3_cmc card each, with plain numbers for tc1 and tc2
R3_FILE = "libs.tech/ngspice/models/resistors_mod.lib"


def _r3_card(kit, device):
    path = kit.root / R3_FILE
    if not path.exists():
        raise FitError(f"{path} is missing")
    text = path.read_text(errors="replace").lower()
    body = re.search(rf"^\.subckt\s+{re.escape(device.lower())}\s(.*?)^\.ends", text, re.S | re.M)
    if not body:
        raise FitError(f"{device}: no resistor of that name in kit {kit.name}")
    card = re.search(r"^\.model\s+\S+\s+r3_cmc\s*$((?:\s*^\+.*$)*)", body[1], re.M)
    if not card:
        raise FitError(f"{device}: subcircuit {device} has no r3_cmc card")
    found = {}
    for line in card[1].split("\n"):
        if match := re.match(r"\s*\+\s*(tc1|tc2|tnom)\s*=\s*([-+0-9.e]+)\s*(?:;.*)?$", line):
            found[match[1]] = float(match[2])
    if "tc1" not in found or "tc2" not in found:
        raise FitError(f"{device}: its r3_cmc card gives no tc1 and tc2")
    return found["tc1"], found["tc2"], found.get("tnom", NOMINAL)


def _read_library(path, texts, models, circuits):
    """Global parameters, models and subcircuits of one SPICE file, in lower case, comments dropped."""
    if not path.exists():
        raise FitError(f"{path} is missing")
    lines = []
    for line in path.read_text(errors="replace").lower().split("\n"):
        line = line.split(";")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    circuit = None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt" and len(words) > 1:
            circuit = circuits[words[1]] = (line, [])
        elif words[0] == ".ends":
            circuit = None
        elif circuit:
            circuit[1].append(line)
        elif words[0] == ".param":
            texts.update(_pairs(line[len(".param"):])[0])
        elif words[0] == ".model" and len(words) > 1:
            models[words[1]] = line


def _pairs(text):
    """{name: expression} of a card's name = value pairs, and the words ahead of them."""
    starts = [match for match in PAIR.finditer(text) if not _depth(text[:match.start()])]
    pairs = {match[1]: text[match.end():after.start() if after else len(text)].strip()
             for match, after in zip(starts, starts[1:] + [None])}
    return pairs, text[:starts[0].start() if starts else len(text)].split()


def _depth(text):
    return text.count("(") + text.count("{") - text.count(")") - text.count("}")


def _body(line, scope, models, where):
    pairs, words = _pairs(line)
    if "tc1" in pairs or len(words) < 4:
        return _card(line, scope, where)
    if words[3] not in models:
        raise FitError(f"{where}: no model card {words[3]} for {words[0]}")
    return _card(models[words[3]], scope, where)


def _card(line, scope, where):
    """tc1, tc2 and reference temperature of a model card or an element with its own coefficients."""
    pairs, words = _pairs(line)
    card = words[1] if words[0] == ".model" else words[0]
    where = f"{where}: card {card}"
    if "tc1" in pairs:
        reference = next((pairs[key] for key in ("tnom", "tref") if key in pairs), None)
        return (_value(pairs["tc1"], scope, f"{where}: tc1"), _value(pairs.get("tc2", "0"), scope, f"{where}: tc2"),
                NOMINAL if reference is None else _value(reference, scope, f"{where}: reference temperature"))

    # a behavioural body carries its coefficients as a polynomial in temper
    found = TEMPER.search(re.sub(r"\s", "", pairs.get("r", "")))
    if words[0] == ".model" or not found:
        raise FitError(f"{where} has no tc1")
    return tuple(_value(found[group], scope, f"{where}: {found[group]}") for group in (1, 3, 2))


class _Scope:
    def __init__(self, texts, outer=None):
        self.texts, self.outer, self.values, self.open = texts, outer, {}, set()

    def value(self, name, where):
        scope = self
        while scope is not None and name not in scope.texts:
            scope = scope.outer
        if scope is None:
            raise FitError(f"{where}: unknown parameter {name}")
        if name not in scope.values:
            if name in scope.open:
                raise FitError(f"{where}: parameter {name} refers to itself")
            scope.open.add(name)
            scope.values[name] = _value(scope.texts[name], scope, f"{where}: {name}")
            scope.open.discard(name)
        return scope.values[name]


def _value(text, scope, where):
    """Value of a parameter expression: numbers, + - * /, parentheses and named parameters only."""
    value = _evaluate(_parse(text, where), scope, where)
    if not math.isfinite(value):
        raise FitError(f"{where}: {text!r} is not a finite number")
    return value


def _parse(text, where):
    plain = text.lower().replace('"', "").replace("'", "").replace("{", "(").replace("}", ")")
    tokens, position = [], 0
    while plain[position:].strip():
        match = TOKEN.match(plain, position)
        if not match:
            raise FitError(f"{where}: cannot read {plain[position:].strip()!r}")
        if match[1]:
            tokens.append(("number", float(match[1]) * SCALES.get(match[2], 1.0)))
        else:
            tokens.append(("name", match[3]) if match[3] else (match[4], None))
        position = match.end()
    tokens.append((None, None))
    at = 0

    def take(*kinds):
        nonlocal at
        if tokens[at][0] not in kinds:
            raise FitError(f"{where}: cannot read {text.strip()!r}")
        at += 1
        return tokens[at - 1]

    def total():
        terms = [("+", product())]
        while tokens[at][0] in ("+", "-"):
            terms.append((take("+", "-")[0], product()))
        return ("sum", terms)

    def product():
        factors = [("*", unary())]
        while tokens[at][0] in ("*", "/"):
            factors.append((take("*", "/")[0], unary()))
        return ("product", factors)

    def unary():
        kind, value = take("+", "-", "number", "name", "(")
        if kind in ("+", "-"):
            inner = unary()
            return ("sum", [(kind, inner)])
        if kind == "(":
            inner = total()
            take(")")
            return inner
        if kind == "name" and tokens[at][0] == "(":
            take("(")
            if tokens[at][0] != ")":
                total()
                while tokens[at][0] == ",":
                    take(",")
                    total()
            take(")")
            return ("call", value)
        return (kind, value)

    tree = total()
    take(None)
    return tree


def _evaluate(node, scope, where):
    kind, value = node
    if kind == "number":
        return value
    if kind == "name":
        return scope.value(value, where)
    if kind == "call":
        raise FitError(f"{where}: cannot read the function {value}")
    if kind == "sum":
        return sum(-_evaluate(term, scope, where) if sign == "-" else _evaluate(term, scope, where)
                   for sign, term in value)
    if any(factor == ("name", switch) for _, factor in value for switch in MONTE_CARLO):
        return 0.0
    result = 1.0
    for operator, factor in value:
        number = _evaluate(factor, scope, where)
        if operator == "/" and number == 0:
            raise FitError(f"{where}: division by zero")
        result = result / number if operator == "/" else result * number
    return result
