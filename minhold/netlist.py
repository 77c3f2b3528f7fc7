import re
from pathlib import Path

from . import kits, sizing

GRID = 0.005


def render(block, data):
    """The topology with the kit's devices and the sizing's values in place of the generic names."""
    kit = kits.get(data["kit"])
    devices = data["devices"]
    lines = [f"* {block} for {kit.name}, written by minhold netlist from designs/{block}/{block}.spice"]
    for line in sizing.topology(block).read_text().split("\n"):
        words = line.split()
        if words and words[0][0] in "Xx" and words[-1].startswith("{"):
            name, generic = words[0][1:], words[-2]
            device = kit.device(generic)
            sizes = dict(devices[name])
            if device.kind == "res":
                lines += segments(words, device, sizes)
                continue
            fields = device.fields.format(**{key: int(value) if key in sizing.WHOLE else value for key, value in sizes.items()})
            line = " ".join(words[:-2] + [device.model, fields])
        elif line.startswith("*") and not line.startswith(".subckt"):
            continue
        lines.append(line)
    return "\n".join(lines).rstrip() + "\n"


def segment_length(sizes):
    """Length of one resistor segment (um), on the 5 nm grid of the layout."""
    return round(round(sizes["l"] / sizes["segments"] / GRID) * GRID, 3)


def segments(words, device, sizes):
    """A resistor as its drawn segments in series, each with its own heads, as the layout and its extraction have
    them."""
    name, first, last, body = words[0], words[1], words[2], words[3:-2]
    count = int(sizes["segments"])
    fields = device.fields.format(l=segment_length(sizes))
    nets = [first, *(f"{name[1:]}_{index}" for index in range(1, count)), last]
    suffix = (lambda index: f"_{index + 1}") if count > 1 else (lambda index: "")
    return [" ".join([f"{name}{suffix(index)}", nets[index], nets[index + 1], *body, device.model, fields])
            for index in range(count)]


def layout_dict(block, data):
    """The sizing as a Tcl dictionary for the Magic generator."""
    kit = kits.get(data["kit"])
    lines = [f"# {block} sizes for {kit.name}, written by minhold netlist from designs/{block}/{kit.name}.toml",
             "set sizes [dict create]"]
    nets = connections(block)
    for name, generic in sizing.instances(block).items():
        pairs = " ".join(f"{key} {value:g}" for key, value in data["devices"][name].items())
        lines.append(f"dict set sizes {name} [dict create device {kit.device(generic).model} {pairs} "
                     f"nets {{{' '.join(nets[name])}}}]")
    return "\n".join(lines) + "\n"


def write(block, kit_name, out="build/netlist"):
    data = sizing.load(sizing.path_of(block, kit_name), block)
    folder = Path(out) / kit_name
    folder.mkdir(parents=True, exist_ok=True)
    spice = folder / f"{block}.spice"
    spice.write_text(render(block, data))
    tcl = folder / f"{block}_sizes.tcl"
    tcl.write_text(layout_dict(block, data))
    return spice, tcl


def connections(block):
    """{device name: its nets in the topology's order}."""
    found = {}
    for line in sizing.topology(block).read_text().split("\n"):
        words = line.split()
        if words and words[0][0] in "Xx" and words[-1].startswith("{"):
            found[words[0][1:]] = words[1:-2]
    return found


def ports(block):
    found = re.search(r"(?m)^\.subckt\s+(\S+)\s+(.*)$", sizing.topology(block).read_text())
    return found[2].split()
