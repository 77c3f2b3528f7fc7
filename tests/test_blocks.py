from pathlib import Path

import pytest

from minhold import blocks
from minhold.blocks.detector import equations, search


def test_the_detector_has_its_search():
    assert blocks.get("detector") is search
    assert search.NAME == "detector" and search.YIELD_LIMIT == equations.YIELD_LIMIT


def test_an_unknown_block_is_refused_by_name():
    with pytest.raises(blocks.BlockError, match="unknown block 'noblock': minhold knows bandgap, detector"):
        blocks.get("noblock")


# the study draws its parameters in this order, so that a seed gives the same trials as before
def test_search_space_in_its_order():
    assert search.parameter_names() == [
        "hold_capacitor", "hold_side_trim", "bias_resistor", "MP2_fingers", "MP4_fingers", "MN1_fingers",
        "MN3_fingers", "MN4_fingers", "MN6_fingers", "hold_side_length"]
    assert search.RATIOS == {"hold_capacitor": (0.5, 2.0), "hold_side_trim": (0.95, 1.05),
                                      "bias_resistor": (0.6, 1.6)}
    assert search.FINGERS == {"MP2": (2, 8), "MP4": (2, 8), "MN1": (2, 6), "MN3": (1, 6), "MN4": (5, 20),
                                       "MN6": (5, 20)}
    assert search.HOLD_SIDE_LENGTHS == (8.0, 20.0)


GENERIC = Path(blocks.__file__).resolve().parent.parent
# the command line and the datasheet writer still hold the detector's own steps and words
HOLDING = {
    "cli.py": "the command line runs the detector's sizing, slope and lever steps itself",
}


@pytest.mark.parametrize("name", [
    pytest.param(path.name, marks=pytest.mark.xfail(strict=True, reason=HOLDING[path.name]))
    if path.name in HOLDING else path.name
    for path in sorted(GENERIC.glob("*.py"))])
def test_generic_modules_name_no_block(name):
    assert "detector" not in (GENERIC / name).read_text().lower()


def test_every_generic_module_is_read():
    names = {path.name for path in GENERIC.glob("*.py")}
    assert {"optimise.py", "montecarlo.py", "reference.py", "benches.py", "area.py"} <= names
    assert not (GENERIC / "detector.py").exists()
