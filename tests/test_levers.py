import math
import types
from pathlib import Path

import pytest

from minhold import benches, devices, netlist, ngspice, sizing, spec
from minhold.blocks.detector import cornermap, equations, levers

KIT = "sky130"
CASES = Path(__file__).parent / "cases"
# the equations' slope of each lever against the lever bench's, as a share of the bench's
SLOPE_TOLERANCE = 0.15


def sizes():
    return sizing.load(sizing.path_of("detector", KIT), "detector")["devices"]


# the split topology

def test_resistor_bias_drives_all_three_gates():
    found = netlist.connections("detector")
    assert [found[name][1] for name in ("MN4", "MN6", "MN7", "MN5")] == ["bias"] * 4
    assert found["MN3"] == ["vdd", "hold", "out", "out"]
    assert found["R"] == ["vdd", "bias", "vss"]
    assert netlist.ports("detector") == ["vdd", "vss", "in", "out"]


def test_rendered_detector_is_one_flat_cell():
    text = levers.circuit(sizes(), KIT, levers=False)
    assert text.count(".subckt") == 1 and "detector_core" not in text
    assert "XMN4 tail bias vss vss" in text and "XMN3 vdd hold out out" in text


def test_lever_bench_gives_each_gate_its_own_diode_and_a_series_drop():
    text = levers.circuit(sizes(), KIT)
    lines = {line.split()[0]: line.split() for line in text.split("\n") if line and line[0] in "Xxb"}
    assert lines["XMN4"][2] == "tail_bias" and lines["XMN7"][2] == "pull_up_bias" and lines["XMN6"][2] == "follower_bias"
    assert lines["XMN3"][3:5] == ["src", "src"]
    assert lines["bdrop"][1:3] == ["src", "out"]
    for diode in ("XMN5T", "XMN5P", "XMN5F"):
        assert lines[diode][1] == lines[diode][2] and lines[diode][3] == "vss"
    assert "bias" not in {net for words in lines.values() for net in words[1:5]}


CELLS = """.subckt inner a b
XM1 a n1 b b nmos {MN1}
.ends inner
.subckt top a b
Xinner a b inner
"""


@pytest.mark.parametrize("text, message", [
    (CELLS + "XM2 n1 b b b nmos {MN2}\n.ends top\n", "net n1 of inner is also a net of top"),
    (CELLS.replace("Xinner a b inner", "Xinner a inner") + ".ends top\n", "gives 1 nets to inner, which has 2 ports"),
    (CELLS, "subcircuit top is not closed"),
    (CELLS + ".ends top\nXM3 a b b b nmos {MN3}\n", "lies outside every subcircuit"),
])
def test_garbled_topology_is_refused(text, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.flat(netlist.cells(text, "case"), "top", "case")


def test_unknown_cell_is_refused():
    with pytest.raises(netlist.NetlistError, match="no subcircuit nothere"):
        netlist.flat(netlist.cells(CELLS + ".ends top\n", "case"), "nothere", "case")


# the bench's settings

def test_shape_passes_through_its_three_points():
    linear, square = cornermap.coefficients(0.7, 1.4)
    for temp, ratio in ((-40.0, 0.7), (27.0, 1.0), (125.0, 1.4)):
        delta = temp - 27.0
        assert 1 + linear * delta + square * delta * delta == pytest.approx(ratio)


@pytest.mark.parametrize("value", [0.0, -1e-6, None, math.nan])
def test_setting_refuses_a_current_that_is_not_positive(value):
    with pytest.raises(levers.LeverError, match="the follower current"):
        levers.Setting({"tail": 1e-6, "pull_up": 1e-6, "follower": value}).params()


def test_slope_by_hand_and_refusals():
    assert levers.slope(-0.01, 0.01) == pytest.approx(0.02 / math.log(1.1 / 0.9))
    with pytest.raises(levers.LeverError):
        levers.slope(None, 0.01)
    with pytest.raises(levers.LeverError):
        levers.slope(0.01, math.nan)


def trimmed_row(drop, error_1v6, error, headroom):
    return {"drop_v": drop, "error_1v6_mv": error_1v6, "error_mv": error, "headroom_v": headroom,
            "acquisition_us": 0.7}


def test_headroom_floor_stops_where_the_1v6_capture_falls_away():
    rows = [trimmed_row(0.0, 250.0, 260.0, 0.38), trimmed_row(0.1, 264.0, 274.0, 0.27),
            trimmed_row(0.2, 240.0, 295.0, 0.15)]
    assert levers.headroom_floor(rows) == pytest.approx(0.27)
    rows[2]["error_1v6_mv"] = 280.1
    assert levers.headroom_floor(rows) == pytest.approx(0.15)
    with pytest.raises(levers.LeverError, match="no trimmed drop runs"):
        levers.headroom_floor([])


@pytest.mark.parametrize("figure, bench, expected", [
    ("error_mv", -40.0 + 9.99, True), ("error_mv", -40.0 - 10.01, False),
    ("gap_mv", -40.0 + 10.01, False),
    ("supply_ua", -40.0 * 1.0999, True), ("supply_ua", -40.0 * 1.1001, False),
    ("acquisition_us", math.nan, False),
])
def test_within_the_tolerance_just_inside_and_outside(figure, bench, expected):
    assert levers.within({"point": "p", "figure": figure, "place": "tt", "map": -40.0, "bench": bench}) is expected


@pytest.mark.parametrize("row", [{"figure": "error_mv", "map": None, "bench": 1.0},
                                 {"figure": "error_mv", "map": 1.0},
                                 {"figure": "error_mv", "map": 1.0, "bench": "failed"}])
def test_within_refuses_a_missing_or_garbled_figure(row):
    with pytest.raises(levers.LeverError, match="has no number"):
        levers.within(row)


@pytest.mark.parametrize("figure, place, bench, expected", [
    ("error_mv", "tt", 19.9, True), ("error_mv", "tt", 20.1, False), ("error_mv", "ss_hot", -59.9, True),
    ("error_mv", "ff_cold", -60.1, False), ("acquisition_us", "ss_hot", 1.0, True),
    ("acquisition_us", "ff_cold", 1.001, False), ("supply_ua", "tt", 40.1, False), ("droop", "tt_27_1", -1.01, False),
    ("creep_near_peak", "ff_cold_27_1", 0.99, True), ("acquisition_us", "tt", math.nan, False),
])
def test_meets_its_row_just_inside_and_outside(figure, place, bench, expected):
    rows = spec.rows(spec.configuration("detector", KIT))
    row = {"point": "p", "figure": figure, "place": place, "bench": bench}
    assert levers.meets(row, rows[levers.row_of(row)]) is expected


def test_crossings_and_the_gap_have_no_row():
    assert levers.row_of({"figure": "error_mv", "place": "ss_cold"}) is None
    assert levers.row_of({"figure": "gap_mv", "place": "ss_hot"}) is None


def test_offset_share_by_hand():
    assert levers.offset_share() == pytest.approx(5e-3 / (0.025865 * math.log(8)), rel=1e-3)


def test_mismatch_sigma_reads_the_two_objective_row(tmp_path):
    assert levers.mismatch_sigma("sky130") == pytest.approx(5.66941)
    text = (sizing.ROOT / "doc" / "optimiser_sky130_reference.csv").read_text().replace("\nboth,", "\nother,")
    (tmp_path / "reference.csv").write_text(text)
    with pytest.raises(levers.LeverError, match="no one sigma"):
        levers.mismatch_sigma("sky130", tmp_path / "reference.csv")


def test_basis_currents_against_the_resistor_fits():
    corners = {name: corner for name, corner in levers.places(KIT).items() if name in ("tt", "tt_hot", "tt_cold")}
    bases, passives = levers.basis_currents(sizes(), KIT, corners, 5e-6, "build/runs/test_levers/bases")
    resistors = devices.load_resistors(KIT)

    def resistance(key):
        per_um, fixed = resistors[key]
        return per_um * 20 + fixed

    assert bases["tt_hot"]["ptat"] == pytest.approx(398.15 / 300.15 * resistance("tt_27") / resistance("tt_125"),
                                                     rel=0.005)
    assert bases["tt_cold"]["ptat"] == pytest.approx(233.15 / 300.15 * resistance("tt_27") / resistance("tt_m40"),
                                                     rel=0.005)
    assert bases["tt"] == pytest.approx({"ptat": 1.0, "vgs": 1.0, "veb": 1.0})
    assert bases["tt_cold"]["veb"] > bases["tt"]["veb"] > bases["tt_hot"]["veb"]
    assert passives == pytest.approx(dict.fromkeys(corners, 1.0))


def test_resistor_diode_current_is_not_taken_from_another_net():
    with pytest.raises(ngspice.RunError):
        ngspice.run([levers.bias_deck(levers.circuit(sizes(), KIT, levers=False).replace(
            "XMN5 bias", "XMN9 bias"), KIT, levers.places(KIT)["tt"])], "build/runs/test_levers/garbled")


# the slopes against the equations, and the bench's nominal against the resistor bias

@pytest.fixture(scope="module")
def slope_runs():
    data = sizes()
    corners = {name: corner for name, corner in levers.places(KIT).items() if name in ("tt", "ss_hot", "ff_cold")}
    currents = levers.bias_currents(data, KIT, corners, "build/runs/test_levers/bias")
    decks = []
    for name, corner in corners.items():
        flat = dict.fromkeys(levers.CURRENTS, currents[name])
        runs = [("nominal", data, levers.Setting(flat))]
        runs += [(f"{lever}_{step:g}", data, levers.Setting(dict(flat, **{lever: currents[name] * step})))
                 for lever in levers.CURRENTS for step in levers.STEPS]
        runs += [(f"hold_side_{step:g}", levers.widened(data, step), levers.Setting(flat)) for step in levers.STEPS]
        for label, used, setting in runs:
            decks.append(levers.deck("capture", f"capture_{name}_{label}", levers.circuit(used, KIT), KIT, corner,
                                     setting, ("error_mv",)))
        decks.append(ngspice.Deck(f"capture_{name}_resistor", benches.body(
            "detector", "capture", levers.circuit(data, KIT, levers=False)), corner, kit=KIT, wants=("error_mv",)))
    return dict(zip((deck.name for deck in decks), ngspice.run(decks, "build/runs/test_levers/slopes")))


@pytest.mark.parametrize("lever", equations.LEVERS)
@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_equations_predict_each_lever_slope(slope_runs, corner, lever):
    measured = levers.slope(*(levers.centre_of(slope_runs, f"capture_{corner}_{lever}_{step:g}")
                              for step in levers.STEPS))
    predicted = equations.lever_slope(sizes(), devices.load_fits(KIT), devices.load_resistors(KIT), corner, lever)
    assert predicted == pytest.approx(measured, rel=SLOPE_TOLERANCE)


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_lever_bench_at_the_resistor_bias_current_reads_as_the_resistor_bias(slope_runs, corner):
    # the same current into three diodes in place of one, so only the gates' own loading differs
    assert levers.centre_of(slope_runs, f"capture_{corner}_nominal") == pytest.approx(
        levers.centre_of(slope_runs, f"capture_{corner}_resistor"), abs=0.5e-3)


# the committed checks of the map

def checks():
    return sizing.read_rows(levers.CHECKS, levers.CHECK_FIELDS, levers.LeverError, "checks", comments=2)


# figures where the map and the bench differ by more than the tolerance in the committed run, all at the VGS/R point,
# which cuts the tail to 0.8 and MN2's width to 0.79, further than the map's cross terms reach; and checked figures
# that miss their row on the bench
MISSES = {("vgs", "error_mv", "ss_hot"), ("vgs", "error_mv", "ff_hot"), ("vgs", "error_mv", "ss_hot_low"),
          ("vgs", "acquisition_us", "ss_hot")}
ROW_MISSES = set()


def parsed(row):
    return {"point": row["point"], "figure": row["figure"], "place": row["place"],
            "map": float(row["map"]) if row["map"] else "", "bench": float(row["bench"])}


def test_committed_checks_are_judged_as_within_and_meets_judge_them():
    rows = spec.rows(spec.configuration("detector", KIT))
    for row in checks():
        found = parsed(row)
        assert row["within"] == ("" if found["map"] == "" else str(int(levers.within(found)))), row
        name = levers.row_of(found)
        assert row["meets"] == ("" if name is None else str(int(levers.meets(found, rows[name])))), row


def keys(column, misses):
    return [pytest.param(key, id="-".join(key), marks=[pytest.mark.xfail(strict=True, reason="a listed miss")]
                         if key in misses else [])
            for key in ((row["point"], row["figure"], row["place"]) for row in checks() if row[column] != "")]


def one(key):
    return parsed(next(row for row in checks() if (row["point"], row["figure"], row["place"]) == key))


@pytest.mark.parametrize("key", keys("within", MISSES))
def test_committed_check_within_tolerance_of_the_map(key):
    assert levers.within(one(key))


@pytest.mark.parametrize("key", keys("meets", ROW_MISSES))
def test_committed_check_meets_its_row(key):
    found = one(key)
    assert levers.meets(found, spec.rows(spec.configuration("detector", KIT))[levers.row_of(found)])


def test_quadratic_setting_leaves_the_shape_to_the_bench_and_a_sum_is_set_at_its_value():
    spot = {"ptat": 1.2, "vgs": 0.8, "veb": 0.7, "passives": 0.9}
    place = cornermap.Place(125.0, 4e-6, 0.9, 0.0, 0.0, spot)
    reference = cornermap.Place(27.0, 5e-6, 1.0, 0.0, 0.0, {"ptat": 1.0, "vgs": 1.0, "veb": 1.0})
    found = types.SimpleNamespace(places={"tt": reference, "ss_hot": place})
    quadratic = cornermap.Bias({"tail": 1.2, "pull_up": 1.0, "follower": 1.0},
                                      dict.fromkeys(levers.CURRENTS, 1.3), dict.fromkeys(levers.CURRENTS, 0.6))
    setting = levers.setting_of(found, quadratic, "ss_hot")
    assert setting.currents["tail"] == pytest.approx(1.2 * 5e-6 * 0.9)
    linear, square = setting.shapes["tail"]
    assert 1 + 98 * linear + 98 ** 2 * square == pytest.approx(0.6)


# the measured levers, from a stand-in campaign

PLACES = {"tt": ngspice.Corner("tt", "tt", 3.3, 27.0), "ss_hot": ngspice.Corner("ss_hot", "ss", 3.0, 125.0),
          "ff_cold": ngspice.Corner("ff_cold", "ff", 3.6, -40.0),
          "tt_cold": ngspice.Corner("tt_cold", "tt", 3.3, -40.0), "tt_hot": ngspice.Corner("tt_hot", "tt", 3.3, 125.0)}
STANDIN_SLOPES = {"tail": 0.5, "pull_up": -0.1, "follower": -0.05, "hold_side": -0.4}


def campaign_figures():
    """Every run of the campaign, each lever's readings moved by its slope in V times ln of its step, the drop's by
    -1 V/V, and the readings apart at each place."""
    figures = {}
    for index, name in enumerate(PLACES):
        runs = {"nominal": 0.0}
        runs |= {f"{lever}_{step:g}": slope * math.log(step) for lever, slope in STANDIN_SLOPES.items()
                 for step in levers.STEPS}
        runs |= {f"drop_{drop:g}": -drop for drop in levers.DROPS}
        for label, shift in runs.items():
            moved = 1000 * shift
            figures[f"capture_{name}_{label}"] = {"error_first": 12.0 + index + moved,
                                                  "error_last": -7.5 - 2 * index + moved, "error_step": 3.0 + moved}
            if name in cornermap.CORNERS:
                figures[f"acquire_{name}_{label}"] = {"time_us": 0.4 + 0.1 * index, "held": 2.75 - 0.1 * index,
                                                      "gap_mv": 5.0 + index}
                figures[f"supply_{name}_{label}"] = {"idd_ua": 20.0 + index}
    figures["capture_tt_low_nominal"] = {"error_first": 25.0, "error_last": -4.0, "error_step": 6.0}
    return figures


def measured_standin():
    currents = dict.fromkeys(PLACES, 5e-6)
    passives = {"tt": 1.0, "ss_hot": 0.93, "ff_cold": 1.06, "tt_cold": 0.97, "tt_hot": 1.04}
    bases = {"tt": (1.0, 1.0, 1.0), "ss_hot": (1.2, 0.85, 0.8), "ff_cold": (0.8, 1.15, 1.2),
             "tt_cold": (0.78, 1.1, 1.3), "tt_hot": (1.25, 0.9, 0.75)}
    shapes = {place: dict.fromkeys(equations.LEVERS, levers.GRID) for place in PLACES}
    cross = {place: {f"{first}*{second}": 0.0 for index, first in enumerate(equations.LEVERS)
                     for second in equations.LEVERS[index + 1:]} for place in PLACES}
    return levers.measured(campaign_figures(), PLACES, currents, passives,
                           {name: dict(zip(cornermap.BASES, values)) for name, values in bases.items()}, shapes, cross,
                           5.0)


def test_readings_are_the_highest_then_the_lowest():
    assert levers.readings({"error_first": -7.5, "error_last": 12.0, "error_step": 3.0, "held": 2.7}, "tt") == (
        12.0, -7.5)
    found, _ = measured_standin()
    assert (found.places["ff_cold"].high, found.places["ff_cold"].low) == (14.0, -11.5)
    assert found.low_supply == (25.0, -4.0)


def test_measured_takes_the_supply_of_ss_hot_for_the_headroom():
    found, _ = measured_standin()
    assert found.supply_voltage == 3.0 and found.held == pytest.approx(2.65)
    # every current at 1 at tt leaves MN2 untrimmed; at ss_hot the passives move the tail and the pull-up
    ones = dict.fromkeys(levers.CURRENTS, 1.0)
    point = cornermap.Bias(ones, dict(ones), dict(ones))
    assert float(cornermap.headroom(found, point)) == pytest.approx(3.0 - 2.65 - (0.5 - 0.1) * math.log(0.93))


def test_shape_of_gives_the_tail_ratio_at_minus_40_c_then_at_125_c():
    found, _ = measured_standin()
    point = cornermap.Bias({"tail": 1.2, "pull_up": 0.8, "follower": 0.9},
                           {"tail": 1.3, "pull_up": 0.7, "follower": 0.75},
                           {"tail": 0.6, "pull_up": 1.4, "follower": 1.5})
    shape = levers.shape_of(found, point)
    assert (shape["tail_cold"], shape["tail_hot"]) == pytest.approx((1.3, 0.6))
    assert (shape["rising_cold"], shape["rising_hot"]) == pytest.approx((0.7, 1.4))
    # MN2's trim at tt takes out 0.5 ln 1.2 - 0.1 ln 0.8 - 0.05 ln 0.9 against -0.4 V per ln of its width
    centre = 0.5 * math.log(1.2) - 0.1 * math.log(0.8) - 0.05 * math.log(0.9)
    assert shape["trim"] == pytest.approx(math.exp(centre / 0.4), rel=1e-4)
