from pathlib import Path
from string import Template

import pytest

from minhold import ngspice

BENCHES = Path(__file__).resolve().parent.parent / "benches" / "bandgap"
STANDIN = Template((Path(__file__).parent / "cases" / "bandgap_standin.sp").read_text())
BIAS = "isource vdd ibias 2u"


def standin(vref, bias=BIAS):
    """A bandgap whose vref follows the given source line, and whose ibias is the given current."""
    return STANDIN.substitute(vref=vref, bias=bias)


def pwl(points):
    return "vref vref vss pwl(" + " ".join(f"{time:.9g} {value:.9g}" for time, value in points) + ")"


def run(tmp_path, name, circuit, wants=()):
    body = circuit + "\n".join((BENCHES / f"{name}.sp").read_text().split("\n")[1:])
    return ngspice.run([ngspice.Deck(name, body, wants=wants)], tmp_path)[0]


# tempco

@pytest.mark.parametrize("slope, square", [(-1e-4, 2e-7), (1e-4, -2e-7)], ids=["highest_cold", "highest_hot"])
def test_tempco_is_the_box_of_the_curve(tmp_path, slope, square):
    # 0.7 V at 27 C and monotonic over the range, so the ends are the extremes: 0.7075978 V at -40 C and 0.6921208 V
    # at 125 C one way, 0.6924022 V and 0.7078792 V the other; 0.015477 V / (0.7 V * 165 K) is 134.0 ppm/C
    source = f"bvref vref vss v = 0.7 + {slope:g} * (temper - 27) + {square:g} * (temper - 27) * (temper - 27)"
    figures = run(tmp_path, "tempco", standin(source), wants=("tc_ppm",))
    assert figures["tc_ppm"] == pytest.approx(134.0, rel=1e-4)
    assert figures["vref_v"] == pytest.approx(0.7, abs=1e-6)


def test_tempco_of_a_zero_reference_fails(tmp_path):
    with pytest.raises(ngspice.MeasureError, match="tc_ppm"):
        run(tmp_path, "tempco", standin("vref vref vss 0"), wants=("tc_ppm",))


# line

@pytest.mark.parametrize("slope", [0.002, -0.002])
def test_line_change_is_a_magnitude(tmp_path, slope):
    vref = f"bvref vref vss v = 0.7 + {slope:g} * (v(vdd) - 3.0)"
    bias = f"bbias vdd ibias i = 2u * (1 + {slope * 10:g} * (v(vdd) - 3.0))"
    figures = run(tmp_path, "line", standin(vref, bias), wants=("vref_change_pct", "ibias_change_pct"))
    # 0.6 V of supply moves vref by 1.2 mV of 0.7 V, and ibias by 1.2 % of its value at 3.0 V
    assert figures["vref_change_pct"] == pytest.approx(0.1714286, rel=1e-4)
    assert figures["ibias_change_pct"] == pytest.approx(1.2, rel=1e-4)
    assert figures["vref_v"] == pytest.approx(0.7 + slope * 0.3, abs=1e-6)


def test_line_of_a_zero_reference_fails(tmp_path):
    with pytest.raises(ngspice.MeasureError, match="vref_change_pct"):
        run(tmp_path, "line", standin("vref vref vss 0"))


# startup

def settling(level, until):
    """vref ramps from 2 us to 12 us to level, holds it until the given time, then sits at 0.7 V."""
    return standin(pwl([(0, 0), (2e-6, 0), (12e-6, level), (until, level), (until + 1e-9, 0.7)]))


def test_startup_just_inside_the_band(tmp_path):
    # 0.706 V lies 0.86 % above 0.7 V, so vref last leaves the band on the ramp, at 2 + 10 * 0.693 / 0.706 us
    figures = run(tmp_path, "startup", settling(0.706, 30e-6), wants=("time_us",))
    assert figures["time_us"] == pytest.approx(11.816, abs=0.06)
    assert figures["vref_v"] == pytest.approx(0.7, abs=1e-6)
    assert figures["startup_v"] == pytest.approx(0, abs=1e-6)


def test_startup_just_outside_the_band(tmp_path):
    # 0.7075 V lies 1.07 % above 0.7 V, so vref leaves the band last when it falls to 0.7 V at 30 us
    assert run(tmp_path, "startup", settling(0.7075, 30e-6), wants=("time_us",))["time_us"] == pytest.approx(30, abs=0.01)


def test_startup_of_a_zero_reference_fails(tmp_path):
    with pytest.raises(ngspice.MeasureError, match="time_us"):
        run(tmp_path, "startup", standin("vref vref vss 0"), wants=("time_us",))


@pytest.mark.parametrize("name", ["dc", "startup", "supply"])
def test_a_reference_that_still_moves_fails(tmp_path, name):
    # a 1 mV square wave of 7 us period, as the loop's relaxation leaves it on a smaller scale
    moving = "vref vref vss pulse(0.7 0.701 0 10n 10n 3.5u 7u)"
    with pytest.raises(ngspice.MeasureError, match="vref_v"):
        run(tmp_path, name, standin(moving))
