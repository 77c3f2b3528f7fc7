from ... import sizing
from ...area import AreaError

# guard ring blocks of layout/sky130/detector.tcl, devices side by side
RINGS = {
    "pmos": ("MP3", "MP4", "MP1", "MP2"),
    "mirror": ("MN6", "MN5", "MN4"),
    "pullup": ("MN7",),
    "pair": ("MN1", "MN2"),
}
EDGES = {"nwell": 0.475, "psub": 0.145}
CLEARANCE = 1.4
WELL_MARGIN = 2 * (1.8 + 0.55)
CAP_GAP = 1.0

# the packer leaves a little of its shelves empty, and the channels and the spine add a nearly fixed area; both
# were fitted by least squares to the Magic layouts of the 150 distinct sizings that the three studies of the
# reference run of commit 3f59373 drew, which they meet within 11.3 % (two beyond 10 %). The 252 distinct sizings of
# the reference run of commit 2e85a76, with the high poly resistor in 30 segments, they meet within 19.4 %, 23 of
# them beyond 10 %, mostly where a prime finger count folds a mirror into one tall column; a refit on those gave
# 18.2 % with 13 beyond 10 % and was not taken, because it lost the growth of a doubled mirror
FILL = 0.983
ROUTING = 2850.0


def _fields(sizes, name, keys, whole=()):
    size = sizes.get(name) if isinstance(sizes, dict) else None
    if not isinstance(size, dict):
        raise AreaError(f"sizing has no {name}")
    values = {}
    for key in keys:
        value = size.get(key)
        if not sizing.is_number(value) or value <= 0:
            raise AreaError(f"sizing: {name}.{key} = {value!r} is not a positive number")
        if key in whole and value != int(value):
            raise AreaError(f"sizing: {name}.{key} = {value!r} is not a whole number")
        values[key] = int(value) if key in whole else float(value)
    return values


def cell(size, rows):
    """Width and height of a kit mos cell with nf/rows fingers in each of its rows."""
    return 1.34 + size["nf"] / rows * (size["l"] + 0.29), 0.85 + rows * (size["w"] / size["nf"] + 0.8)


def folded(size):
    """The fold of a mos closest to square."""
    shapes = [cell(size, rows) for rows in range(1, size["nf"] + 1) if size["nf"] % rows == 0]
    return min(shapes, key=lambda shape: max(shape) / min(shape))


def outlines(sizes):
    """{block: (width, height)} in um, each width with the clearance to its neighbour."""
    found = {}

    # guard ring rows
    for block, names in RINGS.items():
        edge = EDGES["nwell" if names[0].startswith("MP") else "psub"]
        shapes = [folded(_fields(sizes, name, ("w", "l", "nf"), ("nf",))) for name in names]
        width = 2 * edge - 0.05 + sum(width + 0.05 for width, _ in shapes)
        found[block] = (width + CLEARANCE, max(height for _, height in shapes) + 2 * edge)

    # follower in deep n-well
    width, height = folded(_fields(sizes, "MN3", ("w", "l", "nf"), ("nf",)))
    found["follower"] = (width + WELL_MARGIN + CLEARANCE, height + WELL_MARGIN)

    # resistor segments: the bias resistor and RZ, each a block of its own
    for name, block in (("R", "bias"), ("RZ", "damping")):
        resistor = _fields(sizes, name, ("l", "segments"), ("segments",))
        width = 0.65 + 0.83 * resistor["segments"] + 1.2 + 0.145
        found[block] = (width + CLEARANCE, resistor["l"] / resistor["segments"] + 5.29 + 0.29)

    # mim units with their gaps
    capacitor = _fields(sizes, "C", ("w", "l", "m"), ("m",))
    found["capacitor"] = (capacitor["m"] * (capacitor["w"] + 1.86 + CAP_GAP), capacitor["l"] + 0.4 + CAP_GAP)
    return found


def estimate(sizes):
    """Bounding box area (um^2) that the layout script will draw for the sizing."""
    blocks = sum(width * height for width, height in outlines(sizes).values())
    return blocks / FILL + ROUTING
