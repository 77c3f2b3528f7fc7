from pathlib import Path

from . import ngspice, sizing

READINGS = ("error_first", "error_last", "error_step")


def body(block, name, circuit):
    """A bench deck without its title line, after the circuit it instantiates."""
    path = sizing.ROOT / "benches" / block / f"{name}.sp"
    if not path.exists():
        raise ngspice.RunError(f"block {block} has no bench {name}")
    return circuit + "\n" + "\n".join(path.read_text().split("\n")[1:])


def capture_centre(circuit, kit, folder="build/runs/size"):
    """Centre of the capture bench's readings at tt and 3.3 V (mV), and the readings."""
    deck = ngspice.Deck("capture_centre", body("detector", "capture", circuit), ngspice.Corner("tt", "tt", 3.3, 27.0),
                        kit=kit, wants=("error_mv",))
    figures = ngspice.run([deck], folder)[0]
    found = {name: value for name, value in figures.items() if name.startswith(READINGS)}
    if len(found) < 2:
        raise ngspice.RunError(f"deck {deck.name}: the capture bench printed no readings")
    return (max(found.values()) + min(found.values())) / 2, found


def read_netlist(path):
    path = Path(path)
    if not path.exists():
        raise ngspice.RunError(f"no netlist at {path}")
    return path.read_text()
