import math
from pathlib import Path

import pytest

from minhold import devices, kits, netlist, ngspice, sizing
from minhold.blocks.bandgap import equations

KIT = kits.get("sky130")
SIZING = sizing.path_of("bandgap", KIT.name)


@pytest.fixture(scope="module")
def fitted():
    return devices.load_fits(KIT.name), devices.load_resistors(KIT.name), devices.load_pnp(KIT.name)


@pytest.fixture(scope="module")
def committed():
    return sizing.load(SIZING, "bandgap")


def operating_point(tmp_path, data, circuit=None):
    circuit = circuit or netlist.text("bandgap", data)
    body = "\n".join([circuit, "v1 vdd 0 {vdd}", "x1 vdd 0 vref ibias bandgap", "vsense ibias load 0",
                      "x2 load 0 bandgap_load",
                      # the core also balances at zero current, so the solver starts near the operating point
                      ".nodeset v(x1.pg)=2.0 v(x1.a)=0.65 v(x1.b)=0.65 v(vref)=0.7",
                      ".control", "op", "let vref_v = v(vref)", "let ibias_ua = i(vsense) * 1e6",
                      "let emitter_v = v(x1.a)", "let lower_v = v(x1.e)", "let tap_v = v(x1.t)",
                      "print vref_v ibias_ua emitter_v lower_v tap_v", ".endc"])
    deck = ngspice.Deck("bandgap_op", body, kit=KIT.name,
                        wants=("vref_v", "ibias_ua", "emitter_v", "lower_v", "tap_v"))
    return ngspice.run([deck], tmp_path)[0]


# equations against the netlist

def test_equations_match_the_operating_point(tmp_path, fitted, committed):
    fits, resistors, pnp = fitted
    sizes = committed["devices"]
    typical = equations.core(sizes, resistors, pnp, "tt_27")
    found = operating_point(tmp_path, committed)

    # 2 % on the currents and vref, 5 mV on the emitter nodes: a factor of 2 or R1 and R2 swapped move them by far
    # more, and the op-amp's systematic offset and the mirror's drain voltages leave about 1 %
    assert found["ibias_ua"] == pytest.approx(typical.current * 1e6, rel=0.02)
    assert found["vref_v"] == pytest.approx(typical.vref, rel=0.02)
    assert found["emitter_v"] == pytest.approx(typical.emitter, abs=5e-3)
    r1 = equations.resistance(resistors, "tt_27", sizes["R1"])
    assert found["lower_v"] == pytest.approx(typical.emitter - typical.ptat * r1, abs=5e-3)
    tap = typical.emitter * equations.resistance(resistors, "tt_27", sizes["R2T"]) / (
        equations.resistance(resistors, "tt_27", sizes["R2A"]) + equations.resistance(resistors, "tt_27", sizes["R2T"]))
    assert found["tap_v"] == pytest.approx(tap, abs=5e-3)


def test_tolerances_catch_swapped_resistors_and_a_factor_of_two(fitted, committed):
    _, resistors, pnp = fitted
    sizes = committed["devices"]
    typical = equations.core(sizes, resistors, pnp, "tt_27")
    r1 = equations.resistance(resistors, "tt_27", sizes["R1"])
    r2 = equations.resistance(resistors, "tt_27", sizes["R2B"])
    r3 = equations.resistance(resistors, "tt_27", sizes["R3"])
    # the branch current with R1 and R2 exchanged in I = VT ln(N)/R1 + VEB/R2
    swapped = equations.thermal(27.0) * math.log(sizes["Q2"]["count"]) / r2 + typical.emitter / r1
    assert abs(swapped / typical.current - 1) > 0.1
    assert abs(r3 * swapped / typical.vref - 1) > 0.1
    assert abs(2 * typical.current / typical.current - 1) > 0.1


def test_committed_sizing_is_the_equations_own(fitted, committed):
    found = equations.design(KIT, *fitted, committed["devices"]["MN7"])
    assert found.sizes == committed["devices"]
    assert found.point == pytest.approx(committed["point"], rel=1e-5)


# rules

def test_vref_is_equal_at_both_ends_of_the_box(fitted, monkeypatch):
    _, resistors, pnp = fitted
    # the solve works in ohms, so the lengths below are taken exactly rather than on the layout's grid
    monkeypatch.setattr(equations, "resistance", lambda resistors, corner, sizes: resistors[corner][0] * sizes["l"]
                        + sizes["segments"] * resistors[corner][1])
    r1, r2, r3 = equations.resistors_for(resistors, pnp)
    sizes = {"R1": {"l": (r1 - resistors["tt_27"][1]) / resistors["tt_27"][0], "segments": 1},
             "R2A": {"l": (r2 - r3 - resistors["tt_27"][1]) / resistors["tt_27"][0], "segments": 1},
             "R2T": {"l": (r3 - resistors["tt_27"][1]) / resistors["tt_27"][0], "segments": 1},
             "R2B": {"l": (r2 - resistors["tt_27"][1]) / resistors["tt_27"][0], "segments": 1},
             "R3": {"l": (r3 - resistors["tt_27"][1]) / resistors["tt_27"][0], "segments": 1},
             "Q1": {"count": 1}, "Q2": {"count": equations.RATIO}}
    cold, typical, hot = (equations.core(sizes, resistors, pnp, name) for name in ("tt_m40", "tt_27", "tt_125"))
    # the solve scales R1 by the poly's coefficient alone, and the heads' own coefficient leaves about 0.03 %
    assert cold.vref == pytest.approx(hot.vref, rel=5e-4)
    assert typical.current == pytest.approx(equations.CURRENT, rel=1e-6)
    assert typical.vref == pytest.approx(equations.VREF, rel=1e-6)


def test_folded_keeps_segments_within_their_length():
    resistors = {"tt_27": (1000.0, 500.0)}
    # 150 um and its heads fit one segment; a micrometre more takes two
    assert equations.folded(resistors, "tt_27", 1000.0 * 150 + 500.0) == {"l": 150.0, "segments": 1}
    assert equations.folded(resistors, "tt_27", 1000.0 * 151 + 500.0)["segments"] == 2
    with pytest.raises(netlist.NetlistError, match="no resistor"):
        equations.folded(resistors, "tt_27", 100.0)


def with_offset(data, offset):
    """The netlist of a sizing with an offset in series with the op-amp's input at a."""
    circuit = netlist.text("bandgap", data)
    line = next(line for line in circuit.split("\n") if line.startswith("XMP8 "))
    words = line.split()
    assert words[2] == "a"
    return circuit.replace(line, " ".join([words[0], words[1], "a_offset", *words[3:]])
                           + f"\nvoffset a_offset a {offset:g}")


def test_offset_moves_vref_as_the_netlist_does(tmp_path, fitted, committed):
    _, resistors, pnp = fitted
    sizes = committed["devices"]
    step = 1e-3
    predicted = [equations.core(sizes, resistors, pnp, "tt_27", sign * step).vref for sign in (1, -1)]
    found = [operating_point(tmp_path / f"offset{sign}", committed, with_offset(committed, sign * step))["vref_v"]
             for sign in (1, -1)]
    # the PTAT part alone would give about 15 % less, and an offset of the other sign the opposite slope
    slope = (predicted[0] - predicted[1]) / (2 * step)
    assert slope == pytest.approx((found[0] - found[1]) / (2 * step), rel=0.05)


# the sizing file

def test_garbled_bandgap_sizing_is_refused_by_name(tmp_path):
    path = tmp_path / "sky130.toml"
    path.write_text(SIZING.read_text().replace("[devices]", "[devices"))
    with pytest.raises(sizing.SizingError, match=str(path)):
        sizing.load(path, "bandgap")


def test_missing_bandgap_device_is_refused_by_name(tmp_path):
    path = tmp_path / "sky130.toml"
    path.write_text("\n".join(line for line in SIZING.read_text().split("\n") if not line.startswith("Q2 =")))
    with pytest.raises(sizing.SizingError, match="Q2"):
        sizing.load(path, "bandgap")


def test_missing_bandgap_sizing_is_refused_by_name(tmp_path):
    with pytest.raises(sizing.SizingError, match="no sizing file"):
        sizing.load(tmp_path / "sky130.toml", "bandgap")


# start-up with the op-amp's offset, in a copy of the netlist

OFFSET_CASES = [(corner, sign) for corner in ("ss_cold_low", "ss_hot") for sign in (-1, 1)]


@pytest.mark.parametrize("corner, sign", OFFSET_CASES)
def test_starts_with_five_sigma_of_offset(tmp_path, committed, corner, sign):
    offset = sign * equations.OFFSET_SIGMAS * committed["point"]["offset_sigma_mv"] * 1e-3
    circuit = with_offset(committed, offset)
    text = (sizing.ROOT / "benches" / "bandgap" / "startup.sp").read_text()
    body = circuit + "\n".join(text.split("\n")[1:])
    at = {"ss_cold_low": ngspice.Corner("ss_cold_low", "ss", 3.0, -40.0, "high", "high"),
          "ss_hot": ngspice.Corner("ss_hot", "ss", 3.0, 125.0, "high", "high")}[corner]
    found = ngspice.run([ngspice.Deck(f"startup_{corner}_{sign}", body, at, kit=KIT.name,
                                      wants=("vref_v", "time_us", "startup_v"))], tmp_path)[0]
    assert 0.5 <= found["vref_v"] <= 0.95
    assert found["time_us"] <= 50
    assert found["startup_v"] < 0.1


# the spread that the equations predict against the project's own Monte Carlo runner

def test_spread_prediction_within_a_factor_of_one_and_a_half(tmp_path, committed):
    from minhold import blocks, montecarlo
    circuit = netlist.text("bandgap", committed)
    corner = ngspice.Corner("tt", "tt", 3.0, 27.0)
    found = montecarlo.spread(blocks.get("bandgap"), circuit, "dc", "vref_v", corner,
                              range(montecarlo.CONFIRM_SEEDS, montecarlo.CONFIRM_SEEDS + 40), KIT.name, tmp_path)
    assert not found.failed
    ratio = found.relative / (committed["point"]["spread_pct"] / 100)
    assert 1 / 1.5 <= ratio <= 1.5


# what the sizing refuses

@pytest.mark.parametrize("change, message", [
    ({"vref_ss_hot_v": 0.4999}, "vref at ss_hot"), ({"vref_ff_cold_v": 0.9501}, "vref at ff_cold"),
    ({"spread_pct": 1.0001}, "spread of vref"), ({"supply_ff_cold_ua": 20.001}, "supply current"),
    ({"ptat_per_offset_sigma": 0.0301}, "PTAT part"), ({"release_share": 0.00359, "unstable_share": 0.000359001},
                                                        "unstable point"),
    ({"release_share": 1.0}, "never lets go")])
def test_a_point_just_past_a_limit_is_missed(committed, change, message):
    point = {**committed["point"], **change}
    assert any(message in miss for miss in equations.misses(point))


@pytest.mark.parametrize("change", [{"vref_tt_v": 0.5}, {"vref_tt_v": 0.95}, {"spread_pct": 1.0},
                                    {"supply_ff_cold_ua": 20.0}, {"ptat_per_offset_sigma": 0.03},
                                    {"release_share": 0.00359, "unstable_share": 0.000359}])
def test_a_point_at_its_limit_is_met(committed, change):
    assert equations.misses({**committed["point"], **change}) == []


def test_a_point_without_a_figure_fails(committed):
    point = dict(committed["point"])
    point.pop("spread_pct")
    point["release_share"] = "most"
    with pytest.raises(equations.DesignError, match="no spread_pct, release_share"):
        equations.misses(point)
