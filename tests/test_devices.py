import math
from pathlib import Path

import numpy
import pytest

from minhold import cli, devices, kits, netlist, ngspice, sizing, spec
from minhold.blocks.detector import equations

CASES = Path(__file__).parent / "cases"
THERMAL = devices.BOLTZMANN * 300.15 / devices.CHARGE


def made_up(vt=0.7, kp=80.0, length=2.0, width=4.0, swing=130.0, lambda_=0.01, gamma=0.7,
            start=0.0, top=3.3, step=0.01):
    """Figures of a deck for a device that obeys the square law above VT and a pure exponential below it."""
    vgs = numpy.round(numpy.arange(start, top + step / 2, step), 6)
    figures = {}
    for name, (drain, bias) in devices.SWEEPS.items():
        threshold = vt + gamma * (math.sqrt(devices.PHI + bias) - math.sqrt(devices.PHI))
        overdrive = vgs - threshold
        current = kp * 1e-6 / 2 * width / length * numpy.maximum(overdrive, 0) ** 2
        current += 1e-8 * 10 ** (numpy.minimum(overdrive, 0) * 1000 / swing)
        current *= 1 + lambda_ * drain
        for index, (gate, value) in enumerate(zip(vgs, current)):
            figures[f"{name}_vgs_{index}"] = float(gate)
            figures[f"{name}_id_{index}"] = float(value)
    return figures


# where each kit's 2 um by 4 um NMOS lies at tt and 27 C: VT in V, KP in uA/V^2, swing in mV a decade
RANGES = {"sky130": {"vt": (0.6, 0.85), "kp": (60, 100), "swing": (120, 145)},
          "ihp-sg13g2": {"vt": (0.5, 0.7), "kp": (90, 125), "swing": (75, 90)}}


@pytest.fixture(scope="module", params=sorted(RANGES))
def measured(request, tmp_path_factory):
    deck = devices.deck("nmos", 2.0, request.param, devices.WIDTH)
    figures = ngspice.run([deck], tmp_path_factory.mktemp("runs"))[0]
    return figures, devices.fit(figures, "nmos", 2.0), RANGES[request.param]


def point(figures, gate):
    index = round(gate / devices.STEP)
    return figures[f"saturated_vgs_{index}"], figures[f"saturated_id_{index}"]


# hand calculations from the same sweep
def test_vt_and_kp_match_two_points(measured):
    figures, fit, ranges = measured
    (low, first), (high, second) = point(figures, 1.0), point(figures, 1.7)
    slope = (math.sqrt(second) - math.sqrt(first)) / (high - low)
    vt = low - math.sqrt(first) / slope
    kp = 2 * slope ** 2 * 2.0 / devices.WIDTH * 1e6

    # a chord of the bent sqrt(ID) curve differs from the fitted line by about 10 mV and 1 percent
    assert fit.vt == pytest.approx(vt, abs=0.02)
    assert fit.kp == pytest.approx(kp, rel=0.05)
    assert ranges["vt"][0] < fit.vt < ranges["vt"][1] and ranges["kp"][0] < fit.kp < ranges["kp"][1]


def test_swing_matches_a_decade(measured):
    figures, fit, ranges = measured
    low, current = point(figures, round(fit.vt - 0.22, 2))
    gates = numpy.array([point(figures, index * devices.STEP)[0] for index in range(100)])
    logs = numpy.log10([point(figures, index * devices.STEP)[1] for index in range(100)])
    high = numpy.interp(math.log10(current) + 1, logs, gates)
    swing = (high - low) * 1000

    assert fit.swing == pytest.approx(swing, rel=0.03)
    assert fit.n == pytest.approx(swing / (1000 * THERMAL * math.log(10)), rel=0.03)
    assert ranges["swing"][0] < fit.swing < ranges["swing"][1]


def test_body_and_drain_raise_the_current(measured):
    _, fit, _ = measured
    assert 0 < fit.lambda_ < 0.05
    assert 0.3 < fit.gamma < 1.2


# made-up device
def test_fit_recovers_a_made_up_device():
    fit = devices.fit(made_up(), "nmos", 2.0)
    assert fit.vt == pytest.approx(0.7, abs=0.005)
    assert fit.kp == pytest.approx(80.0 * 1.03, rel=0.01)
    assert fit.swing == pytest.approx(130.0, rel=0.01)
    assert fit.lambda_ == pytest.approx(0.01, rel=0.02)
    assert fit.gamma == pytest.approx(0.7, rel=0.02)


def test_pmos_fits_in_magnitudes():
    fit = devices.fit(made_up(vt=0.8, kp=26.0), "pmos", 2.0)
    assert fit.device == "pmos" and fit.vt == pytest.approx(0.8, abs=0.005)


@pytest.mark.parametrize("order", [(100.0, 130.0), (130.0, 100.0)])
def test_swing_takes_the_steepest_run(order, monkeypatch):
    monkeypatch.setattr(devices, "SPAN", 3)
    vgs = numpy.round(numpy.arange(0.0, 1.0, 0.01), 6)
    slopes = numpy.where(vgs < 0.625, 1000 / order[0], 1000 / order[1])
    logs = numpy.concatenate([[0.0], numpy.cumsum(slopes[:-1] * 0.01)]) - 12
    assert devices.swing(vgs, 10 ** logs, vt=0.8)[0] == pytest.approx(100.0, rel=1e-6)


# limits
def test_sweep_must_reach_the_top_of_the_window():
    vt = devices.fit(made_up(), "nmos", 2.0).vt
    with pytest.raises(devices.FitError, match="too short"):
        devices.square(*devices.sweep(made_up(top=vt + devices.STRONG[1] - 0.02), "saturated"))
    devices.square(*devices.sweep(made_up(top=vt + devices.STRONG[1] + 0.02), "saturated"))


def test_sweep_must_start_below_the_subthreshold_window():
    vt = devices.fit(made_up(), "nmos", 2.0).vt
    with pytest.raises(devices.FitError, match="too short"):
        devices.fit(made_up(start=vt - devices.WEAK[0] + 0.02), "nmos", 2.0)
    devices.fit(made_up(start=vt - devices.WEAK[0] - 0.02), "nmos", 2.0)


def test_strong_window_needs_enough_points():
    vgs, current = devices.sweep(made_up(step=0.25), "saturated")
    with pytest.raises(devices.FitError, match="points in the strong-inversion window"):
        devices.square(vgs, current)
    vgs, current = devices.sweep(made_up(step=0.16), "saturated")
    assert devices.square(vgs, current)[0] == pytest.approx(0.7, abs=0.01)


def test_subthreshold_window_needs_enough_points():
    with pytest.raises(devices.FitError, match="fewer than"):
        devices.fit(made_up(step=0.016), "nmos", 2.0)
    assert devices.fit(made_up(step=0.012), "nmos", 2.0).swing == pytest.approx(130.0, rel=0.01)


@pytest.mark.parametrize("n", [devices.SLOPES[0] * 0.99, devices.SLOPES[1] * 1.01])
def test_slope_factor_out_of_bounds_is_refused(n):
    with pytest.raises(devices.FitError, match="outside"):
        devices.fit(made_up(swing=n * 1000 * THERMAL * math.log(10)), "nmos", 2.0)


@pytest.mark.parametrize("n", [devices.SLOPES[0] * 1.01, devices.SLOPES[1] * 0.99])
def test_slope_factor_in_bounds_is_kept(n):
    assert devices.fit(made_up(swing=n * 1000 * THERMAL * math.log(10)), "nmos", 2.0).n == pytest.approx(n, rel=0.01)


def test_leakage_floor_is_not_taken_for_a_swing():
    vgs, current = devices.sweep(made_up(), "saturated")
    with pytest.raises(devices.FitError, match="outside"):
        devices.swing(vgs, current + 3e-9, 0.7)


# garbled sweeps
def test_missing_point_is_refused():
    figures = made_up()
    del figures["saturated_id_40"]
    with pytest.raises(devices.FitError, match="garbled"):
        devices.fit(figures, "nmos", 2.0)


def test_nan_point_is_refused():
    figures = made_up()
    figures["body_id_200"] = math.nan
    with pytest.raises(devices.FitError, match="not a number"):
        devices.fit(figures, "nmos", 2.0)


def test_falling_gate_voltage_is_refused():
    figures = made_up()
    figures["saturated_vgs_10"], figures["saturated_vgs_11"] = figures["saturated_vgs_11"], figures["saturated_vgs_10"]
    with pytest.raises(devices.FitError, match="does not rise"):
        devices.fit(figures, "nmos", 2.0)


def test_falling_current_is_refused():
    figures = made_up()
    count = sum(key.startswith("saturated_id_") for key in figures)
    currents = [figures[f"saturated_id_{index}"] for index in range(count)]
    for index, value in enumerate(reversed(currents)):
        figures[f"saturated_id_{index}"] = value
    with pytest.raises(devices.FitError):
        devices.fit(figures, "nmos", 2.0)


def test_swapped_current_sense_is_refused():
    figures = {key: -value if "_id_" in key else value for key, value in made_up().items()}
    with pytest.raises(devices.FitError, match="not positive"):
        devices.fit(figures, "nmos", 2.0)


def test_empty_sweep_is_refused():
    with pytest.raises(devices.FitError, match="no points"):
        devices.fit({}, "nmos", 2.0)


def test_current_falling_with_drain_voltage_is_refused():
    with pytest.raises(devices.FitError, match="lambda"):
        devices.fit(made_up(lambda_=-0.01), "nmos", 2.0)


def test_vt_falling_with_body_bias_is_refused():
    with pytest.raises(devices.FitError, match="gamma"):
        devices.fit(made_up(gamma=-0.2), "nmos", 2.0)


def test_unknown_device_is_refused():
    with pytest.raises(devices.FitError, match="mim"):
        devices.deck("mim", 2.0, "sky130")


# fits file
def test_fits_file_round_trip(tmp_path):
    fits = [devices.fit(made_up(), "nmos", 2.0), devices.fit(made_up(vt=0.8, kp=26.0, length=0.5), "pmos", 0.5)]
    path = devices.write_fits("sky130", fits, "minhold characterise --kit sky130", tmp_path / "sky130.toml")
    assert path.read_text().startswith("# written by `minhold characterise --kit sky130`")
    loaded = devices.load_fits("sky130", path)
    assert sorted(loaded) == [("nmos", 2.0, 4.0, "tt_27"), ("pmos", 0.5, 4.0, "tt_27")]
    assert loaded["pmos", 0.5, 4.0, "tt_27"].vt == pytest.approx(fits[1].vt, rel=1e-5)
    assert loaded["nmos", 2.0, 4.0, "tt_27"].gate == pytest.approx(fits[0].gate, rel=1e-5)
    assert loaded["nmos", 2.0, 4.0, "tt_27"].fraction[0] == pytest.approx(fits[0].fraction[0], rel=1e-5)


def test_missing_fits_file_is_refused(tmp_path):
    with pytest.raises(devices.FitError, match="no fits file"):
        devices.load_fits("sky130", tmp_path / "sky130.toml")


def test_garbled_fits_file_is_refused():
    with pytest.raises(devices.FitError, match="not a fits file"):
        devices.load_fits("sky130", CASES / "fits_garbled.toml")


def test_fits_file_with_a_bad_figure_is_refused(tmp_path):
    fits = [devices.fit(made_up(), "nmos", 2.0)]
    path = devices.write_fits("sky130", fits, "minhold characterise --kit sky130", tmp_path / "sky130.toml")
    path.write_text(path.read_text().replace("\nkp = ", '\nkp = "fast"\nspeed = '))
    with pytest.raises(devices.FitError, match="kp is missing or not a number"):
        devices.load_fits("sky130", path)


def test_fits_file_of_another_kit_is_refused(tmp_path):
    path = tmp_path / "sky130.toml"
    path.write_text('kit = "nokit"\n')
    with pytest.raises(devices.FitError, match="nokit"):
        devices.load_fits("sky130", path)


@pytest.mark.parametrize("kit", sorted(kits.KITS))
def test_kept_fits_file_loads(kit):
    fits = devices.load_fits(kit)
    for device, length in devices.sizes(kit):
        for corner in devices.CORNERS:
            assert (device, length, devices.WIDTH, corner.name) in fits


@pytest.mark.parametrize("kit", sorted(kits.KITS))
def test_kept_fits_hold_every_sized_transistor(kit):
    fits = devices.load_fits(kit)
    data = sizing.load(sizing.path_of("detector", kit), "detector")
    for name, generic in sizing.instances("detector").items():
        if generic in devices.POLARITY:
            one = data["devices"][name]
            for corner in devices.CORNERS:
                assert (generic, one["l"], round(one["w"] / one["nf"], 4), corner.name) in fits, name


# gate-voltage and fraction tables
def test_gate_table_against_the_square_law():
    fit = devices.fit(made_up(), "nmos", 2.0)
    density = devices.DENSITIES[-1]
    # the made-up device adds its subthreshold tail and 1 + 3 lambda to the square law
    strong = 0.7 + math.sqrt(2 * density / (80e-6 * 1.03))
    assert fit.gate[-1] == pytest.approx(strong, abs=0.01)
    assert fit.gate_body[-1] - fit.gate[-1] == pytest.approx(0.7 * (math.sqrt(devices.PHI + 1) - math.sqrt(devices.PHI)),
                                                             abs=0.01)
    assert fit.fraction[-1][0] == pytest.approx((1 + 0.01 * 2.0) / (1 + 0.01 * 3.0), rel=1e-3)


def test_fraction_that_falls_with_the_drain_voltage_is_refused():
    figures = made_up()
    count = sum(key.startswith("d100_id_") for key in figures)
    for index in range(count):
        figures[f"d100_id_{index}"] *= 1.2
    with pytest.raises(devices.FitError, match="does not rise with the drain voltage"):
        devices.fit(figures, "nmos", 2.0)


def test_sweep_that_never_reaches_the_top_density_is_refused():
    with pytest.raises(devices.FitError, match="does not rise once through"):
        devices.fit(made_up(kp=0.5), "nmos", 2.0)


@pytest.mark.parametrize("edit", ["short", "falling", "text", "rows", "share", "densities"])
def test_fits_file_with_a_garbled_table_is_refused(tmp_path, edit):
    fits = [devices.fit(made_up(), "nmos", 2.0)]
    path = devices.write_fits("sky130", fits, "minhold characterise --kit sky130", tmp_path / "sky130.toml")
    text = path.read_text()
    gate = next(line for line in text.split("\n") if line.startswith("gate = "))
    fraction = next(line for line in text.split("\n") if line.startswith("fraction = "))
    values = gate[len("gate = ["):-1].split(", ")
    edits = {
        "short": (gate, "gate = [" + ", ".join(values[:-1]) + "]"),
        "falling": (gate, "gate = [" + ", ".join(values[1:2] + values[:1] + values[2:]) + "]"),
        "text": (gate, "gate = [\"x\"" + gate[gate.index(","):]),
        "rows": (fraction, fraction[:fraction.rindex(", [")] + "]"),
        "share": (fraction, "fraction = [[2.0" + fraction[fraction.index(","):]),
        "densities": ("densities = [1e-09", "densities = [2e-09"),
    }
    old, new = edits[edit]
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(devices.FitError):
        devices.load_fits("sky130", path)


def test_fits_of_nokit_are_refused():
    with pytest.raises(kits.KitError, match="nokit"):
        devices.load_fits("nokit")


def test_characterise_refuses_nokit(capsys):
    assert cli.main(["characterise", "--kit", "nokit"]) == 2
    assert "nokit" in capsys.readouterr().err


# the bias resistor as the netlist draws it, against the fits at each sign-off corner; the process corner alone moves
# the high poly 3.4 % at ff_cold, so 0.5 % catches a fit at the wrong process, a head counted once, or a factor of 2
@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_bias_resistor_fit_against_the_drawn_segments(corner, tmp_path):
    data = sizing.load(sizing.path_of("detector", "sky130"), "detector")
    device = kits.get("sky130").device("hires")
    body = netlist.segments("XR top bottom 0 hires {R}".split(), device, data["devices"]["R"])
    body += ["V1 top 0 1", "V2 bottom 0 0", ".control", "op", "let ohms = 1 / abs(i(v2))", "print ohms", ".endc"]
    at = {one.name: one for one in spec.sign_off_corners("detector", "sky130")}[corner]
    found = ngspice.run([ngspice.Deck(f"resistor_{corner}", "\n".join(body), at, wants=("ohms",))], tmp_path)[0]
    expected = equations.resistance_at(data["devices"], devices.load_resistors("sky130"), corner)
    assert found["ohms"] == pytest.approx(expected, rel=0.005)

