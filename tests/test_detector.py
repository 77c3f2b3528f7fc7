import math
import shutil
import subprocess
import sys
import tomllib
from dataclasses import replace
from pathlib import Path
from string import Template

import pytest

from minhold import benches, devices, kits, netlist, ngspice, sizing
from minhold.blocks.detector import balance, equations

ROOT = sizing.ROOT
CASES = Path(__file__).parent / "cases"
KIT = "sky130"


@pytest.fixture(scope="module")
def sized():
    data = sizing.load(sizing.path_of("detector", KIT), "detector")
    return data, devices.load_fits(KIT), devices.load_resistors(KIT)


def bench(name):
    return "\n".join((ROOT / "benches" / "detector" / f"{name}.sp").read_text().split("\n")[1:])


def case(name, **values):
    return Template((CASES / name).read_text()).substitute(values)


def corner(name):
    table = {"tt": ngspice.Corner("tt", "tt", 3.3, 27.0), "tt_low": ngspice.Corner("tt_low", "tt", 3.0, 27.0),
             "ss_hot": ngspice.Corner("ss_hot", "ss", 3.0, 125.0, "high", "high"),
             "ff_cold": ngspice.Corner("ff_cold", "ff", 3.6, -40.0, "low", "low"),
             "ss_cold": ngspice.Corner("ss_cold", "ss", 3.0, -40.0, "high", "high"),
             "tt_cold": ngspice.Corner("tt_cold", "tt", 3.3, -40.0), "tt_hot": ngspice.Corner("tt_hot", "tt", 3.3, 125.0)}
    return table[name]


def at_corner(sized, name):
    """Sizes, models and bias resistance of the committed sizing at one condition of the equations."""
    data, fits, resistors = sized
    sizes = data["devices"]
    return sizes, equations.models(fits, sizes, name), equations.resistance_at(sizes, resistors, name)


# operating point of equations (1) to (17) against the DC balance of the schematic

PROBES = ("mn3", "mn4", "mn5", "mn6")


def balance_pairs(sized, kit, folder):
    """{peak: (the equations' operating point, the DC balance of the schematic)} at tt and 3.3 V."""
    data, fits, resistors = sized
    found = balance.static_balance(netlist.render("detector", data), kit, equations.PEAKS, folder=folder)
    sizes = data["devices"]
    model = equations.models(fits, sizes, "tt")
    resistance = equations.resistance_at(sizes, resistors, "tt")
    return {peak: (equations.operating_point(sizes, model, resistance, 3.3, peak), found[peak]) for peak in equations.PEAKS}


@pytest.fixture(scope="module")
def balanced(sized, tmp_path_factory):
    return balance_pairs(sized, KIT, tmp_path_factory.mktemp("balance"))


@pytest.mark.parametrize("peak", equations.PEAKS)
def test_operating_point_against_the_dc_balance(balanced, peak):
    point, found = balanced[peak]

    # the error within 5 mV, the gate voltages and the tail within 3 mV, the pull-up current within 3 %
    assert 1000 * point.error == pytest.approx(found["error_mv"], abs=5)
    assert point.vgs1 == pytest.approx(peak - found["tail_v"], abs=0.003)
    assert point.vgs2 == pytest.approx(found["held"] - found["tail_v"], abs=0.003)
    assert point.tail == pytest.approx(found["tail_v"], abs=0.003)
    assert point.ipu == pytest.approx(found["pull_up_a"], rel=0.03)


def operating_deck(data, hold, peak, name, at):
    net = netlist.render("detector", data)
    device = "@m.x1.x{0}.msky130_fd_pr__nfet_g5v0d10v5"
    saves = " ".join(f"{device.format(probe)}[id] {device.format(probe)}[vgs] {device.format(probe)}[vdsat]"
                     for probe in PROBES)
    prints = "\n".join(f"let i_{probe} = {device.format(probe)}[id]\nlet v_{probe} = {device.format(probe)}[vgs]\n"
                       f"let s_{probe} = {device.format(probe)}[vdsat]\nprint i_{probe} v_{probe} s_{probe}"
                       for probe in PROBES)
    # a source pins hold where the balance put it, because MP2 would otherwise charge it to vdd
    body = case("operating_point.sp", peak=peak, hold=hold, saves=saves, prints=prints)
    return ngspice.Deck(name, net + "\n" + body, corner=corner(at),
                        wants=tuple(f"{kind}_{probe}" for probe in PROBES for kind in "ivs") + ("tail",))


def test_operating_point_against_op(sized, balanced, tmp_path):
    data, *_ = sized
    point, found = balanced[1.3]
    figures = ngspice.run([operating_deck(data, found["held"], 1.3, "operating", "tt")], tmp_path)[0]

    # currents within 1.5 %, gate voltages within 3 mV
    assert figures["i_mn5"] == pytest.approx(point.ir, rel=0.015)
    assert figures["i_mn4"] == pytest.approx(point.ib, rel=0.015)
    assert figures["i_mn6"] == pytest.approx(point.iout, rel=0.015)
    assert figures["v_mn5"] == pytest.approx(point.vgs5, abs=0.003)
    assert figures["v_mn3"] == pytest.approx(point.vgs3, abs=0.003)


def test_equations_follow_the_bias_resistor(sized, tmp_path):
    data, fits, resistors = sized
    longer = dict(data, devices=dict(data["devices"], R=dict(data["devices"]["R"], l=data["devices"]["R"]["l"] * 1.4)))
    found = balance.static_balance(netlist.render("detector", longer), KIT, equations.PEAKS, folder=tmp_path)
    sizes = longer["devices"]
    points = equations.readings(sizes, equations.models(fits, sizes, "tt"), equations.resistance_at(sizes, resistors, "tt"),
                               3.3)

    # a 40 % longer resistor moves the error by about 90 mV, against which 5 mV is a tight bound
    for point in points:
        assert 1000 * point.error == pytest.approx(found[point.peak]["error_mv"], abs=5)
    assert all(found[peak]["error_mv"] < -50 for peak in equations.PEAKS)


def test_mn1_threshold_moves_the_error(sized, balanced, tmp_path):
    sizes, model, resistance = at_corner(sized, "tt")
    shifted = dict(model, MN1=replace(model["MN1"], offset=0.010))
    moved = equations.operating_point(sizes, shifted, resistance, 3.3, 1.3).error - balanced[1.3][0].error

    # MN1's gate 10 mV lower stands for a threshold 10 mV higher, and MN1 runs in weak inversion
    lower = balance.static_balance(netlist.render("detector", sized[0]), KIT, (1.29,), folder=tmp_path)[1.29]
    simulated = lower["out_v"] - balanced[1.3][1]["out_v"]
    assert moved == pytest.approx(simulated, abs=0.0015)
    assert -0.012 < simulated < -0.008


def test_printed_reference_solves_equation_17(sized):
    data, fits, resistors = sized
    sizes = dict(data["devices"], MN2=dict(data["devices"]["MN2"], w=equations.equations_only(data["devices"], fits, resistors)))
    model = equations.models(fits, sizes, "tt")
    error, *_ = equations.printed_error(sizes, model, equations.resistance_at(sizes, resistors, "tt"), 3.3)
    assert abs(error) < 2e-3


def test_sizing_file_point_is_what_the_code_gives(sized):
    data, fits, resistors = sized
    sizes, point = data["devices"], data["point"]
    checks = equations.checks(sizes, fits, resistors)
    for name, value in checks.items():
        assert point[name] == pytest.approx(value, abs=1e-3), name
    offset = point["model_offset_mv"] + point["lag_offset_mv"]
    assert point["centre_mv"] == pytest.approx(equations.equation_centre(sizes, fits, resistors) + offset, abs=1e-3)
    assert point["area_um2"] == pytest.approx(equations.area(sizes), abs=0.01)


# design figures against the benches, at one point each

@pytest.fixture(scope="module")
def captured(sized, tmp_path_factory):
    data, *_ = sized
    net = netlist.render("detector", data)
    names = ("tt", "tt_low", "tt_cold", "tt_hot", "ss_hot", "ff_cold")
    decks = [ngspice.Deck(name, net + bench("capture"), corner(name)) for name in names]
    return dict(zip(names, ngspice.run(decks, tmp_path_factory.mktemp("capture"))))


def readings_of(figures):
    return [value for key, value in figures.items() if key.startswith(benches.READINGS)]


def centre_of(figures):
    values = readings_of(figures)
    return (max(values) + min(values)) / 2


def test_centre_and_shift_against_capture(sized, captured):
    data, fits, resistors = sized
    sizes, point = data["devices"], data["point"]

    # the lag offset was measured on the extracted netlist, which lies within about 2 mV of the schematic
    centre = equations.equation_centre(sizes, fits, resistors) + point["model_offset_mv"] + point["lag_offset_mv"]
    assert centre_of(captured["tt"]) == pytest.approx(centre, abs=3)
    model, low = equations.models(fits, sizes, "tt"), equations.models(fits, sizes, "tt_low")
    coefficients = {generic: kits.get(KIT).mismatch_coefficient(generic) for generic in ("nmos", "pmos", "hires")}
    window, _ = equations.window(sizes, model, low, equations.resistance_at(sizes, resistors, "tt"), coefficients, KIT)
    assert centre_of(captured["tt"]) - centre_of(captured["tt_low"]) == pytest.approx(window.shift, abs=8)


# listed miss: the spread adds a fixed re-arm allowance of 10 mV, what the 20 mV steps read below the repeated peaks
# on the equations' sizing; the accepted trial 81, with a 26 % shorter bias resistor and so a larger pull-up current,
# reads 10.9 mV over its peaks and steps at tt against 15.5 mV from the equations
@pytest.mark.xfail(strict=True, reason="the re-arm allowance is a constant of the equations' sizing, and a sizing with "
                   "a larger pull-up current re-arms closer to its peaks")
def test_spread_against_capture(sized, captured):
    data, fits, resistors = sized
    sizes = data["devices"]
    model, low = equations.models(fits, sizes, "tt"), equations.models(fits, sizes, "tt_low")
    coefficients = {generic: kits.get(KIT).mismatch_coefficient(generic) for generic in ("nmos", "pmos", "hires")}
    window, _ = equations.window(sizes, model, low, equations.resistance_at(sizes, resistors, "tt"), coefficients, KIT)
    assert max(readings_of(captured["tt"])) - min(readings_of(captured["tt"])) == pytest.approx(window.spread, abs=4)


def test_errors_over_temperature_against_capture(sized, captured):
    data, fits, resistors = sized
    predicted = equations.predicted_errors(data["devices"], fits, resistors)
    swing = captured["tt_hot"]["error_mv"] - captured["tt_cold"]["error_mv"]
    assert swing > 400
    for name, value in predicted.items():
        assert value == pytest.approx(captured[name]["error_mv"], abs=0.1 * swing), name


def test_temperature_terms_add_up_to_the_bench(sized, captured):
    data, fits, resistors = sized
    terms, total, _ = equations.temperature_terms(data["devices"], fits, resistors)
    assert sum(terms.values()) == pytest.approx(total, abs=1e-9)
    simulated = (captured["tt_hot"]["error_1v3_mv"] - captured["tt_cold"]["error_1v3_mv"]) / 165
    assert total == pytest.approx(simulated, rel=0.1)

    # the overdrive of MN2 and the follower's threshold both rise with temperature and carry most of it
    assert terms["MN2 overdrive"] > 0 and terms["follower threshold"] > 0
    assert terms["MN2 overdrive"] + terms["follower threshold"] > 0.8 * total


def test_mismatch_sigma_against_monte_carlo(sized, tmp_path):
    data, fits, resistors = sized
    sizes = data["devices"]
    coefficients = {generic: kits.get(KIT).mismatch_coefficient(generic) for generic in ("nmos", "pmos", "hires")}
    predicted = equations.mismatch_sigma(sizes, equations.models(fits, sizes, "tt_low"),
                                        equations.resistance_at(sizes, resistors, "tt"), 3.0, coefficients, KIT)
    net = netlist.render("detector", data)
    decks = [ngspice.Deck(f"sample{seed}", net + bench("capture"), corner("tt_low"), seed=seed) for seed in range(1, 41)]
    errors = [figures["error_1v3_mv"] for figures in ngspice.run(decks, tmp_path)]
    mean = sum(errors) / len(errors)
    sigma = math.sqrt(sum((error - mean) ** 2 for error in errors) / (len(errors) - 1))
    assert 0.6 < predicted / sigma < 1.6


def test_mismatch_of_mn1_counts(sized):
    data, fits, resistors = sized
    sizes = data["devices"]
    coefficients = {"nmos": 0.01, "pmos": 0.01, "hires": 0.01}
    terms = equations.mismatch_terms(sizes, equations.models(fits, sizes, "tt_low"),
                                    equations.resistance_at(sizes, resistors, "tt"), 3.0, coefficients, KIT)

    # a threshold step of MN1 lowers the held value by about as much
    step = 1000 * coefficients["nmos"] / math.sqrt(sizes["MN1"]["w"] * sizes["MN1"]["l"])
    assert terms["MN1"] == pytest.approx(-step, rel=0.2)


def test_acquisition_estimate_against_bench(sized, tmp_path):
    data, fits, resistors = sized
    sizes = data["devices"]
    estimate, _ = equations.settling(sizes, equations.models(fits, sizes, "ss_hot"),
                                    equations.resistance_at(sizes, resistors, "ss_hot"), 3.0, KIT,
                                    equations.damping_at(sizes, resistors, "ss_hot"))
    found = ngspice.run([ngspice.Deck("acquire", netlist.render("detector", data) + bench("acquire"), corner("ss_hot"))],
                        tmp_path)[0]
    assert 0.75 < estimate * 1e6 / found["time_us"] < 1.33


def test_supply_estimate_against_bench(sized, tmp_path):
    data, fits, resistors = sized
    sizes = data["devices"]
    estimate, _ = equations.supply_current(sizes, equations.models(fits, sizes, "ff_cold"),
                                          equations.resistance_at(sizes, resistors, "ff_cold"), 3.6)
    found = ngspice.run([ngspice.Deck("supply", netlist.render("detector", data) + bench("supply"), corner("ff_cold"))],
                        tmp_path)[0]

    # the pull-up branch adds 2.5 %, so 1.5 % tells a current counted twice
    assert estimate * 1e6 == pytest.approx(found["idd_ua"], rel=0.015)


def test_settling_slows_with_damping(sized):
    # RZ's drop turns the pair over early, so the hold comes in later, and more so for a larger RZ
    data, fits, resistors = sized
    sizes = data["devices"]
    model, resistance = equations.models(fits, sizes, "ss_hot"), equations.resistance_at(sizes, resistors, "ss_hot")
    times = [equations.settling(sizes, model, resistance, 3.0, KIT, ohms)[0] for ohms in (0.0, 20e3, 40e3)]
    assert times[0] < times[1] < times[2]


# node a's recovery and the damping resistor

def slewing_deck(data, name):
    """The schematic at tt with the input at 1.0 V and MN2's gate pinned at 0.3 V, so that MN1 takes the whole tail
    and MP1 carries it less the pull-up, as while the hold slews; prints node a and the gate capacitance of MP1 and
    MP2."""
    device = "@m.x1.x{0}.msky130_fd_pr__pfet_g5v0d10v5"
    prints = "\n".join(f"let c_{probe} = {device.format(probe)}[cgg]\nlet i_{probe} = {device.format(probe)}[id]\n"
                       f"print c_{probe} i_{probe}" for probe in ("mp1", "mp2"))
    body = f"""
vdd vdd 0 3.3
vin in 0 1.0
x1 vdd 0 in out detector
vcharge x1.charge 0 0.3
.control
op
let node_a = v(x1.a)
print node_a
{prints}
.endc
"""
    return ngspice.Deck(name, netlist.render("detector", data) + body, corner=corner("tt"),
                        wants=("node_a", "c_mp1", "c_mp2", "i_mp1"))


def test_recovery_against_op(sized, tmp_path):
    data, fits, resistors = sized
    sizes, model, resistance = at_corner(sized, "tt")
    found = equations.recovery(sizes, model, resistance, 3.3, KIT)
    point = equations.operating_point(sizes, model, resistance, 3.3, equations.PEAKS[0])
    figures = ngspice.run([slewing_deck(data, "slewing")], tmp_path)[0]

    # MP1 carries the tail less the pull-up, within 10 %, because MN4 has less drain voltage while MN1 takes the
    # whole tail than at the balance, and node a starts its rise where MP1 carries it, within 15 mV
    assert abs(figures["i_mp1"]) == pytest.approx(point.ib - point.ipu, rel=0.1)
    assert found.rise == pytest.approx(point.node_a - figures["node_a"], abs=0.015)

    # the oxide's capacitance over the gates against the model card's: in saturation a gate carries between 0.4 and
    # 1.0 of it, so a density off by 2 lies outside
    gates = kits.get(KIT).device("pmos").density * sum(sizes[name]["w"] * sizes[name]["l"] for name in ("MP1", "MP2"))
    assert 0.4 < (figures["c_mp1"] + figures["c_mp2"]) / gates < 1.0
    assert found.capacitance == pytest.approx(gates + equations.NODE_A_OTHER)
    assert found.current == pytest.approx(point.ipu)


def test_damping_resistor_by_hand(sized):
    data, fits, resistors = sized
    sizes = data["devices"]
    found = equations.recovery(*at_corner(sized, "tt"), 3.3, KIT)
    capacitance = 2e-15 * sizes["C"]["w"] * sizes["C"]["l"] * sizes["C"]["m"]
    wanted = equations.DAMPING * found.capacitance * found.rise / found.current / capacitance

    # the drawn RZ at tt, its segments folded on the 5 nm grid, within 0.1 %
    drawn = equations.resistance_at(dict(sizes, R=sizes["RZ"]), resistors, "tt")
    assert drawn == pytest.approx(wanted, rel=1e-3)
    assert equations.damping_resistor(sizes, fits, resistors) == sizes["RZ"]


@pytest.mark.parametrize("name, scale", [("MP2", 2.0), ("C", 0.5)])
def test_damping_follows_node_a_and_the_hold(sized, name, scale):
    # a wider MP2 loads node a, and a smaller hold capacitor needs a larger RZ for the same lead
    data, fits, resistors = sized
    sizes = data["devices"]
    base = equations.damping_ohms(sizes, fits, resistors)
    key = "w" if name == "MP2" else "m"
    changed = dict(sizes, **{name: dict(sizes[name], **{key: sizes[name][key] * scale})})
    assert equations.damping_ohms(changed, fits, resistors) > base


@pytest.mark.parametrize("at", ["tt", "ff_cold", "ss_cold"])
def test_headroom_against_op(sized, tmp_path, at):
    data, fits, resistors = sized
    sizes = data["devices"]
    model = equations.models(fits, sizes, at)
    margin, point = equations.headroom(sizes, model, equations.resistance_at(sizes, resistors, at), equations.CORNERS[at][1])
    found = ngspice.run([operating_deck(data, point.hold, 1.0, f"headroom_{at}", at)], tmp_path)[0]

    # the tail at the equations' hold, and the needed term against the saturation voltage of the model card
    assert found["tail"] == pytest.approx(point.tail, abs=0.005)
    assert point.tail - margin == pytest.approx(found["s_mn4"], rel=0.25)


@pytest.mark.parametrize("at", ["ss_cold", "ff_cold"])
def test_charge_budget_against_simulation(sized, tmp_path, at):
    data, fits, resistors = sized
    sizes = data["devices"]
    model = equations.models(fits, sizes, at)
    budget, point = equations.charge_budget(sizes, model, equations.resistance_at(sizes, resistors, at),
                                           equations.CORNERS[at][1], KIT, equations.damping_at(sizes, resistors, at))

    # hold pinned at 0 V by a source, whose current is the charge MP2 delivers while the pulse rises
    rise = 1.0 / equations.SLOPE
    body = case("charge_budget.sp", rise=f"{rise:g}", capacitance=f"{equations.capacitance(sizes, KIT):g}",
                hold=f"{point.hold:g}")
    deck = ngspice.Deck("budget", netlist.render("detector", data) + "\n" + body, corner=corner(at),
                        wants=("simulated",))
    found = ngspice.run([deck], tmp_path)[0]
    assert 0.8 < budget / found["simulated"] < 1.25


# the tool's own limits, a case just past each

def test_window_centre_limit():
    fits_at = equations.Window(shift=30.0, spread=10.0, sigma=9.0)
    assert fits_at.lower < fits_at.upper
    edge = (equations.HELD_LIMIT - 5.0) - (-equations.YIELD_LIMIT + 30.0 + 5.0)
    exact = equations.Window(shift=30.0, spread=10.0, sigma=edge / equations.YIELD_Z)
    assert exact.centre == pytest.approx(exact.upper)
    with pytest.raises(equations.DesignError, match="no window"):
        _ = equations.Window(shift=30.0, spread=10.0, sigma=edge / equations.YIELD_Z + 0.01).centre


@pytest.mark.parametrize("field", ["shift", "spread", "sigma"])
def test_window_refuses_a_nan(field):
    values = {"shift": 30.0, "spread": 10.0, "sigma": 9.0, field: math.nan}
    with pytest.raises(equations.DesignError, match="no window"):
        _ = equations.Window(**values).centre


GOOD = {"headroom_ff_cold_mv": 100.0, "charge_budget_ff_cold": 10.0, "headroom_ss_cold_mv": 50.0,
        "charge_budget_ss_cold": 5.0, "acquisition_ss_hot_us": 0.3, "supply_ff_cold_ua": 16.0, "recovery_tt_ns": 40.0}


@pytest.mark.parametrize("name, inside, outside", [
    ("headroom_ff_cold_mv", 0.0, -0.1),
    ("headroom_ss_cold_mv", 0.0, -0.1),
    ("charge_budget_ff_cold", equations.CHARGE_MARGIN, equations.CHARGE_MARGIN - 0.01),
    ("charge_budget_ss_cold", equations.CHARGE_MARGIN, equations.CHARGE_MARGIN - 0.01),
    ("acquisition_ss_hot_us", equations.SETTLE_BUDGET * 1e6, equations.SETTLE_BUDGET * 1e6 + 0.01),
    ("supply_ff_cold_ua", equations.SUPPLY_LIMIT * 1e6, equations.SUPPLY_LIMIT * 1e6 + 0.1),
])
def test_checks_just_past_each_limit(name, inside, outside):
    equations.judge(dict(GOOD, **{name: inside}))
    with pytest.raises(equations.DesignError):
        equations.judge(dict(GOOD, **{name: outside}))


@pytest.mark.parametrize("found, named", [
    ({}, "headroom_ff_cold_mv"),
    ({"acquisition_ss_hot_us": 99.0}, "supply_ff_cold_ua"),
    ({name: value for name, value in GOOD.items() if name != "charge_budget_ss_cold"}, "charge_budget_ss_cold"),
    (dict(GOOD, acquisition_tt_us=0.2), "acquisition_tt_us"),
])
def test_checks_refuse_a_missing_or_unknown_figure(found, named):
    with pytest.raises(equations.DesignError, match=named):
        equations.judge(found)


@pytest.mark.parametrize("value", [math.nan, math.inf, "0.3", None])
def test_checks_refuse_a_garbled_figure(value):
    with pytest.raises(equations.DesignError, match="supply_ff_cold_ua"):
        equations.judge(dict(GOOD, supply_ff_cold_ua=value))


def test_headroom_margin_sign(sized):
    sizes, model, resistance = at_corner(sized, "ss_cold")
    margin, point = equations.headroom(sizes, model, resistance, 3.0)
    assert margin > 0

    # a threshold raised twice the margin, less the body effect it gives back, leaves MN4 short
    raised = dict(model, MN1=replace(model["MN1"], offset=2 * margin))
    assert equations.headroom(sizes, raised, resistance, 3.0)[0] < 0


@pytest.mark.parametrize("shift", [-0.3, 0.3], ids=["overdrive", "thermal"])
def test_headroom_takes_the_greater_need(sized, shift):
    sizes, model, resistance = at_corner(sized, "tt")

    # MN4's fitted threshold moves only the overdrive, not the measured curve, so the point stays put
    moved = dict(model, MN4=replace(model["MN4"], vt=model["MN4"].vt + shift))
    margin, point = equations.headroom(sizes, moved, resistance, 3.3)
    overdrive, thermal = moved["MN4"].overdrive(point.vgs5), equations.HEADROOM_UT * moved["MN4"].ut
    assert (overdrive > thermal) == (shift < 0)
    assert margin == pytest.approx(point.tail - max(overdrive, thermal), abs=1e-12)


def test_tail_without_drain_voltage_is_refused(sized):
    data, fits, resistors = sized
    sizes = data["devices"]
    model = equations.models(fits, sizes, "tt")
    raised = dict(model, MN1=replace(model["MN1"], offset=0.5))
    with pytest.raises(equations.DesignError, match="no drain voltage"):
        equations.operating_point(sizes, raised, equations.resistance_at(sizes, resistors, "tt"), 3.3, 1.0)


def test_pull_up_above_the_tail_current_is_refused(sized):
    data, fits, resistors = sized
    sizes = dict(data["devices"], MP4=dict(data["devices"]["MP4"], w=data["devices"]["MP4"]["w"] * 20,
                                           nf=data["devices"]["MP4"]["nf"] * 20))
    with pytest.raises(equations.DesignError, match="exceeds the tail current"):
        equations.operating_point(sizes, equations.models(fits, sizes, "tt"),
                                 equations.resistance_at(sizes, resistors, "tt"), 3.3, 1.3)


def test_settling_that_never_ends_is_refused(sized):
    sizes, model, resistance = at_corner(sized, "tt")
    time, _ = equations.settling(sizes, model, resistance, 3.3, KIT)
    with pytest.raises(equations.DesignError, match="does not settle"):
        equations.settling(sizes, model, resistance, 3.3, KIT, limit=0.5 * time)

    # a hold capacitor 400 times larger needs far more than the default 20 us, in steps of 20 ns to keep the test short
    large = dict(sizes, C=dict(sizes["C"], m=sizes["C"]["m"] * 400))
    with pytest.raises(equations.DesignError, match="does not settle in 20 us"):
        equations.settling(large, model, resistance, 3.3, KIT, step=20e-9)


def test_bisection_without_a_solution_is_refused():
    with pytest.raises(equations.DesignError, match="no solution"):
        equations._bisect(lambda value: value * value + 1.0, -1.0, 1.0, "a test function")
    assert equations._bisect(lambda value: value - 0.25, -1.0, 1.0, "a test function") == pytest.approx(0.25)


# the device model between and beyond its table

@pytest.mark.parametrize("current, vsb, vds", [
    (1e-13, 0.0, None), (4e-7, 0.46, 2.4), (3.6e-6, 0.23, 3.07), (1e-3, 1.2, 3.5), (4e-6, 0.0, 0.06), (4e-6, 0.0, 0.01),
])
def test_model_current_inverts_vgs(sized, current, vsb, vds):
    data, fits, _ = sized
    model = equations.models(fits, data["devices"], "tt")["MN2"]
    gate = model.vgs(current, 0.1425, vsb=vsb, vds=vds)
    assert model.current(gate, 0.1425, vsb=vsb, vds=vds) == pytest.approx(current, rel=1e-6)


def test_model_refuses_no_drain_voltage(sized):
    data, fits, _ = sized
    model = equations.models(fits, data["devices"], "tt")["MN4"]
    assert model.current(0.85, 9.35, vds=0.0) == 0.0
    with pytest.raises(equations.DesignError, match="drain voltage"):
        model.vgs(4e-6, 9.35, vds=0.0)


def test_sized_transistors_have_their_own_fits(sized):
    data, fits, _ = sized
    assert equations.unfitted(data["devices"], fits) == []
    wider = dict(data["devices"], MN2=dict(data["devices"]["MN2"], w=3.0))
    assert equations.unfitted(wider, fits) == [("MN2", data["devices"]["MN2"]["w"])]


def test_model_needs_a_fit_at_the_length(sized):
    data, fits, _ = sized
    sizes = dict(data["devices"], MN2=dict(data["devices"]["MN2"], l=13.0))
    with pytest.raises(equations.DesignError, match="l = 13 um"):
        equations.models(fits, sizes, "tt")


# refusals

def test_unknown_kit_refused():
    with pytest.raises(kits.KitError, match="nokit"):
        kits.get("nokit")
    done = subprocess.run([sys.executable, "-m", "minhold", "size", "detector", "--kit", "nokit"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 2 and "nokit" in done.stderr


def test_garbled_sizing_refused(tmp_path):
    good = sizing.path_of("detector", KIT).read_text()
    head, devices_part = good.split("[devices]")

    def devices_edit(old, new):
        return head + "[devices]" + devices_part.replace(old, new, 1)

    cases = {
        "garbled": good.replace("[devices]", "[devices"),
        "missing": "\n".join(line for line in good.split("\n") if not line.startswith("MN4 ")),
        "negative": devices_edit("MN1 = {w = ", "MN1 = {w = -"),
        "fraction": devices_edit("nf = 5}", "nf = 2.5}"),
        "long": devices_edit("l = 20.0", "l = 20.01"),
        "narrow": devices_edit("MP1 = {w = 1.0", "MP1 = {w = 0.41"),
        "empty": "",
    }
    for name, text in cases.items():
        path = tmp_path / f"{name}.toml"
        path.write_text(text)
        with pytest.raises(sizing.SizingError):
            sizing.load(path, "detector")
    edge = tmp_path / "edge.toml"
    edge.write_text(devices_edit("MP1 = {w = 1.0", "MP1 = {w = 0.42"))
    sizing.load(edge, "detector")
    assert tomllib.loads(good)["devices"]["MN2"]["l"] == 20.0


def test_datasheet_refuses_missing_and_garbled_runs(tmp_path):
    from minhold import datasheet
    limits = ROOT / "signoff" / "detector_sky130.limits.toml"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.render("detector", KIT, tmp_path, limits)
    (tmp_path / "spec").mkdir()
    shutil.copy(CASES / "signoff_report.json", tmp_path / "report.json")
    shutil.copy(CASES / "signoff_values_garbled.csv", tmp_path / "spec" / "values.csv")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.render("detector", KIT, tmp_path, limits)
    shutil.copy(CASES / "signoff_values.csv", tmp_path / "spec" / "values.csv")
    notes = tmp_path / "notes.rst"
    notes.write_text("Notes\n-----\n")
    text = datasheet.render("detector", KIT, tmp_path, limits, CASES / "crossings.csv",
                            ROOT / "signoff" / "detector_sky130_crossings.toml", notes)
    assert "5.5 mV" in text and "-0.25 mV/ms" in text and "-20 to 20 mV" in text
