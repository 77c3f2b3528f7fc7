import math
import os
import re
import shutil
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import kits

GMIN = 1e-15
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER}|\S+)\s*$")
FAILED = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!|(\w+)\s*=\s*failed\s*$)", re.I)
# the log lines that signoff also takes as a voided run
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|Message: .*(failed to|cannot open|mismatched)|^Too (few|many) parameters for subcircuit")


class RunError(RuntimeError):
    pass


class MeasureError(RunError):
    """A run that finished cleanly but left a figure without a value."""


@dataclass
class Corner:
    name: str = "tt"
    process: str = "tt"
    vdd: float = 3.3
    temp: float = 27.0
    res: str = "typ"
    cap: str = "typ"


@dataclass
class Deck:
    """One ngspice run: the circuit and control text, without models, temperature or supply."""

    name: str
    body: str
    corner: Corner = field(default_factory=Corner)
    kit: str = "sky130"
    seed: int = None
    params: dict = field(default_factory=dict)
    wants: tuple = ()
    timeout: float = 120.0


def header(deck):
    kit = kits.get(deck.kit)
    corner = deck.corner
    lines = kit.models(corner.process, corner.res, corner.cap, mismatch=deck.seed is not None)
    lines += [f".option seed={deck.seed or 1} gmin={GMIN:g}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    lines += [f".param {name}={value:g}" if isinstance(value, (int, float)) else f".param {name}={value}"
              for name, value in deck.params.items()]
    return "\n".join(lines) + "\n"


def values(text):
    """{name: last value} of the 'name = number' lines, and the names whose measure failed."""
    found, failed = {}, []
    for line in text.split("\n"):
        if match := FAILED.match(line):
            failed.append((match[1] or match[2] or match[3]).lower())
        elif match := VALUE.match(line):
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                found[match[1].lower()] = math.nan
    return found, failed


def errors(text):
    return [line.strip() for line in text.split("\n") if ERROR.search(line) and not FAILED.match(line)]


def run_one(deck, folder):
    folder = Path(folder) / deck.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    kit = kits.get(deck.kit)
    (folder / ".spiceinit").write_text("\n".join(("set num_threads=1", "set numdgt=10", *kit.spiceinit)) + "\n")
    path = folder / f"{deck.name}.sp"
    path.write_text(f"* {deck.name} at {deck.corner.name}\n{header(deck)}{deck.body.strip()}\n.end\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1", PDK=kit.pdk)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=deck.timeout)
    except subprocess.TimeoutExpired:
        raise RunError(f"deck {path}: no result after {deck.timeout:g} s") from None
    except FileNotFoundError:
        raise RunError(f"deck {path}: ngspice is not installed") from None
    text = done.stdout + done.stderr
    (folder / f"{deck.name}.log").write_text(text)
    found = errors(text)
    if found:
        raise RunError(f"deck {path}: {found[0]}")
    if done.returncode:
        raise RunError(f"deck {path}: ngspice exit code {done.returncode}")
    figures, failed = values(text)
    if failed:
        raise MeasureError(f"deck {path}: measure {failed[0]} failed")
    for name in deck.wants:
        if name not in figures:
            raise MeasureError(f"deck {path}: no figure {name}")
        if not math.isfinite(figures[name]):
            raise MeasureError(f"deck {path}: {name} is not a finite number")
    return figures


def run(decks, folder="build/runs", workers=None, keep_errors=False, progress=None):
    """Figures of each deck, in order; one ngspice process a deck, at most one a core that this process may use.

    With keep_errors, a deck that fails gives its RunError in its place and the others still run. progress, where
    given, receives a line as each deck finishes."""
    decks = list(decks)
    names = [deck.name for deck in decks]
    if len(set(names)) != len(names):
        raise RunError("two decks of one batch share a name, and so a run folder")
    workers = max(1, min(workers or len(os.sched_getaffinity(0)), len(decks) or 1))
    lock = threading.Lock()
    finished = []

    def one(deck):
        try:
            found = run_one(deck, folder)
        except RunError as error:
            if not keep_errors:
                raise
            found = error
        if progress:
            with lock:
                finished.append(deck.name)
                state = "failed" if isinstance(found, RunError) else "done"
                progress(f"{deck.name}: {state}, {len(finished)} of {len(decks)} decks")
        return found

    with ThreadPoolExecutor(workers) as pool:
        return list(pool.map(one, decks))
