import math
from pathlib import Path

import pytest

from minhold import benches, cli, devices, kits, netlist, ngspice, sizing
from minhold.blocks.detector import equations, slope

CASES = Path(__file__).parent / "cases"
RESISTOR = "sky130_fd_pr__res_high_po_0p35"
SCHEMATIC = (CASES / "schematic_one_resistor.spice").read_text()
EXTRACTED = (CASES / "extracted_three_segments.spice").read_text()


def changed(before, after):
    return [(old, new) for old, new in zip(before.split("\n"), after.split("\n")) if old != new]


def test_one_resistor_is_scaled():
    found = slope.scaled(SCHEMATIC, 1 / 1.1, "sky130")
    assert changed(SCHEMATIC, found) == [(f"XR vdd bias vss {RESISTOR} l=82.5", f"XR vdd bias vss {RESISTOR} l=75")]


def test_every_segment_is_scaled_and_nothing_else():
    found = slope.scaled(EXTRACTED, 1 / 0.9, "sky130")
    assert len(changed(EXTRACTED, found)) == 3
    assert found.count("l=18.3333333") == 3
    assert "X8 hold vss sky130_fd_pr__cap_mim_m3_1 l=22.4 w=22.4" in found.split("\n")
    assert slope.scaled(EXTRACTED, 1.0, "sky130") == EXTRACTED


def test_netlist_without_the_resistor_raises():
    text = SCHEMATIC.replace(RESISTOR, "sky130_fd_pr__res_xhigh_po_0p35")
    with pytest.raises(slope.SlopeError, match=f"no {RESISTOR}"):
        slope.scaled(text, 1 / 1.1, "sky130")


@pytest.mark.parametrize("length", ["l=abc", "l={lr}", "l=-16.5", "l=0", "w=0.35", "l=16.5 l=3"])
def test_garbled_length_raises(length):
    with pytest.raises(slope.SlopeError, match="resistor X16"):
        slope.scaled(EXTRACTED.replace("X16 net_2 vdd vss " + RESISTOR + " l=16.5",
                                       f"X16 net_2 vdd vss {RESISTOR} {length}"), 1 / 1.1, "sky130")


def test_factor_and_kit_are_checked():
    with pytest.raises(slope.SlopeError, match="factor"):
        slope.scaled(SCHEMATIC, 0.0, "sky130")
    with pytest.raises(kits.KitError, match="nokit"):
        slope.scaled(SCHEMATIC, 1.0, kit="nokit")


def test_least_squares_by_hand_in_both_orders():
    points = [(0.0, 1.0), (1.0, 3.0), (3.0, 4.0)]
    assert slope.least_squares(points) == pytest.approx(13 / 14)
    assert slope.least_squares(points[::-1]) == pytest.approx(13 / 14)
    with pytest.raises(slope.SlopeError, match="same x"):
        slope.least_squares([(1.0, 1.0), (1.0, 2.0)])
    with pytest.raises(slope.SlopeError, match="no slope"):
        slope.least_squares([(1.0, 1.0)])


def test_centre_of_readings_in_both_orders():
    assert benches.readings_centre({"error_first10": 8.0, "error_step101": -2.0, "error_mv": 30.0}, "here")[0] == 3.0
    assert benches.readings_centre({"error_step101": -2.0, "error_first10": 8.0, "high": 30.0}, "here")[0] == 3.0
    with pytest.raises(ngspice.RunError, match="no readings"):
        benches.readings_centre({"error_first10": 8.0, "error_mv": 8.0}, "here")
    with pytest.raises(ngspice.RunError, match="not a finite number"):
        benches.readings_centre({"error_first10": 8.0, "error_step101": math.nan}, "here")


def test_supply_must_be_a_positive_figure():
    assert slope.supply({"idd_ua": 1e-3}, "here") == 1e-3
    with pytest.raises(ngspice.RunError, match="no figure idd_ua"):
        slope.supply({"supply": -1e-5}, "here")
    with pytest.raises(slope.SlopeError, match="not a positive"):
        slope.supply({"idd_ua": 0.0}, "here")
    with pytest.raises(slope.SlopeError, match="not a positive"):
        slope.supply({"idd_ua": math.nan}, "here")


@pytest.mark.parametrize("currents", [(9.0, 10.0, 10.0), (10.0, 9.999, 11.0)])
def test_current_that_does_not_rise_raises(currents):
    with pytest.raises(slope.SlopeError, match="does not rise"):
        slope.judge("tt", currents, (1.0, 2.0, 3.0))
    assert slope.judge("tt", (9.0, 10.0, 10.001), (1.0, 2.0, 3.0)).slope > 0


def standin(monkeypatch, currents, centres, drop=()):
    """The runner replaced by made-up figures for each variant, by deck name."""
    def run(decks, folder, workers=None, progress=None):
        found = []
        for deck in decks:
            variant, bench = deck.name.split("_")[-2:]
            if bench == "capture":
                figures = {"error_first10": centres[variant] - 1.5, "error_last16": centres[variant] + 1.5}
            else:
                figures = {"idd_ua": currents[variant]}
            found.append({name: value for name, value in figures.items() if name not in drop})
        return found
    monkeypatch.setattr(slope.ngspice, "run", run)


def test_standin_gives_the_slope_at_every_corner(monkeypatch, tmp_path):
    currents = {"minus": 9.0, "nominal": 10.0, "plus": 11.5}
    standin(monkeypatch, currents, {name: 300 * math.log(value * 1e-6) for name, value in currents.items()})
    found = slope.measure(SCHEMATIC, "sky130", folder=tmp_path)
    assert list(found) == ["tt", "ss_hot", "ff_cold"]
    assert found["ss_hot"].slope == pytest.approx(0.3)
    assert found["tt"].currents == (9.0, 10.0, 11.5)


def test_standin_with_falling_current_fails(monkeypatch, tmp_path):
    standin(monkeypatch, {"minus": 11.0, "nominal": 10.0, "plus": 9.0}, {"minus": 1.0, "nominal": 2.0, "plus": 3.0})
    with pytest.raises(slope.SlopeError, match="corner tt: supply current 10 uA at nominal does not rise"):
        slope.measure(SCHEMATIC, "sky130", folder=tmp_path)


def test_standin_without_supply_figure_fails(monkeypatch, tmp_path):
    standin(monkeypatch, {"minus": 9.0, "nominal": 10.0, "plus": 11.0}, {"minus": 1.0, "nominal": 2.0, "plus": 3.0},
            drop=("idd_ua",))
    with pytest.raises(ngspice.RunError, match="tt_minus_supply: no figure idd_ua"):
        slope.measure(SCHEMATIC, "sky130", folder=tmp_path)


def test_unknown_corner_raises():
    with pytest.raises(slope.SlopeError, match="no sign-off corner 'ss_cold'"):
        slope.chosen("sky130", ["ss_cold"])


def test_command_prints_the_equations_beside_the_measurement(monkeypatch, capsys):
    path = CASES / "schematic_one_resistor.spice"
    monkeypatch.setattr(equations, "current_slope", lambda sizes, model, resistance, supply: supply / 10)
    monkeypatch.setattr(slope, "measure", lambda text, kit, workers, progress=None: {
        "tt": slope.Slope("tt", (9.0, 10.0, 11.0), (-20.0, 1.0, 20.0), 0.2)})
    assert cli.main(["slope", "detector", "--kit", "sky130", "--netlist", str(path)]) == 0
    line = capsys.readouterr().out.split("\n")[1].split()
    assert line[0] == "tt" and line[-2] == "0.2000" and line[-1] == "0.3300"


def test_schematic_slope_at_tt_against_the_equations(tmp_path):
    spice, _ = netlist.write("detector", "sky130", tmp_path / "netlist")
    found = slope.measure(spice.read_text(), "sky130", folder=tmp_path / "runs", at=("tt",))["tt"]
    assert found.currents[0] < found.currents[1] < found.currents[2]

    # the square law would give about 0.4 V; a tenth catches a factor of 2 and a swapped sense
    sizes = sizing.load(sizing.path_of("detector", "sky130"), "detector")["devices"]
    model = equations.models(devices.load_fits("sky130"), sizes, "tt")
    resistance = equations.resistance_at(sizes, devices.load_resistors("sky130"), "tt")
    assert found.slope == pytest.approx(equations.current_slope(sizes, model, resistance, 3.3), rel=0.1)


@pytest.mark.parametrize("kit, high", [("sky130", "high"), ("ihp-sg13g2", "wcs")])
def test_corners_are_the_kit_own(kit, high):
    found = {corner.name: corner for corner in slope.chosen(kit)}
    assert list(found) == ["tt", "ss_hot", "ff_cold"]
    assert found["ss_hot"].res == high and found["ss_hot"].cap == high
    circuit = netlist.render("detector", sizing.load(sizing.path_of("detector", kit), "detector"))
    assert all(deck.corner == found["ss_hot"] for deck in slope.decks(circuit, kit, at=("ss_hot",)))


def test_sg13g2_lengths_keep_their_unit():
    circuit = netlist.render("detector", sizing.load(sizing.path_of("detector", "ihp-sg13g2"), "detector"))
    pairs = changed(circuit, slope.scaled(circuit, 1 / 1.1, "ihp-sg13g2"))
    assert pairs
    for old, new in pairs:
        before, after = (float(line.split("l=")[1].split()[0].removesuffix("u")) for line in (old, new))
        assert new.split("l=")[1].split()[0].endswith("u") and after == pytest.approx(before / 1.1, rel=1e-8)
    with pytest.raises(slope.SlopeError, match="not a positive number"):
        slope.scaled(circuit.replace(pairs[0][0], pairs[0][0].rstrip("u")), 1.1, "ihp-sg13g2")
