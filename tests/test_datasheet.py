import shutil
from pathlib import Path

import pytest

from minhold import blocks, crossings, datasheet

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
CONFIG = ROOT / "signoff" / "detector_sky130_crossings.toml"
LIMITS = ROOT / "signoff" / "detector_sky130.limits.toml"


def crossing_file(tmp_path, old=None, new=""):
    text = (CASES / "crossings.csv").read_text()
    if old:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "crossings.csv"
    path.write_text(text)
    return path


def section(path):
    return "\n".join(crossings.section("detector", "sky130", path, CONFIG))


def parts(tmp_path, skip=None, garble=None):
    """Run folders as make crossings leaves them, cut from the case file."""
    lines = (CASES / "crossings.csv").read_text().split("\n")[3:]
    for part in crossings.PARTS:
        if part == skip:
            continue
        folder = tmp_path / "runs" / part / "spec"
        folder.mkdir(parents=True)
        rows = [line.split(",", 1)[1] for line in lines if line.startswith(part + ",")]
        header = "row,where,value,unit" if part == garble else "row,where,value,unit,netlist"
        (folder / "values.csv").write_text("\n".join([header] + rows) + "\n")
    return tmp_path / "runs"


# gathering the runs

def test_collect_keeps_every_value_with_its_part(tmp_path):
    out = crossings.collect("detector", "sky130", "commit 1234567", parts(tmp_path), tmp_path / "out.csv")
    values, made = crossings.read(out)
    assert made == ("make crossings", "commit 1234567")
    assert values[("corners", "held_error", "ff_hot", ())] == pytest.approx(452.911)
    assert values[("temperature", "held_error", "tt", (("temp", "-40"),))] == pytest.approx(-257.163)
    assert len(values) == len((CASES / "crossings.csv").read_text().strip().split("\n")) - 3


def test_collect_refuses_a_missing_part(tmp_path):
    with pytest.raises(crossings.CrossingsError, match="droop_27.*make crossings"):
        crossings.collect("detector", "sky130", "commit 1234567", parts(tmp_path, skip="droop_27"), tmp_path / "o.csv")


def test_collect_refuses_a_garbled_part(tmp_path):
    with pytest.raises(crossings.CrossingsError, match="droop_hot.*garbled"):
        crossings.collect("detector", "sky130", "commit 1234567", parts(tmp_path, garble="droop_hot"),
                          tmp_path / "o.csv")


def test_collect_refuses_a_short_row(tmp_path):
    runs = parts(tmp_path)
    path = runs / "droop_27" / "spec" / "values.csv"
    path.write_text(path.read_text() + "droop,ss_hot_low temp=27 vpeak=1.0 vrest=0\n")
    with pytest.raises(crossings.CrossingsError, match="droop_27.*garbled"):
        crossings.collect("detector", "sky130", "commit 1234567", runs, tmp_path / "o.csv")


# reading the committed file

def test_read_refuses_a_missing_file(tmp_path):
    with pytest.raises(crossings.CrossingsError, match="make crossings"):
        crossings.read(tmp_path / "none.csv")


@pytest.mark.parametrize("old, new", [
    ("# run: make crossings on commit 0000000\n", ""),
    ("# written by", "# made by"),
    ("corners,held_error,ff_hot,452.911", "corners,held_error,ff_hot,big"),
    ("corners,held_error,ff_hot,452.911,mV,layout", "corners,held_error,ff_hot"),
    ("ff_hot temp=125.0 vpeak=1.0 vrest=0,", "ff_hot temp vpeak=1.0 vrest=0,"),
])
def test_read_refuses_a_garbled_file(tmp_path, old, new):
    with pytest.raises(crossings.CrossingsError):
        crossings.read(crossing_file(tmp_path, old, new))


# the datasheet's section

def test_section_puts_each_figure_in_its_case(tmp_path):
    text = section(crossing_file(tmp_path))
    ff_hot = text.split("   * - ff_hot")[1].split("   * - ")[0]
    assert "+452.9 mV" in ff_hot and "0.478 us" in ff_hot and "17.3 uA" in ff_hot
    assert "22.6 and 15.6 mV/ms" in ff_hot
    assert "-257.2 mV at -40 C" in text and "+384.7 mV at 125 C" in text
    assert "commit 0000000" in text


def test_section_keeps_the_order_of_the_peaks(tmp_path):
    # the 1.0 V droop is the larger one in the case file; the two values swapped must swap in the table
    path = crossing_file(tmp_path, "droop_hot,droop,ff_hot temp=125.0 vpeak=1.0 vrest=0,22.5591",
                         "droop_hot,droop,ff_hot temp=125.0 vpeak=1.0 vrest=0,1.5")
    ff_hot = section(path).split("   * - ff_hot")[1].split("   * - ")[0]
    assert "1.5 and 15.6 mV/ms" in ff_hot


def test_section_takes_droop_at_the_case_temperature(tmp_path):
    text = section(crossing_file(tmp_path))
    ss_cold = text.split("   * - ss_cold")[1].split("   * - ")[0]
    ss_hot_low = text.split("   * - ss_hot_low")[1].split("   * - ")[0]
    assert "0.00225 and 0.00129 mV/ms" in ss_cold and "not run" in ss_cold
    assert "2.88 and 2.15 mV/ms" in ss_hot_low and "0.00346 and 0.0019 mV/ms" in ss_hot_low


@pytest.mark.parametrize("old, new, missed", [
    ("corners,acquisition,tt_hot,0.59322742299", "corners,acquisition,tt_hot,1.01", "acquisition at tt_hot"),
    ("corners,acquisition,tt_hot,0.59322742299", "corners,acquisition,tt_hot,0.99", None),
    ("corners,supply_current,ff_hot vdd=3.6,17.2797", "corners,supply_current,ff_hot vdd=3.6,40.1",
     "supply_current at ff_hot"),
    ("droop_27,droop,ss_hot_low temp=27 vpeak=1.6 vrest=0,0.00190432", "droop_27,droop,ss_hot_low temp=27 vpeak=1.6 "
     "vrest=0,-1.01", "droop at ss_hot_low"),
    ("droop_27,droop,ss_hot_low temp=27 vpeak=1.6 vrest=0,0.00190432", "droop_27,droop,ss_hot_low temp=27 vpeak=1.6 "
     "vrest=0,-0.99", None),
])
def test_section_names_a_missed_binding_row(tmp_path, old, new, missed):
    text = section(crossing_file(tmp_path, old, new))
    if missed:
        assert f"The crossings miss {missed}." in text
    else:
        assert "is met there" in text


def test_section_refuses_a_missing_value(tmp_path):
    path = crossing_file(tmp_path, "corners,acquisition,tt_hot,0.59322742299,us,layout\n")
    with pytest.raises(crossings.CrossingsError, match="acquisition of corners at tt_hot"):
        section(path)


def signoff_run(tmp_path):
    """A sign-off run's folder from the case files, and a notes file beside it."""
    (tmp_path / "spec").mkdir()
    shutil.copy(CASES / "signoff_report.json", tmp_path / "report.json")
    shutil.copy(CASES / "signoff_values.csv", tmp_path / "spec" / "values.csv")
    notes = tmp_path / "notes.rst"
    notes.write_text("Notes\n-----\n\nMP2 charges the hold node.\n")
    return notes


def test_datasheet_holds_the_crossings_and_the_notes(tmp_path):
    notes = signoff_run(tmp_path)
    text = datasheet.render("detector", "sky130", tmp_path, LIMITS, crossing_file(tmp_path), CONFIG, notes)
    assert "Crossings\n---------" in text and "MP2 charges the hold node." in text
    with pytest.raises(datasheet.DatasheetError, match="notes"):
        datasheet.render("detector", "sky130", tmp_path, LIMITS, crossing_file(tmp_path), CONFIG, tmp_path / "no.rst")


def test_datasheet_names_the_inputs_of_its_rows(tmp_path):
    notes = signoff_run(tmp_path)
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\nheld_error,tt,13.4,mV,layout\nyield_3v0,tt vdd=3.0,1,,layout\n"
        "acquisition,tt,0.29,us,layout\nacquisition,ss_hot,0.62,us,layout\n"
        "droop,tt temp=27 vpeak=1.0 vrest=0,0.008,mV/ms,layout\n")
    text = datasheet.render("detector", "sky130", tmp_path, LIMITS, crossing_file(tmp_path), CONFIG, notes)
    inputs = blocks.get("detector").INPUTS
    # each row of the run that the block describes, once, in the order of the table, after the table
    lines = [line for line in text.split("\n") if line.startswith("- ") and ": " in line and "stretch row" not in line]
    assert lines == [f"- Held-output error, Vout minus peak, peaks 1.0 to 1.6 V: {inputs['held_error']}.",
                     f"- Monte Carlo yield, error within 60 mV, typical, 3.0 V: {inputs['yield_3v0']}.",
                     f"- Acquisition to within 20 mV, 1 V step into the hold capacitor: {inputs['acquisition']}."]
    assert text.index(blocks.get("detector").INPUTS_LEAD) > text.index("Specification\n-------------")
    assert "2 pF and draws no DC current" in blocks.get("detector").INPUTS_LEAD
    assert "hold for that load only" in blocks.get("detector").INPUTS_LEAD
    ports = {name: words for name, _, words in blocks.get("detector").PORTS}
    assert "2 pF and no DC current" in ports["out"] and "capacitive load" not in text
    assert "1 ns step" in inputs["held_error"] and "1.0, 1.3 and 1.6 V" in inputs["acquisition"]


STANDIN_ROWS = """
[[spec]]
name = "standin_floor"
about = "Stand-in row with a min only"
figure = "capture.error_mv"
min = 2
unit = "mV"

[[spec]]
name = "standin_ceiling"
about = "Stand-in row with a max only"
figure = "acquire.time_us"
max = 7
unit = "us"
"""


def test_one_sided_limit_reads_at_least_or_at_most(tmp_path):
    notes = signoff_run(tmp_path)
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nstandin_floor,tt,3.5,mV,layout\n"
                                                  "standin_ceiling,ss_hot,6.25,us,layout\n")
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.read_text() + STANDIN_ROWS)
    text = datasheet.render("detector", "sky130", tmp_path, limits, crossing_file(tmp_path), CONFIG, notes)
    assert "   * - Stand-in row with a min only\n     - at least 2 mV\n" in text
    assert "   * - Stand-in row with a max only\n     - at most 7 us\n" in text


def test_datasheet_refuses_a_missing_limits_file(tmp_path):
    (tmp_path / "spec").mkdir()
    shutil.copy(CASES / "signoff_report.json", tmp_path / "report.json")
    shutil.copy(CASES / "signoff_values.csv", tmp_path / "spec" / "values.csv")
    with pytest.raises(datasheet.DatasheetError, match="no limits file"):
        datasheet.render("detector", "sky130", tmp_path, tmp_path / "none.toml", crossing_file(tmp_path), CONFIG)


RECORD = {"study": "detector_sky130_both_seed1_samples32", "seed": 1, "trials": 100, "samples": 32, "trial": 41,
          "group": 2, "margin_z": 6.214, "confirmed_passes": 297, "confirmed_samples": 300, "wilson_low": 0.971,
          "wilson_high": 0.997, "confirmation_bench": "capture, extracted netlist, tt, 3.0 V"}


def test_origin_names_the_equations_or_the_study():
    origin = blocks.get("detector").origin
    assert origin({}).startswith("Its sizing comes from equations (1) to (17)")
    text = origin({"optimiser": RECORD})
    assert "trial 41 of the optimiser's study detector_sky130_both_seed1_samples32" in text
    assert "297 of 300 fresh samples on its extracted netlist" in text and "Wilson 0.971 to 0.997" in text
    assert "group 2 of the acceptance order, with a margin of 6.21 sigma" in text


REPAIR = {"MP2_trial_fingers": 5, "MP2_fingers": 8, "derived": "RZ",
          "command": "minhold size detector --kit sky130 --refresh --fingers MP2=8"}


def test_origin_names_a_repair_after_the_study():
    origin = blocks.get("detector").origin
    text = origin({"optimiser": RECORD, "repair": REPAIR})
    assert "drew MP2 with 8 fingers in place of the trial's 5" in text
    assert "set RZ, which the study did not have, from the equations" in text
    assert "confirmation above ran on the trial before that change" in text
    # a study whose candidates had RZ already leaves only the finger change
    text = origin({"optimiser": dict(RECORD, derived="RZ"), "repair": REPAIR})
    assert "MP2 with 8 fingers" in text and "which the study did not have" not in text
    # and one whose fingers came back to the trial's says nothing
    assert "After the study" not in origin({"optimiser": dict(RECORD, derived="RZ"),
                                            "repair": dict(REPAIR, MP2_trial_fingers=8)})
    assert "After the study" not in origin({"optimiser": RECORD})


@pytest.mark.parametrize("change", [{"MP2_fingers": None}, {"MP2_fingers": "eight"}, {"derived": None},
                                    {"command": None}])
def test_origin_refuses_a_garbled_repair(change):
    repair = {key: value for key, value in {**REPAIR, **change}.items() if value is not None}
    with pytest.raises(ValueError, match="repair table is garbled"):
        blocks.get("detector").origin({"optimiser": RECORD, "repair": repair})


@pytest.mark.parametrize("change", [{"trial": None}, {"wilson_low": "low"}, {"margin_z": "six"},
                                    {"confirmation_bench": None}])
def test_origin_refuses_a_garbled_record(change):
    record = {**RECORD, **change}
    if change.get("trial", 0) is None:
        record.pop("trial")
    with pytest.raises(ValueError, match="optimiser table is garbled"):
        blocks.get("detector").origin({"optimiser": record})


def test_sg13g2_crossings_read_their_own_passive_corners(tmp_path):
    config = ROOT / "signoff" / "detector_sg13g2_crossings.toml"
    text = "\n".join(crossings.section("detector", "ihp-sg13g2", crossing_file(tmp_path), config))
    ss_hot_low = text.split("   * - ss_hot_low")[1].split("   * - ")[0]
    ss_cold = text.split("   * - ss_cold")[1].split("   * - ")[0]
    assert "- bcs" in ss_hot_low and "0.00346 and 0.0019 mV/ms" in ss_hot_low
    assert "- wcs" in ss_cold and "not run" in ss_cold
    assert "outside CI, on the schematic." in text
    assert "on the netlist extracted from the layout." in section(crossing_file(tmp_path))


def test_sg13g2_datasheet_says_schematic(tmp_path):
    notes = signoff_run(tmp_path)
    limits = ROOT / "signoff" / "detector_sg13g2.limits.toml"
    config = ROOT / "signoff" / "detector_sg13g2_crossings.toml"
    text = datasheet.render("detector", "ihp-sg13g2", tmp_path, limits, crossing_file(tmp_path), config, notes)
    assert "on the schematic, because the layout is a later release." in text
    assert "signoff run signoff/detector_sg13g2.toml" in text
