import pytest

from minhold import blocks, cli, devices, kits, montecarlo, netlist, ngspice, sizing
from minhold.blocks.detector import equations, slope

KIT = "sky130"


@pytest.fixture
def runs(monkeypatch):
    """Workers asked of ngspice.run, whose first batch stops the command before any ngspice starts."""
    asked = []

    def run(decks, folder="build/runs", workers=None, keep_errors=False, progress=None):
        asked.append(workers)
        raise ngspice.RunError("stopped by the test")

    monkeypatch.setattr(ngspice, "run", run)
    return asked


@pytest.fixture
def circuit(tmp_path):
    path = tmp_path / "detector.spice"
    path.write_text(netlist.render("detector", sizing.load(sizing.path_of("detector", KIT), "detector")))
    return str(path)


def commands(circuit):
    return {"characterise": ["characterise", "--kit", KIT],
            "size": ["size", "detector", "--kit", KIT, "--calibrate", circuit, "--replace-optimised"],
            "slope": ["slope", "detector", "--kit", KIT, "--netlist", circuit]}


# job count
@pytest.mark.parametrize("count", ["0", "-2", "two"])
@pytest.mark.parametrize("name", ["characterise", "size", "slope"])
def test_jobs_below_one_are_refused(name, count, circuit, runs, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(commands(circuit)[name] + ["--jobs", count])
    assert stop.value.code == 2
    assert "--jobs: must be a whole number of 1 or more" in capsys.readouterr().err
    assert runs == []


@pytest.mark.parametrize("name", ["characterise", "size", "slope"])
def test_jobs_reach_ngspice(name, circuit, runs, capsys):
    assert cli.main(commands(circuit)[name] + ["--jobs", "3"]) == 2
    assert runs == [3]
    assert "stopped by the test" in capsys.readouterr().err


def test_default_is_one_run_a_core_and_slope_keeps_its_own(circuit, runs):
    found = commands(circuit)
    cli.main(found["characterise"])
    cli.main(found["size"])
    cli.main(found["slope"])
    assert runs == [None, None, slope.JOBS]


# kits
@pytest.mark.parametrize("arguments", [["netlist", "detector"], ["characterise"], ["size", "detector"],
                                       ["datasheet", "detector"], ["slope", "detector", "--netlist", "none.spice"]])
def test_unknown_kit_is_refused(arguments, runs, capsys):
    assert cli.main(arguments + ["--kit", "nokit"]) == 2
    error = capsys.readouterr().err
    assert "unknown kit 'nokit'" in error
    assert all(name in error for name in kits.KITS)
    assert runs == []


@pytest.mark.parametrize("name", ["netlist", "characterise", "size", "datasheet", "slope"])
def test_help_lists_the_kits(name, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main([name, "--help"])
    assert stop.value.code == 0
    text = " ".join(capsys.readouterr().out.split())
    assert f"kit to use, one of {', '.join(sorted(kits.KITS))}" in text


def test_help_names_the_output_folder(capsys):
    with pytest.raises(SystemExit):
        cli.main(["netlist", "--help"])
    assert "(default build/netlist)" in " ".join(capsys.readouterr().out.split())


# missing files
def test_missing_sizing_file_names_the_remedy(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(sizing, "path_of", lambda block, kit: tmp_path / block / f"{kit}.toml")
    assert cli.main(["netlist", "detector", "--kit", KIT, "--out", str(tmp_path / "netlist")]) == 2
    error = capsys.readouterr().err
    assert "no sizing file" in error
    assert f"make size KIT={KIT} or minhold size detector --kit {KIT}" in error


def test_missing_fits_file_names_the_remedy(monkeypatch, tmp_path, runs, capsys):
    monkeypatch.setattr(devices, "path_of", lambda kit: tmp_path / f"{kit}.toml")
    assert cli.main(["size", "detector", "--kit", KIT]) == 2
    error = capsys.readouterr().err
    assert "no fits file" in error
    assert f"minhold characterise --kit {KIT}" in error
    assert runs == []


STUDY = ["detector", "--kit", "sky130", "--trials", "1", "--samples", "2", "--seed", "1"]


@pytest.mark.parametrize("name", ["optimise", "reference"])
def test_garbled_study_file_is_refused(name, tmp_path, capsys):
    garbled = tmp_path / "study.db"
    garbled.write_text("trials\n")
    assert cli.main([name, *STUDY, "--storage", f"sqlite:///{garbled}"]) == 2
    assert "is not an SQLite study file" in capsys.readouterr().err


def test_unreachable_storage_is_refused(capsys):
    assert cli.main(["optimise", *STUDY, "--storage", "postgresql://127.0.0.1:9/study"]) == 2
    assert "minhold: storage postgresql://127.0.0.1:9/study" in capsys.readouterr().err


def test_resume_needs_the_study(tmp_path, capsys):
    assert cli.main(["optimise", *STUDY, "--storage", f"sqlite:///{tmp_path}/absent.db", "--resume"]) == 2
    assert "no study file" in capsys.readouterr().err


@pytest.mark.parametrize("option, value", [("--trials", "-1"), ("--samples", "two"), ("--seed", "1.5")])
def test_study_counts_must_be_whole(option, value, capsys):
    arguments = list(STUDY)
    arguments[arguments.index(option) + 1] = value
    with pytest.raises(SystemExit):
        cli.main(["optimise", *arguments])
    assert "must be a whole number" in capsys.readouterr().err


def test_one_sample_gives_no_normal_fit(tmp_path, capsys):
    arguments = list(STUDY)
    arguments[arguments.index("--samples") + 1] = "1"
    assert cli.main(["optimise", *arguments, "--storage", f"sqlite:///{tmp_path}/study.db"]) == 2
    assert "2 samples or more" in capsys.readouterr().err


@pytest.mark.parametrize("setting", ["MP2", "MP2=", "=8", "MP2=x", "MP2=0", "MP2=-1"])
def test_refresh_refuses_a_garbled_finger_setting(setting, capsys):
    assert cli.main(["size", "detector", "--kit", "sky130", "--refresh", "--fingers", setting]) == 2
    assert "--fingers" in capsys.readouterr().err


def test_fingers_go_with_refresh(capsys):
    assert cli.main(["size", "detector", "--kit", "sky130", "--fingers", "MP2=8"]) == 2
    assert "goes with --refresh" in capsys.readouterr().err


def test_refresh_has_nothing_to_calibrate(capsys):
    assert cli.main(["size", "detector", "--kit", "sky130", "--refresh", "--calibrate", "build/extracted/detector.spice"]) == 2
    assert "--refresh keeps the sizes" in capsys.readouterr().err


@pytest.mark.parametrize("arguments", [
    ["optimise", *STUDY], ["reference", *STUDY], ["trials", "detector", "--kit", KIT, "--samples", "2", "--seed", "1"],
    ["sim", "detector", "capture", "--kit", KIT, "--samples", "2"], ["size", "detector", "--kit", KIT, "--refresh"],
])
def test_commands_take_the_block_from_the_registry(arguments, monkeypatch, runs, capsys):
    monkeypatch.setattr(blocks, "SEARCHES", {})
    assert cli.main(arguments) == 2
    assert "unknown block 'detector'" in capsys.readouterr().err
    assert runs == []


def test_sim_refuses_an_unknown_corner(capsys):
    assert cli.main(["sim", "detector", "capture_short", "--kit", "sky130", "--samples", "2", "--corner", "nokit"]) == 2
    assert "no corner 'nokit'" in capsys.readouterr().err


@pytest.mark.parametrize("kit, stem", [("sky130", "sky130"), ("ihp-sg13g2", "sg13g2")])
def test_sim_without_a_netlist_names_the_command_that_makes_it(kit, stem, tmp_path, monkeypatch, runs, capsys):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["sim", "detector", "capture_short", "--kit", kit, "--samples", "2"]) == 2
    error = capsys.readouterr().err
    assert f"no netlist at build/netlist/{stem}/detector.spice" in error
    assert f"`minhold netlist detector --kit {kit}`" in error and f"`make netlist KIT={kit}`" in error
    assert runs == []


def test_sim_with_a_missing_named_netlist_fails(tmp_path, runs, capsys):
    assert cli.main(["sim", "detector", "capture_short", "--kit", "sky130", "--samples", "2",
                     "--netlist", str(tmp_path / "absent.spice")]) == 2
    assert "no netlist at" in capsys.readouterr().err
    assert runs == []


# the temperature split that minhold size prints
TERMS = {"follower threshold": 1.25, "follower overdrive": -0.16, "MN2 overdrive": 2.65, "pair thresholds": -0.27,
         "MN1 weak inversion": 0.04, "bias current": 0.06}


def test_temperature_split_lines():
    assert cli.temperature_split(TERMS, 3.57, -0.021) == [
        "error at tt, 3.3 V from -40 C to 125 C: +3.570 mV/K at 1.3 V, the bias current moving -0.021 %/K",
        "  follower threshold       +1.250 mV/K",
        "  follower overdrive       -0.160 mV/K",
        "  MN2 overdrive            +2.650 mV/K",
        "  pair thresholds          -0.270 mV/K",
        "  MN1 weak inversion       +0.040 mV/K",
        "  bias current             +0.060 mV/K",
    ]
    assert cli.temperature_split({}, -1.5, 0.25) == [
        "error at tt, 3.3 V from -40 C to 125 C: -1.500 mV/K at 1.3 V, the bias current moving +0.250 %/K"]


def test_temperature_split_of_the_committed_sizing():
    sizes = sizing.load(sizing.path_of("detector", KIT), "detector")["devices"]
    fits, resistors = devices.load_fits(KIT), devices.load_resistors(KIT)
    terms, total, bias = equations.temperature_terms(sizes, fits, resistors)
    assert sum(terms.values()) == pytest.approx(total, abs=1e-9)

    # the threshold terms by hand from the fitted thresholds at -40 C and 125 C
    cold, hot = equations.models(fits, sizes, "tt_cold"), equations.models(fits, sizes, "tt_hot")
    span = equations.CORNERS["tt_hot"][2] - equations.CORNERS["tt_cold"][2]
    assert span == 165
    assert terms["follower threshold"] == pytest.approx(-1000 * (hot["MN3"].vt - cold["MN3"].vt) / span, abs=1e-9)
    assert terms["pair thresholds"] == pytest.approx(
        1000 * ((hot["MN2"].vt - hot["MN1"].vt) - (cold["MN2"].vt - cold["MN1"].vt)) / span, abs=1e-9)

    # each line read back gives its term, and the lines add up to the first
    lines = cli.temperature_split(terms, total, bias)
    assert float(lines[0].split(": ")[1].split()[0]) == pytest.approx(total, abs=5e-4)
    read = {line[2:26].strip(): float(line[26:].split()[0]) for line in lines[1:]}
    assert read == pytest.approx(terms, abs=5e-4)
    assert sum(read.values()) == pytest.approx(total, abs=len(read) * 5e-4)


# an optimised sizing is kept
@pytest.fixture
def optimised(tmp_path, monkeypatch):
    path = tmp_path / f"{KIT}.toml"
    data = sizing.load(sizing.path_of("detector", KIT), "detector")
    data["optimiser"] = {"study": "detector_sky130_both_seed1_samples32", "trial": 83}
    sizing.replace(path, data)
    monkeypatch.setattr(sizing, "path_of", lambda block, kit: path)
    return path


def test_size_keeps_an_optimised_sizing(optimised, runs, capsys):
    before = optimised.read_text()
    assert cli.main(["size", "detector", "--kit", KIT]) == 2
    error = capsys.readouterr().err
    assert "holds the optimiser's accepted sizing (trial 83 of detector_sky130_both_seed1_samples32)" in error
    assert "--replace-optimised" in error and "make size REPLACE=1" in error
    assert runs == [] and optimised.read_text() == before


def test_keep_optimised_passes_an_equations_sizing(optimised, tmp_path):
    data = sizing.load(optimised, "detector")
    del data["optimiser"]
    plain = tmp_path / "plain" / f"{KIT}.toml"
    plain.parent.mkdir()
    sizing.replace(plain, data)
    assert cli.keep_optimised(plain, "detector", KIT) is None
    assert cli.keep_optimised(tmp_path / "absent.toml", "detector", KIT) is None
    with pytest.raises(sizing.SizingError, match="trial 83"):
        cli.keep_optimised(optimised, "detector", KIT)


# the bandgap's commands

@pytest.mark.parametrize("arguments, message", [
    (["sim", "bandgap", "capture", "--kit", KIT, "--samples", "2"], "the bandgap has no capture bench"),
    (["sim", "detector", "dc", "--kit", KIT, "--samples", "2"], "the detector has no dc bench"),
    (["size", "bandgap", "--kit", KIT, "--refresh"], "sized from its equations alone")])
def test_bandgap_commands_refuse_what_it_lacks(arguments, message, capsys):
    assert cli.main(arguments) == 2
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("command", ["optimise", "levers", "slope", "trials"])
def test_studies_take_the_detector_only(command, capsys):
    with pytest.raises(SystemExit):
        cli.main([command, "bandgap", "--kit", KIT])
    assert "invalid choice: 'bandgap'" in capsys.readouterr().err


def test_bandgap_sim_prints_sigma_over_mean(monkeypatch, capsys):
    def spread(block, circuit, bench, figure, corner, seeds, kit, folder, workers):
        assert (block.NAME, bench, figure, corner.vdd) == ("bandgap", "dc", "vref_v", 3.0)
        return montecarlo.Spread((0.70, 0.72, 0.74), ())

    monkeypatch.setattr(montecarlo, "spread", spread)
    assert cli.main(["sim", "bandgap", "dc", "--kit", KIT, "--samples", "3", "--vdd", "3.0",
                     "--netlist", str(sizing.ROOT / "designs" / "bandgap" / "bandgap.spice")]) == 0
    assert "sigma over mean 2.778 %" in capsys.readouterr().out
