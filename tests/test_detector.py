import math
import subprocess
import sys
import tomllib
from dataclasses import replace

import pytest

from minhold import detector, devices, kits, netlist, ngspice, sizing

ROOT = sizing.ROOT
KIT = "sky130"


@pytest.fixture(scope="module")
def sized():
    data = sizing.load(sizing.path_of("detector", KIT), "detector")
    return data, devices.load_fits(KIT), devices.load_resistors(KIT)


def bench(name):
    return "\n".join((ROOT / "benches" / "detector" / f"{name}.sp").read_text().split("\n")[1:])


def corner(name):
    table = {"tt": ngspice.Corner("tt", "tt", 3.3, 27.0), "tt_low": ngspice.Corner("tt_low", "tt", 3.0, 27.0),
             "ss_hot": ngspice.Corner("ss_hot", "ss", 3.0, 125.0, "high", "high"),
             "ff_cold": ngspice.Corner("ff_cold", "ff", 3.6, -40.0, "low", "low"),
             "ss_cold": ngspice.Corner("ss_cold", "ss", 3.0, -40.0, "high", "high")}
    return table[name]


# operating point of equation (17) against ngspice .op

PROBES = ("mn1", "mn3", "mn4", "mn5", "mn6")


def operating_deck(data, point, name):
    net = netlist.render("detector", data)
    device = "@m.x1.x{0}.msky130_fd_pr__nfet_g5v0d10v5"
    saves = " ".join(f"{device.format(probe)}[id] {device.format(probe)}[vgs]" for probe in PROBES)
    prints = "\n".join(f"let i_{probe} = {device.format(probe)}[id]\nlet v_{probe} = {device.format(probe)}[vgs]\n"
                       f"print i_{probe} v_{probe}" for probe in PROBES)
    # hold has no DC balance (MP2 charges it to vdd), so a source holds it; the sweep finds where MN1 carries the pull-up
    return ngspice.Deck(name, net + f"""
vdd vdd 0 {{vdd}}
vin in 0 {point.peak}
x1 vdd 0 in out detector
vhold x1.hold 0 {point.hold}
.control
save all {saves}
op
{prints}
let tail = v(x1.tail)
print tail
dc vhold {point.hold - 0.15:.4f} {point.hold + 0.15:.4f} 0.0005
let current = {device.format("mn1")}[id]
meas dc held when current={point.ipu}
let vos = held - {point.peak}
print vos
.endc""", corner=corner("tt"), wants=tuple(f"{kind}_{probe}" for probe in PROBES for kind in "iv") + ("vos", "tail"))


def test_operating_point_against_op(sized, tmp_path):
    data, fits, resistors = sized
    sizes = data["devices"]
    model = detector.models(fits, sizes, "tt")
    point = detector.operating_point(sizes, model, detector.resistance_at(sizes, resistors, "tt"), 3.3, 1.3)
    found = ngspice.run([operating_deck(data, point, "operating")], tmp_path)[0]

    # currents within 5 %, gate voltages within 25 mV, Vos within 20 mV
    assert found["i_mn5"] == pytest.approx(point.ir, rel=0.05)
    assert found["i_mn4"] == pytest.approx(point.ib, rel=0.05)
    assert found["i_mn6"] == pytest.approx(point.iout, rel=0.05)
    assert found["v_mn5"] == pytest.approx(point.vgs5, abs=0.025)
    assert found["v_mn3"] == pytest.approx(point.vgs3, abs=0.025)
    assert found["vos"] == pytest.approx(point.vos, abs=0.020)


def test_printed_reference_solves_equation_17(sized):
    data, fits, resistors = sized
    sizes = dict(data["devices"], MN2=dict(data["devices"]["MN2"], w=detector.equations_only(data["devices"], fits, resistors)))
    model = detector.models(fits, sizes, "tt")
    error, *_ = detector.printed_error(sizes, model, detector.resistance_at(sizes, resistors, "tt"), 3.3)
    assert abs(error) < 2e-3


# design figures against the benches, at one point each

def test_centre_and_shift_against_capture(sized, tmp_path):
    data, *_ = sized
    net = netlist.render("detector", data)
    decks = [ngspice.Deck(name, net + bench("capture"), corner(name)) for name in ("tt", "tt_low")]
    high, low = ngspice.run(decks, tmp_path)

    def centre(figures):
        values = [value for key, value in figures.items() if key.startswith(("error_first", "error_last"))]
        return (max(values) + min(values)) / 2

    point = data["point"]
    assert centre(high) == pytest.approx(point["centre_mv"], abs=15)
    assert centre(high) - centre(low) == pytest.approx(point["supply_shift_mv"], abs=10)


def test_mismatch_sigma_against_monte_carlo(sized, tmp_path):
    data, *_ = sized
    net = netlist.render("detector", data)
    decks = [ngspice.Deck(f"sample{seed}", net + bench("capture"), corner("tt_low"), seed=seed) for seed in range(1, 41)]
    errors = [figures["error_1v3_mv"] for figures in ngspice.run(decks, tmp_path)]
    mean = sum(errors) / len(errors)
    sigma = math.sqrt(sum((error - mean) ** 2 for error in errors) / (len(errors) - 1))
    assert 0.6 < data["point"]["mismatch_sigma_mv"] / sigma < 1.6


def test_acquisition_estimate_against_bench(sized, tmp_path):
    data, *_ = sized
    found = ngspice.run([ngspice.Deck("acquire", netlist.render("detector", data) + bench("acquire"), corner("ss_hot"))],
                        tmp_path)[0]
    assert 0.5 < data["point"]["acquisition_ss_hot_us"] / found["time_us"] < 2.0


def test_supply_estimate_against_bench(sized, tmp_path):
    data, *_ = sized
    found = ngspice.run([ngspice.Deck("supply", netlist.render("detector", data) + bench("supply"), corner("ff_cold"))],
                        tmp_path)[0]
    assert data["point"]["supply_ff_cold_ua"] == pytest.approx(found["idd_ua"], rel=0.1)


def test_headroom_against_op(sized, tmp_path):
    data, fits, resistors = sized
    sizes = data["devices"]
    model = detector.models(fits, sizes, "ff_cold")
    margin, point = detector.headroom(sizes, model, detector.resistance_at(sizes, resistors, "ff_cold"), 3.6)
    deck = operating_deck(data, point, "headroom")
    deck = replace(deck, corner=corner("ff_cold"))
    found = ngspice.run([deck], tmp_path)[0]

    # the simulated tail at the equations' hold, against the equations' tail
    assert found["tail"] == pytest.approx(point.tail, abs=0.03)
    assert margin * 1000 == pytest.approx(data["point"]["headroom_ff_cold_mv"], abs=0.5)


def test_charge_budget_against_simulation(sized, tmp_path):
    data, fits, resistors = sized
    sizes = data["devices"]
    model = detector.models(fits, sizes, "ss_cold")
    budget, point = detector.charge_budget(sizes, model, detector.resistance_at(sizes, resistors, "ss_cold"), 3.0)

    # hold pinned at 0 V by a source, whose current is the charge MP2 delivers while the pulse rises
    rise = 1.0 / detector.SLOPE
    deck = ngspice.Deck("budget", netlist.render("detector", data) + f"""
vdd vdd 0 {{vdd}}
x1 vdd 0 in out detector
vhold x1.hold 0 0
vin in 0 pwl(0 0 {rise:g} 1.0)
.tran 10n {rise:g} 0 50n
.meas tran charge integ i(vhold) from=0 to={rise:g}
.meas tran simulated param='charge / ({detector.capacitance(sizes):g} * {point.hold:g})'
""", corner=corner("ss_cold"), wants=("simulated",))
    found = ngspice.run([deck], tmp_path)[0]
    assert 0.5 < budget / found["simulated"] < 2.0


# the tool's own limits, a case just past each

def test_window_centre_limit():
    fits_at = detector.Window(shift=30.0, spread=10.0, sigma=9.0)
    assert fits_at.lower < fits_at.upper
    edge = (detector.HELD_LIMIT - 5.0) - (-detector.YIELD_LIMIT + 30.0 + 5.0)
    exact = detector.Window(shift=30.0, spread=10.0, sigma=edge / detector.YIELD_Z)
    assert exact.centre == pytest.approx(exact.upper)
    with pytest.raises(detector.DesignError, match="no window"):
        _ = detector.Window(shift=30.0, spread=10.0, sigma=edge / detector.YIELD_Z + 0.01).centre


GOOD = {"headroom_ff_cold_mv": 100.0, "charge_budget_ff_cold": 10.0, "acquisition_ss_hot_us": 0.3,
        "supply_ff_cold_ua": 16.0}


@pytest.mark.parametrize("name, inside, outside", [
    ("headroom_ff_cold_mv", 0.0, -0.1),
    ("charge_budget_ff_cold", detector.CHARGE_MARGIN, detector.CHARGE_MARGIN - 0.01),
    ("acquisition_ss_hot_us", detector.SETTLE_BUDGET * 1e6, detector.SETTLE_BUDGET * 1e6 + 0.01),
    ("supply_ff_cold_ua", detector.SUPPLY_LIMIT * 1e6, detector.SUPPLY_LIMIT * 1e6 + 0.1),
])
def test_checks_just_past_each_limit(name, inside, outside):
    detector.judge(dict(GOOD, **{name: inside}))
    with pytest.raises(detector.DesignError):
        detector.judge(dict(GOOD, **{name: outside}))


def test_checks_refuse_a_missing_figure():
    with pytest.raises(detector.DesignError):
        detector.judge(dict(GOOD, supply_ff_cold_ua=math.nan))


def test_headroom_margin_sign(sized):
    data, fits, resistors = sized
    sizes = data["devices"]
    model = detector.models(fits, sizes, "ss_cold")
    resistance = detector.resistance_at(sizes, resistors, "ss_cold")
    margin, point = detector.headroom(sizes, model, resistance, 3.0)
    assert margin > 0

    # a threshold raised well past the margin, less the body effect it gives back, leaves MN4 short
    raised = dict(model, MN1=replace(model["MN1"], vt=model["MN1"].vt + 2 * margin + 0.05,
                                     vcc=model["MN1"].vcc + 2 * margin + 0.05))
    assert detector.headroom(sizes, raised, resistance, 3.0)[0] < 0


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
    (tmp_path / "report.json").write_text('{"verdict": "PASS", "checks": {"spec": {"notes": []}}}')
    (tmp_path / "spec" / "values.csv").write_text("row,where\nheld_error,tt\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.render("detector", KIT, tmp_path, limits)
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nheld_error,tt,5.5,mV,layout\n"
                                                  "droop,ss_hot temp=27,-0.25,mV/ms,layout\n")
    text = datasheet.render("detector", KIT, tmp_path, limits)
    assert "5.5 mV" in text and "-0.25 mV/ms" in text and "-20 to 20 mV" in text
