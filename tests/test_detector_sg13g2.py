from pathlib import Path
from string import Template

import pytest

from minhold import devices, kits, netlist, ngspice, sizing
from minhold.blocks.detector import equations
from test_detector import balance_pairs

CASES = Path(__file__).parent / "cases"
KIT = kits.get("ihp-sg13g2")
TT = ngspice.Corner("tt", "tt", 3.3, 27.0)


@pytest.fixture(scope="module")
def sized():
    data = sizing.load(sizing.path_of("detector", KIT.name), "detector")
    return data, devices.load_fits(KIT.name), devices.load_resistors(KIT.name)


@pytest.fixture(scope="module")
def balanced(sized, tmp_path_factory):
    return balance_pairs(sized, KIT.name, tmp_path_factory.mktemp("balance"))


@pytest.mark.parametrize("peak", equations.PEAKS)
def test_operating_point_against_the_dc_balance(balanced, peak):
    point, found = balanced[peak]

    # the error within 5 mV, the tail within 3 mV and the pull-up current within 3 %, as on SKY130
    assert 1000 * point.error == pytest.approx(found["error_mv"], abs=5)
    assert point.tail == pytest.approx(found["tail_v"], abs=0.003)
    assert point.ipu == pytest.approx(found["pull_up_a"], rel=0.03)


def test_operating_point_against_op(sized, balanced, tmp_path):
    data, *_ = sized
    point, found = balanced[1.3]

    # the PSP instance has no gate voltage of its own to print, so VGS is read from the nodes
    names = {"mn3": "x1.xmn3", "mn4": "x1.xmn4", "mn5": "x1.xmn5", "mn6": "x1.xmn6"}
    saves = " ".join(KIT.current("nmos", path) for path in names.values())
    prints = "\n".join(f"let i_{name} = abs({KIT.current('nmos', path)})\nprint i_{name}" for name, path in names.items())
    prints += "\nlet vgs5 = v(x1.bias)\nlet vgs3 = v(x1.hold) - v(out)\nprint vgs5 vgs3"
    body = Template((CASES / "operating_point.sp").read_text()).substitute(peak=1.3, hold=found["held"], saves=saves,
                                                                           prints=prints)
    deck = ngspice.Deck("operating", netlist.render("detector", data) + "\n" + body, corner=TT, kit=KIT.name,
                        wants=("i_mn3", "i_mn4", "i_mn5", "i_mn6", "vgs5", "vgs3", "tail"))
    figures = ngspice.run([deck], tmp_path)[0]

    # currents within 1.5 %, gate voltages within 3 mV and Vos within 5 mV, so a factor of 2 fails each
    assert figures["i_mn5"] == pytest.approx(point.ir, rel=0.015)
    assert figures["i_mn4"] == pytest.approx(point.ib, rel=0.015)
    assert figures["i_mn6"] == pytest.approx(point.iout, rel=0.015)
    assert figures["i_mn3"] == pytest.approx(point.iout, rel=0.015)
    assert figures["vgs5"] == pytest.approx(point.vgs5, abs=0.003)
    assert figures["vgs3"] == pytest.approx(point.vgs3, abs=0.003)
    assert point.vos == pytest.approx(found["held"] - 1.3, abs=0.005)


def test_sizing_checks_hold(sized):
    data, fits, resistors = sized
    found = equations.checks(data["devices"], fits, resistors)
    assert found["supply_ff_cold_ua"] < equations.SUPPLY_LIMIT * 1e6
    assert found["headroom_ff_cold_mv"] > 0 and found["headroom_ss_cold_mv"] > 0


def test_capacitor_from_the_kit_density(sized):
    data, fits, resistors = sized
    unit = data["devices"]["C"]
    assert equations.capacitance(data["devices"], KIT.name) == pytest.approx(1.5e-15 * unit["w"] * unit["l"] * unit["m"])

    # the design rules draw two units of 1 pF at the kit's own density
    rules = equations.rule_sizes(fits, resistors)
    assert rules["C"]["w"] == pytest.approx(25.8)
    assert equations.capacitance(rules, KIT.name) == pytest.approx(2e-12, rel=0.01)
