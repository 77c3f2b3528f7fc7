import copy
import csv
import os
import subprocess

import klayout.db
import pytest

from minhold import area, netlist, sizing
from minhold.blocks.detector import area as layout_area

ROOT = sizing.ROOT
KIT = "sky130"
TOLERANCE = 0.10


def committed():
    return sizing.load(sizing.path_of("detector", KIT), "detector")


def doubled(devices):
    return {
        "committed": {},
        "four capacitor units": {"C": {"m": 2 * devices["C"]["m"]}},
        "mirror twice as wide": {name: {"w": 2 * devices[name]["w"]} for name in ("MN4", "MN5", "MN6")},
        "trial 83 of the two-objective study": trial_sizes("both", 83),
    }


def trial_sizes(study, number):
    """The sizes of one trial of the committed trials file."""
    lines = (ROOT / "doc" / "optimiser_sky130_trials.csv").read_text().split("\n")[1:]
    row, = [row for row in csv.DictReader(lines) if (row["study"], row["trial"]) == (study, str(number))]
    sizes = {}
    for key, value in row.items():
        name, _, field = key.rpartition("_")
        if name in committed()["devices"] and value:
            sizes.setdefault(name, {})[field] = int(value) if field in sizing.WHOLE else float(value)
    return sizes


def magic(sizes, gds):
    rcfile = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/magic/sky130A.magicrc")
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, "layout/sky130/detector.tcl"],
                          cwd=ROOT, env=dict(os.environ, SIZES=str(sizes), GDS=str(gds)),
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return gds


def within(estimate, drawn):
    return abs(estimate / drawn - 1) <= TOLERANCE


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    data = committed()
    found = {}
    for case, changes in doubled(data["devices"]).items():
        folder = tmp_path_factory.mktemp("layout")
        if changes:
            changed = copy.deepcopy(data)
            for name, fields in changes.items():
                changed["devices"][name].update(fields)
            sizes = folder / KIT / "detector_sizes.tcl"
            sizes.parent.mkdir()
            sizes.write_text(netlist.layout_dict("detector", changed))
        else:
            changed = data
            _, sizes = netlist.write("detector", KIT, folder)
        gds = magic(sizes, folder / "detector.gds")
        found[case] = (layout_area.estimate(changed["devices"]), area.drawn(gds, "detector"))
    return found


def gds_file(path, boxes, cell="detector"):
    layout = klayout.db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    child = layout.create_cell("unit")
    layer = layout.layer(68, 20)
    for box in boxes:
        child.shapes(layer).insert(klayout.db.DBox(*box))
    top.insert(klayout.db.DCellInstArray(child.cell_index(), klayout.db.DTrans(klayout.db.DVector(5.0, -2.0))))
    layout.write(str(path))
    return path


# estimate against the drawn layout

# listed miss: a prime finger count folds the mirror into one tall column, and the estimate, which adds block
# outlines, misses the space left beside it
PRIME_MIRROR = pytest.param("trial 83 of the two-objective study", marks=pytest.mark.xfail(
    strict=True, reason="a mirror of a prime finger count folds into one column, whose empty side the estimate misses"))


# listed miss: with RZ's block packed beside the pair, the committed sizing with its mirror twice as wide draws
# 14272 um^2 against an estimate of 12504 um^2, 12.4 % short, where the outlines leave a shelf part empty
WIDE_MIRROR = pytest.param("mirror twice as wide", marks=pytest.mark.xfail(
    strict=True, reason="with RZ packed beside the pair, the doubled mirror leaves part of a shelf empty, which the "
                        "estimate of block outlines misses by 12.4 %"))


@pytest.mark.parametrize("case", ["committed", "four capacitor units", WIDE_MIRROR, PRIME_MIRROR])
def test_estimate_meets_layout(layouts, case):
    estimate, drawn = layouts[case]
    assert within(estimate, drawn), f"{case}: estimate {estimate:.0f} um^2, drawn {drawn:.0f} um^2"


# listed miss: the same doubled mirror grows the drawn area by 48 % and the estimate by 33 %
WIDE_MIRROR_GROWTH = pytest.param("mirror twice as wide", marks=pytest.mark.xfail(
    strict=True, reason="with RZ packed beside the pair, the doubled mirror grows the drawing by 48 % and the "
                        "estimate by 33 %"))


@pytest.mark.parametrize("case", ["four capacitor units", WIDE_MIRROR_GROWTH])
def test_estimate_follows_change(layouts, case):
    estimate, drawn = layouts[case]
    base_estimate, base_drawn = layouts["committed"]
    assert drawn / base_drawn > 1 + TOLERANCE
    assert within(estimate / base_estimate, drawn / base_drawn)


def test_tolerance_edges():
    assert within(1.0999, 1.0) and within(0.9001, 1.0)
    assert not within(1.1001, 1.0) and not within(0.8999, 1.0)
    assert not within(2.0, 1.0) and not within(0.5, 1.0)


# estimate rules

def test_fold_closest_to_square():
    long_fingers = {"w": 4.0, "l": 4.0, "nf": 4}
    wide_fingers = {"w": 80.0, "l": 0.5, "nf": 4}
    assert layout_area.folded(long_fingers) == layout_area.cell(long_fingers, 4)
    assert layout_area.folded(wide_fingers) == layout_area.cell(wide_fingers, 1)


def test_ring_takes_tallest_member():
    devices = copy.deepcopy(committed()["devices"])

    # the three mirror devices alike, so that a wider MN4 and a wider MN6 must give the same ring
    devices["MN4"] = dict(devices["MN5"])
    devices["MN6"] = dict(devices["MN5"])
    outlines = {}
    for name in ("MN4", "MN6"):
        changed = copy.deepcopy(devices)
        changed[name]["w"] *= 4
        outlines[name] = layout_area.outlines(changed)["mirror"]
    assert outlines["MN4"] == pytest.approx(outlines["MN6"])
    assert outlines["MN4"][1] > layout_area.outlines(devices)["mirror"][1]


def test_estimate_grows_with_each_group():
    devices = committed()["devices"]
    base = layout_area.estimate(devices)
    for name, key in (("MN1", "w"), ("MP3", "l"), ("MN3", "w"), ("R", "l"), ("RZ", "l"), ("C", "m")):
        changed = copy.deepcopy(devices)
        changed[name][key] *= 2
        assert layout_area.estimate(changed) > base, name


@pytest.mark.parametrize("name, key, value", [
    ("MN1", "w", 0.0), ("MN1", "w", -1.0), ("MN1", "w", float("nan")), ("MN1", "w", float("inf")),
    ("MN1", "w", "wide"), ("MN1", "w", True),
    ("MN7", "nf", 2.5), ("C", "m", 0), ("R", "segments", None),
])
def test_estimate_refuses_garbled_sizes(name, key, value):
    devices = copy.deepcopy(committed()["devices"])
    devices[name][key] = value
    with pytest.raises(area.AreaError, match=name):
        layout_area.estimate(devices)


def test_estimate_takes_small_positive_sizes():
    devices = copy.deepcopy(committed()["devices"])
    devices["MN1"]["w"] = 0.001
    assert layout_area.estimate(devices) > 0


@pytest.mark.parametrize("name", ["MN3", "R", "RZ", "C", "MP2"])
def test_estimate_refuses_missing_device(name):
    devices = copy.deepcopy(committed()["devices"])
    del devices[name]
    with pytest.raises(area.AreaError, match=f"no {name}"):
        layout_area.estimate(devices)


# bounding box of a GDS

def test_drawn_reads_bounding_box(tmp_path):
    path = gds_file(tmp_path / "boxes.gds", [(0.0, 0.0, 10.0, 4.0), (2.0, 3.0, 3.0, 20.0)])
    assert area.drawn(path, "detector") == pytest.approx(10.0 * 20.0)


def test_drawn_refuses_missing_file(tmp_path):
    with pytest.raises(area.AreaError, match="no GDS file"):
        area.drawn(tmp_path / "absent.gds", "detector")
    with pytest.raises(area.AreaError, match="no GDS file"):
        area.drawn(tmp_path, "detector")


def test_drawn_refuses_garbled_file(tmp_path):
    text = tmp_path / "text.gds"
    text.write_text("not a layout\n")
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    with pytest.raises(area.AreaError, match="not a GDS"):
        area.drawn(text, "detector")
    with pytest.raises(area.AreaError, match="not a GDS"):
        area.drawn(empty, "detector")

    whole = gds_file(tmp_path / "whole.gds", [(0.0, 0.0, 10.0, 4.0)] * 40)
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole.read_bytes()[:200])
    with pytest.raises(area.AreaError, match="unreadable GDS"):
        area.drawn(cut, "detector")


def test_drawn_refuses_other_format(tmp_path):
    layout = klayout.db.Layout()
    layout.create_cell("detector").shapes(layout.layer(68, 20)).insert(klayout.db.DBox(0, 0, 1, 1))
    oasis = tmp_path / "detector.oas"
    layout.write(str(oasis))
    with pytest.raises(area.AreaError, match="not a GDS"):
        area.drawn(oasis, "detector")


def test_drawn_refuses_missing_or_empty_cell(tmp_path):
    path = gds_file(tmp_path / "other.gds", [(0.0, 0.0, 1.0, 1.0)], cell="bandgap")
    with pytest.raises(area.AreaError, match="no cell 'detector'"):
        area.drawn(path, "detector")
    assert area.drawn(path, "bandgap") == pytest.approx(1.0)
    with pytest.raises(area.AreaError, match="empty"):
        area.drawn(gds_file(tmp_path / "bare.gds", []), "detector")
