import math
from pathlib import Path

from . import kits, ngspice, sizing

# the capture bench's readings of pulses at the slope, whose centre the sizing aims, and of its fast edges
READINGS = ("error_first", "error_last", "error_step")
EDGES = ("error_edge",)


def body(block, name, circuit):
    """A bench deck without its title line, after the circuit it instantiates."""
    path = sizing.ROOT / "benches" / block / f"{name}.sp"
    if not path.exists():
        raise ngspice.RunError(f"block {block} has no bench {name}")
    return circuit + "\n" + "\n".join(path.read_text().split("\n")[1:])


def readings_centre(figures, where):
    """Centre of a capture run's readings (mV), halfway between the highest and the lowest, and the readings."""
    found = {name: value for name, value in figures.items() if name.startswith(READINGS)}
    if len(found) < 2:
        raise ngspice.RunError(f"deck {where}: the capture bench printed no readings")
    if not all(math.isfinite(value) for value in found.values()):
        raise ngspice.RunError(f"deck {where}: a capture reading is not a finite number")
    return (max(found.values()) + min(found.values())) / 2, found


def every_reading(figures, where):
    """{name: value} of every capture reading (mV), the fast edges' with those of the pulses at the slope."""
    _, found = readings_centre(figures, where)
    edges = {name: value for name, value in figures.items() if name.startswith(EDGES)}
    if not all(math.isfinite(value) for value in edges.values()):
        raise ngspice.RunError(f"deck {where}: a capture reading is not a finite number")
    return dict(found, **edges)


def read_netlist(path):
    path = Path(path)
    if not path.exists():
        raise ngspice.RunError(f"no netlist at {path}")
    return path.read_text()
