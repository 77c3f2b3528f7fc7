from pathlib import Path

import pytest

from minhold import blocks, detector, detector_search, montecarlo, optimise, reference


def test_the_detector_has_its_search():
    assert blocks.get("detector") is detector_search
    assert detector_search.NAME == "detector" and detector_search.YIELD_LIMIT == detector.YIELD_LIMIT


def test_an_unknown_block_is_refused_by_name():
    with pytest.raises(blocks.BlockError, match="unknown block 'noblock': the optimiser knows detector"):
        blocks.get("noblock")


# the study draws its parameters in this order, so that a seed gives the same trials as before
def test_search_space_in_its_order():
    assert detector_search.parameter_names() == [
        "hold_capacitor", "hold_side_trim", "bias_resistor", "MP2_fingers", "MP4_fingers", "MN1_fingers",
        "MN3_fingers", "MN4_fingers", "MN6_fingers", "hold_side_length"]
    assert detector_search.RATIOS == {"hold_capacitor": (0.5, 2.0), "hold_side_trim": (0.95, 1.05),
                                      "bias_resistor": (0.6, 1.6)}
    assert detector_search.FINGERS == {"MP2": (2, 8), "MP4": (2, 8), "MN1": (2, 6), "MN3": (1, 6), "MN4": (5, 20),
                                       "MN6": (5, 20)}
    assert detector_search.HOLD_SIDE_LENGTHS == (8.0, 20.0)


@pytest.mark.parametrize("module", [optimise, montecarlo, reference])
def test_generic_modules_name_no_block(module):
    assert "detector" not in Path(module.__file__).read_text().lower()
