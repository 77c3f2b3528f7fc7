from pathlib import Path

from . import kits, sizing

GRID = 0.005


class NetlistError(ValueError):
    pass


def cells(text, where):
    """{cell: (ports, lines as words)} of the subcircuits of a netlist text, comments left out."""
    found, current = {}, None
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current or len(words) < 2:
                raise NetlistError(f"{where}: {line.strip()!r} opens a subcircuit inside {current or 'nothing named'}")
            current = words[1]
            found[current] = (words[2:], [])
        elif keyword == ".ends":
            if not current:
                raise NetlistError(f"{where}: .ends without a subcircuit")
            current = None
        elif current:
            found[current][1].append(words)
        else:
            raise NetlistError(f"{where}: {line.strip()!r} lies outside every subcircuit")
    if current:
        raise NetlistError(f"{where}: subcircuit {current} is not closed")
    return found


def is_device(words):
    return words[0][0] in "Xx" and words[-1].startswith("{")


def terminals(words):
    """Nets of one line: a device's before its generic name, an instance's before its cell, two for an element."""
    if words[0][0] in "Xx":
        return words[1:-2] if is_device(words) else words[1:-1]
    return words[1:3]


def flat(pool, cell, where):
    """The cell's lines with every instance of a pool cell replaced by that cell's devices, its ports mapped to the
    nets given and its inner nets kept by name, so that benches probe them as in the extracted layout."""
    if cell not in pool:
        raise NetlistError(f"{where}: no subcircuit {cell}")
    ports, lines = pool[cell]
    own = [words for words in lines if not (words[0][0] in "Xx" and words[-1] in pool)]
    taken = set(ports) | {net for words in own for net in terminals(words)}
    found = []
    for words in lines:
        if words not in own:
            inner_ports, _ = pool[words[-1]]
            given = terminals(words)
            if len(given) != len(inner_ports):
                raise NetlistError(f"{where}: {words[0]} gives {len(given)} nets to {words[-1]}, which has "
                                   f"{len(inner_ports)} ports")
            mapping = dict(zip(inner_ports, given))
            for inner in flat(pool, words[-1], where):
                if not is_device(inner):
                    raise NetlistError(f"{where}: {inner[0]} in {words[-1]} is not a generic device")
                nets = terminals(inner)
                clash = {net for net in nets if net not in mapping and net in taken}
                if clash:
                    raise NetlistError(f"{where}: net {sorted(clash)[0]} of {words[-1]} is also a net of {cell}")
                found.append([inner[0], *(mapping.get(net, net) for net in nets), *inner[-2:]])
            taken |= {net for inner in found for net in terminals(inner)}
        else:
            found.append(words)
    names = [words[0].lower() for words in found]
    if len(set(names)) != len(names):
        raise NetlistError(f"{where}: two lines of {cell} share a name")
    return found


def topology_cells(block):
    """{cell: (ports, lines as words)} of a block's topology."""
    return cells(sizing.topology(block).read_text(), sizing.shown(sizing.topology(block)))


def render(block, data, cell=None, around=None):
    """The block's cell, or another, with the kit's devices and the sizing's values in place of the generic names and
    with the topology's own cells drawn flat; around, a file of cells that wrap the topology's, replaces any of the
    same name."""
    kit = kits.get(data["kit"])
    devices = data["devices"]
    cell = cell or block
    pool = topology_cells(block)
    source = f"designs/{block}/{block}.spice"
    if around:
        pool.update(cells(Path(around).read_text(), sizing.shown(around)))
        source += f" and {sizing.shown(around)}"
    drawn = flat(pool, cell, source)
    lines = [f"* {cell} for {kit.name}, written by minhold netlist from {source}",
             f".subckt {cell} {' '.join(pool[cell][0])}"]
    for words in drawn:
        if is_device(words):
            generic, key = words[-2], words[-1][1:-1]
            if key not in devices:
                raise NetlistError(f"{source}: the sizing has no {key} for {words[0]}")
            device = kit.device(generic)
            sizes = dict(devices[key])
            if device.kind == "res":
                lines += segments(words, device, sizes)
                continue
            if device.kind == "bjt":
                lines += repeated(words, device, int(sizes["count"]))
                continue
            fields = device.fields.format(**{name: int(value) if name in sizing.WHOLE else value
                                             for name, value in sizes.items()})
            words = [*words[:-2], device.model, fields]
        lines.append(" ".join(words))
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def resistance(sizes, fit):
    """A resistor's value from its fit (ohms per um, fixed ohms of each segment's heads), as the netlist draws it."""
    per_um, fixed = fit
    return sizes["segments"] * (per_um * segment_length(sizes) + fixed)


def folded(ohms, fit, longest):
    """{l, segments} of a resistor of ohms with the least segment count whose segments stay within longest um."""
    per_um, fixed = fit
    for count in range(1, 1000):
        length = (ohms - count * fixed) / per_um
        if length <= 0:
            break
        if length <= count * longest:
            return {"l": round(length, 2), "segments": count}
    raise NetlistError(f"no resistor of {ohms:.4g} ohm has segments of at most {longest:g} um")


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


def repeated(words, device, count):
    """A bipolar device as count instances of the kit's unit in parallel, drawn apart as the layout places them."""
    name, nets = words[0], words[1:-2]
    suffix = (lambda index: f"_{index + 1}") if count > 1 else (lambda index: "")
    return [" ".join([f"{name}{suffix(index)}", *nets, device.model, device.fields]).rstrip() for index in range(count)]


def layout_dict(block, data):
    """The sizing as a Tcl dictionary for the Magic generator."""
    kit = kits.get(data["kit"])
    lines = [f"# {block} sizes for {kit.name}, written by minhold netlist from designs/{block}/{kit.stem}.toml",
             "set sizes [dict create]"]
    nets = connections(block)
    # a companion cell, such as the benches' load, is not part of the layout
    for name, generic in sizing.instances(block).items():
        if name not in nets:
            continue
        pairs = " ".join(f"{key} {value:g}" for key, value in data["devices"][name].items())
        lines.append(f"dict set sizes {name} [dict create device {kit.device(generic).model} {pairs} "
                     f"nets {{{' '.join(nets[name])}}}]")
    return "\n".join(lines) + "\n"


def companions(block):
    """Cells of the topology that no other cell holds, besides the block's own, such as a bench's load."""
    pool = topology_cells(block)
    held = {words[-1] for _, lines in pool.values() for words in lines if words[0][0] in "Xx" and words[-1] in pool}
    return [cell for cell in pool if cell != block and cell not in held]


def text(block, data):
    """The block's cell and its companion cells, as the netlist file holds them."""
    return "\n".join(render(block, data, cell) for cell in [block, *companions(block)])


def write(block, kit_name, out="build/netlist"):
    data = sizing.load(sizing.path_of(block, kit_name), block)
    folder = Path(out) / kits.stem(kit_name)
    folder.mkdir(parents=True, exist_ok=True)
    spice = folder / f"{block}.spice"
    spice.write_text(text(block, data))
    tcl = folder / f"{block}_sizes.tcl"
    tcl.write_text(layout_dict(block, data))
    return spice, tcl


def connections(block):
    """{device name: its nets in the block's cell, drawn flat}, as the layout has them."""
    pool = topology_cells(block)
    return {words[0][1:]: terminals(words) for words in flat(pool, block, block) if is_device(words)}


def ports(block):
    pool = topology_cells(block)
    if block not in pool:
        raise NetlistError(f"{sizing.shown(sizing.topology(block))}: no subcircuit {block}")
    return pool[block][0]
