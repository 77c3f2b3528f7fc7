import math

import pytest

from minhold import devices, kits, netlist, ngspice, sizing

KITS = sorted(kits.KITS)
STANDIN = devices.Junction("tt_27", "tt", 27.0, (1e-8, 1e-7, 1e-6), (0.5, 0.6, 0.7), 1e-17)


def sized(kit, **counts):
    data = sizing.load(sizing.path_of("bandgap", "sky130"), "bandgap")
    data["kit"] = kit
    for name, count in counts.items():
        data["devices"][name] = {"count": count}
    return data


def drawn(text, name):
    return [line.split() for line in text.split("\n") if line.split()[:1] and line.split()[0].startswith(name)]


# interpolation
def test_interpolation_is_linear_in_ln_of_the_current():
    table = {"tt_27": STANDIN}
    assert devices.veb(table, "tt_27", math.sqrt(1e-8 * 1e-7)) == pytest.approx(0.55, abs=1e-9)
    assert devices.veb(table, "tt_27", 1e-6) == pytest.approx(0.7, abs=1e-9)


@pytest.mark.parametrize("current, expected", [(1e-8 * 1.01, 0.5 + 0.1 * math.log10(1.01)),
                                               (1e-6 * 0.99, 0.7 + 0.1 * math.log10(0.99))])
def test_current_just_inside_the_table_is_read(current, expected):
    assert devices.veb({"tt_27": STANDIN}, "tt_27", current) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("current", [1e-8 * 0.99, 1e-6 * 1.01])
def test_current_just_outside_the_table_is_refused(current):
    with pytest.raises(devices.FitError, match="lies outside the PNP table, 1e-08 A to 1e-06 A"):
        devices.veb({"tt_27": STANDIN}, "tt_27", current)


def test_missing_corner_is_refused():
    with pytest.raises(devices.FitError, match="no PNP table at corner 'ss_125': only tt_27"):
        devices.veb({"tt_27": STANDIN}, "ss_125", 1e-7)


@pytest.mark.parametrize("table, message", [
    ({}, "no PNP table"),
    (None, "no PNP table"),
    ({"tt_27": (0.5, 0.6, 0.7)}, "garbled"),
    ({"tt_27": devices.Junction("tt_27", "tt", 27.0, (1e-8, 1e-7), (0.6, 0.5), 1e-17)}, "veb does not rise"),
    ({"tt_27": devices.Junction("tt_27", "tt", 27.0, (1e-8, 1e-7, 1e-6), (0.5, 0.6), 1e-17)}, "3 currents but 2 veb"),
])
def test_missing_or_garbled_table_is_refused(table, message):
    with pytest.raises(devices.FitError, match=message):
        devices.veb(table, "tt_27", 1e-7)


# fits file
def written(path, junctions=None):
    fits = [next(iter(devices.load_fits("sky130").values()))]
    return devices.write_fits("sky130", fits, "minhold characterise --kit sky130", path, junctions=junctions)


def test_pnp_tables_round_trip(tmp_path):
    path = written(tmp_path / "sky130.toml", {"tt_27": STANDIN})
    assert devices.load_pnp("sky130", path) == {"tt_27": STANDIN}


def test_fits_file_without_pnp_tables_is_refused(tmp_path):
    path = written(tmp_path / "sky130.toml")
    with pytest.raises(devices.FitError, match="no PNP fits, run minhold characterise --kit sky130"):
        devices.load_pnp("sky130", path)


@pytest.mark.parametrize("old, new, message", [
    ("veb = [0.5, ", 'veb = ["x", ', "pnp tt_27: veb is missing or not a list"),
    ("veb = [0.5, 0.6, 0.7]", "veb = [0.5, 0.6]", "pnp tt_27: 3 currents but 2 veb"),
    ("veb = [0.5, 0.6, 0.7]", "veb = [0.5, 0.7, 0.6]", "pnp tt_27: veb does not rise"),
    ("is = 1e-17", "saturation = 1e-17", "pnp tt_27: is is missing or not a number"),
    ("temp = 27.0\ncurrents", "currents", "pnp tt_27: temp is missing or not a number"),
])
def test_garbled_pnp_table_is_refused(tmp_path, old, new, message):
    path = written(tmp_path / "sky130.toml", {"tt_27": STANDIN})
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(devices.FitError, match=message):
        devices.load_pnp("sky130", path)


# kept tables against a deck of their own
@pytest.fixture(scope="module", params=KITS)
def operating_point(request, tmp_path_factory):
    part = kits.get(request.param).device("pnp")
    body = ["Ie 0 emitter dc 1u", f"XQ 0 0 emitter {part.model}", ".control", "op", "let veb = v(emitter)", "print veb",
            ".endc"]
    deck = ngspice.Deck("pnp_1ua", "\n".join(body), ngspice.Corner("tt", "tt", temp=27.0), request.param,
                        wants=("veb",))
    return request.param, ngspice.run([deck], tmp_path_factory.mktemp("runs"))[0]["veb"]


def test_kept_veb_matches_an_operating_point(operating_point):
    kit, measured = operating_point
    assert devices.veb(devices.load_pnp(kit), "tt_27", 1e-6) == pytest.approx(measured, abs=0.5e-3)


def test_kept_saturation_current_matches_the_operating_point(operating_point):
    kit, measured = operating_point
    thermal = 1.380649e-23 * 300.15 / 1.602176634e-19
    assert devices.load_pnp(kit)["tt_27"].saturation == pytest.approx(1e-6 / (math.exp(measured / thermal) - 1),
                                                                       rel=0.01)


@pytest.mark.parametrize("kit", KITS)
def test_kept_veb_falls_as_a_silicon_junction(kit):
    table = devices.load_pnp(kit)
    slope = (devices.veb(table, "tt_125", 1e-6) - devices.veb(table, "tt_m40", 1e-6)) / 165.0 * 1e3
    assert -2.2 < slope < -1.4


@pytest.mark.parametrize("kit", KITS)
def test_kept_tables_cover_every_fit_corner(kit):
    assert sorted(devices.load_pnp(kit)) == sorted(corner.name for corner in devices.JUNCTION_CORNERS)


# bipolar rendering
def test_count_of_one_draws_one_instance():
    lines = drawn(netlist.render("bandgap", sized("sky130")), "XQ1")
    assert lines == [["XQ1", "vss", "vss", "a", "sky130_fd_pr__pnp_05v5_W3p40L3p40"]]


@pytest.mark.parametrize("kit, model", [("sky130", "sky130_fd_pr__pnp_05v5_W3p40L3p40"), ("ihp-sg13g2", "pnpMPA")])
def test_count_of_three_draws_three_instances(kit, model):
    lines = drawn(netlist.render("bandgap", sized(kit, Q2=3)), "XQ2")
    assert lines == [[f"XQ2_{index}", "vss", "vss", "e", model] for index in (1, 2, 3)]


@pytest.mark.parametrize("count, message", [(0, "Q2.count = 0 is not a positive number"),
                                            (2.5, "Q2.count = 2.5 is not a whole number"),
                                            (65, "Q2 count 65 lies outside 1 to 64")])
def test_count_out_of_bounds_is_refused(tmp_path, count, message):
    path = tmp_path / "sky130.toml"
    text = sizing.path_of("bandgap", "sky130").read_text()
    assert "Q2 = {count = 24}" in text
    path.write_text(text.replace("Q2 = {count = 24}", f"Q2 = {{count = {count}}}"))
    with pytest.raises(sizing.SizingError, match=message):
        sizing.load(path, "bandgap")


def test_companion_cells_are_written_beside_the_block(tmp_path):
    assert netlist.companions("detector") == [] and netlist.companions("bandgap") == ["bandgap_load"]
    detector, _ = netlist.write("detector", "sky130", tmp_path)
    bandgap, _ = netlist.write("bandgap", "sky130", tmp_path)
    assert [line.split()[1] for line in detector.read_text().split("\n") if line.startswith(".subckt")] == ["detector"]
    assert [line.split()[1] for line in bandgap.read_text().split("\n") if line.startswith(".subckt")] == [
        "bandgap", "bandgap_load"]
