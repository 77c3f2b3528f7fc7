import dataclasses
import re
import shutil

import pytest

from minhold import cards, devices, kits, ngspice

KIT = kits.get("sky130")
PASSIVES = ("typ", "high", "low")
TEMPS = (27.0, 125.0)
LENGTH = 200.0
DRIVE = 1.0
TOP = 2.0
WORKERS = 2

# the measured change must be within 2 % of the card's own, so a factor of 2 or a swapped sign misses by 50 % or more
# the high poly's heads carry no coefficient and take up to 0.6 % off its change at this length
# ngspice ignores the tref of the diffusion, li and metal cards and reads them at 27 C, which moves their change by
# up to 1.2 %
TOLERANCE = 0.02

# instance fields of each resistor and the voltage on its third terminal, None for a two-terminal one
# b of the diffusion and isolated pwell resistors sits where their junctions stay reverse-biased
WIDTHS = ("0p35", "0p69", "1p41", "2p85", "5p73")
RESISTORS = {
    **{f"sky130_fd_pr__res_high_po_{width}": ("X", f"l={LENGTH:g}", 0.0) for width in WIDTHS},
    "sky130_fd_pr__res_high_po": ("X", f"w=1 l={LENGTH:g}", 0.0),
    **{f"sky130_fd_pr__res_xhigh_po_{width}": ("X", f"l={LENGTH:g}", 0.0) for width in WIDTHS},
    "sky130_fd_pr__res_xhigh_po": ("X", f"w=1 l={LENGTH:g}", 0.0),
    "sky130_fd_pr__res_generic_po": ("X", f"w=1 l={LENGTH:g}", None),
    "sky130_fd_pr__res_generic_nd": ("X", f"w=1 l={LENGTH:g}", 0.0),
    "sky130_fd_pr__res_generic_pd": ("X", f"w=1 l={LENGTH:g}", TOP),
    "sky130_fd_pr__res_generic_nd__hv": ("X", f"w=1 l={LENGTH:g}", 0.0),
    "sky130_fd_pr__res_generic_pd__hv": ("X", f"w=1 l={LENGTH:g}", TOP),
    "sky130_fd_pr__res_iso_pw": ("X", f"w=2.65 l={LENGTH:g}", TOP),
    **{f"sky130_fd_pr__res_generic_{layer}": ("R", f"w=1 l={LENGTH:g}", None)
       for layer in ("l1", "m1", "m2", "m3", "m4", "m5")},
}

BEHAVIOURAL = pytest.mark.xfail(
    strict=True, reason="ngspice takes the body of sky130_fd_pr__res_xhigh_po, whose r is an expression in v(), for a "
    "behavioural resistor and drops the tc1 and tc2 of its model card resbody, so R moves by under 0.02 % from 27 C "
    "to 125 C where the card gives -20 % to -23 %")
SWEEP = [pytest.param(device, passive, marks=[BEHAVIOURAL] if "xhigh" in device else [])
         for device in RESISTORS for passive in PASSIVES]


def deck(device, passive, temp):
    prefix, fields, bias = RESISTORS[device]
    terminals = "a c" if bias is None else "a c b"

    # the current is read in a source at 0 V, because the kit's parasitic diodes leave the current of a source at a
    # driven node wrong by some 10 uA
    lines = [f"V1 a 0 {DRIVE:g}", f"{prefix}1 {terminals} {device} {fields}", "Vsense c 0 0"]
    if bias is not None:
        lines.append(f"Vb b 0 {bias:g}")
    lines += [".control", "op", f"let ohms = {DRIVE:g} / abs(i(vsense))", "print ohms", ".endc"]
    corner = ngspice.Corner(f"{passive}_{temp:g}", "tt", temp=temp, res=passive, cap=passive)
    name = f"{device.removeprefix('sky130_fd_pr__')}_{passive}_{temp:g}"
    return ngspice.Deck(name, "\n".join(lines), corner=corner, wants=("ohms",))


def ratio(tc1, tc2, tref, hot=TEMPS[1], cold=TEMPS[0]):
    return (1 + tc1 * (hot - tref) + tc2 * (hot - tref) ** 2) / (1 + tc1 * (cold - tref) + tc2 * (cold - tref) ** 2)


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    requests = [(device, passive, temp) for device in RESISTORS for passive in PASSIVES for temp in TEMPS]
    results = ngspice.run([deck(*request) for request in requests], tmp_path_factory.mktemp("runs"), WORKERS,
                          keep_errors=True)
    return dict(zip(requests, results))


@pytest.fixture
def copied(tmp_path, monkeypatch):
    source = KIT.root / "libs.tech/combined"
    target = tmp_path / KIT.pdk / "libs.tech/combined"
    names = ["sky130.lib.spice", *cards.RESISTOR_FILES,
             *(f"continuous/parameters_res_{name}.spice" for name in ("nom", "high", "low"))]
    for name in names:
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source / name, target / name)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return target


# ngspice against the cards
@pytest.mark.parametrize("device, passive", SWEEP)
def test_temperature_change_follows_the_card(measured, device, passive):
    cold, hot = (measured[device, passive, temp] for temp in TEMPS)
    for result in (cold, hot):
        if isinstance(result, ngspice.RunError):
            raise result
    change = hot["ohms"] / cold["ohms"] - 1
    expected = ratio(*cards.resistor_coefficients(KIT, device, passive)) - 1
    assert change == pytest.approx(expected, rel=TOLERANCE)


# listed miss: ngspice prints "unrecognized parameter (tref) - ignored" and reads a card with tref at its tnom of 27 C,
# which moves the first metal's change from 31.74 % to 31.45 %; the measured change meets a reference of 27 C
@pytest.mark.xfail(strict=True, reason="ngspice ignores the tref of the kit's metal, li and diffusion cards and takes "
                   "27 C, so the first metal reads 0.9 % low on its change from 27 C to 125 C")
def test_metal_card_keeps_its_reference_temperature(measured):
    cold, hot = (measured["sky130_fd_pr__res_generic_m1", "typ", temp] for temp in TEMPS)
    tc1, tc2, tref = cards.resistor_coefficients(KIT, "sky130_fd_pr__res_generic_m1")
    assert tref == 30.0
    assert hot["ohms"] / cold["ohms"] - 1 == pytest.approx(ratio(tc1, tc2, 27.0) - 1, rel=0.002)
    assert hot["ohms"] / cold["ohms"] - 1 == pytest.approx(ratio(tc1, tc2, tref) - 1, rel=0.002)


# hand figures from the kit's files
@pytest.mark.parametrize("passive, sheet", [("typ", 2000.0), ("high", 2000.0 + 300.0), ("low", 2000.0 - 300.0)])
def test_xhigh_coefficient_follows_the_sheet_resistance(passive, sheet):
    # the card resbody gives tc1 = -1.47e-3 - 5e-7 rs, tc2 = 2.7e-6 and tnom = 25
    found = cards.resistor_coefficients(KIT, "sky130_fd_pr__res_xhigh_po_0p35", passive)
    assert found == pytest.approx((-1.47e-3 - 5e-7 * sheet, 2.7e-6, 25.0))


@pytest.mark.parametrize("passive", PASSIVES)
def test_high_poly_coefficient_is_its_parameter(passive):
    # the card rbody_model takes tc1sky130_fd_pr__res_generic_pobody, tc2sky130_fd_pr__res_generic_pobody and tnom = 30
    found = cards.resistor_coefficients(KIT, "sky130_fd_pr__res_high_po_0p35", passive)
    assert found == pytest.approx((0.514e-3, 0.122e-5, 30.0))


@pytest.mark.parametrize("device, figures", [
    ("sky130_fd_pr__res_generic_po", (8.916e-4, 8.443e-7, cards.NOMINAL)),
    ("sky130_fd_pr__res_iso_pw", (3.531e-3, 7.238e-6, 30.0)),
    ("sky130_fd_pr__res_generic_m5", (3.500e-3, -7.500e-7, 30.0)),
    ("sky130_fd_pr__res_generic_pd__hv", (1.369e-3, 1.476e-6, 30.0)),
])
def test_other_cards_are_read(device, figures):
    assert cards.resistor_coefficients(KIT, device) == pytest.approx(figures)


def test_copy_of_the_kit_reads_alike(copied):
    assert cards.resistor_coefficients(KIT, "sky130_fd_pr__res_xhigh_po_0p35", "high") == pytest.approx(
        (-1.47e-3 - 5e-7 * 2300.0, 2.7e-6, 25.0))


# refused
def test_missing_device_is_refused():
    cards.resistor_coefficients(KIT, "sky130_fd_pr__res_generic_m5")
    with pytest.raises(devices.FitError, match="sky130_fd_pr__res_generic_m6: no resistor"):
        cards.resistor_coefficients(KIT, "sky130_fd_pr__res_generic_m6")


def test_unknown_corner_is_refused():
    with pytest.raises(devices.FitError, match="no passive corner 'nocorner'"):
        cards.resistor_coefficients(KIT, "sky130_fd_pr__res_high_po_0p35", "nocorner")


def test_nokit_is_refused():
    with pytest.raises(devices.FitError, match="nokit"):
        cards.resistor_coefficients(dataclasses.replace(KIT, name="nokit"), "sky130_fd_pr__res_high_po_0p35")


GARBLES = {
    "no tc1": ("continuous/models_resistors.spice", ".model resbody r tc1 =", ".model resbody r tc3 =",
               "card resbody has no tc1"),
    "missing card": ("continuous/models_resistors.spice", ".model resbody r", ".model resbody_card r",
                     "no model card resbody"),
    "unknown parameter": ("continuous/parameters_res_high.spice", "sw_sky130_fd_pr__res_xhigh_po_rs =",
                          "sw_sky130_fd_pr__res_xhigh_po_sheet =",
                          "unknown parameter sw_sky130_fd_pr__res_xhigh_po_rs"),
    "function": ("continuous/models_resistors.spice", "tc2 = 2.7e-6 tnom = 25", "tc2 = {abs(2.7e-6)} tnom = 25",
                 "tc2: cannot read the function abs"),
    "power": ("continuous/models_resistors.spice", "*sw_sky130_fd_pr__res_xhigh_po_rs}",
              "*sw_sky130_fd_pr__res_xhigh_po_rs**2}", "tc1: cannot read"),
    "number": ("continuous/models_resistors.spice", "tc2 = 2.7e-6 tnom = 25", "tc2 = 2.7e-6 tnom = 25x",
               "reference temperature: cannot read '25x'"),
    "random term without a switch": ("continuous/parameters_res_high.spice", "300.0} + process_mc_factor*MC_PR_SWITCH*",
                                     "300.0} + corner_factor*", "sw_sky130_fd_pr__res_xhigh_po_rs: cannot read the "
                                     "function gauss"),
    "self reference": ("continuous/parameters_res_high.spice", "{2000.0+corner_factor*300.0}",
                       "{2000.0+sw_sky130_fd_pr__res_xhigh_po_rs*300.0}", "sw_sky130_fd_pr__res_xhigh_po_rs refers "
                       "to itself"),
    "division by zero": ("continuous/models_resistors.spice", "tc2 = 2.7e-6 tnom = 25",
                         "tc2 = {2.7e-6/(corner_factor-1)} tnom = 25", "tc2: division by zero"),
}


@pytest.mark.parametrize("garble", GARBLES)
def test_garbled_card_is_refused(copied, garble):
    name, old, new, message = GARBLES[garble]
    text = (copied / name).read_text()
    assert text.count(old) == 1
    (copied / name).write_text(text.replace(old, new))
    with pytest.raises(devices.FitError, match=re.escape(message)):
        cards.resistor_coefficients(KIT, "sky130_fd_pr__res_xhigh_po_0p35", "high")


def test_missing_parameter_file_is_refused(copied):
    (copied / "continuous/parameters_res_high.spice").unlink()
    with pytest.raises(devices.FitError, match="parameters_res_high.spice is missing"):
        cards.resistor_coefficients(KIT, "sky130_fd_pr__res_xhigh_po_0p35", "high")
    cards.resistor_coefficients(KIT, "sky130_fd_pr__res_xhigh_po_0p35", "low")


# SG13G2: each resistor is a subcircuit around one r3_cmc card, which the OSDI model applies
SG13G2 = kits.get("ihp-sg13g2")
SG13G2_RESISTORS = ("rhigh", "rppd", "rsil")
SG13G2_PASSIVES = ("typ", "wcs", "bcs")


def sg13g2_deck(device, passive, temp):
    lines = [f"V1 a 0 {DRIVE:g}", f"X1 a c 0 {device} w=1u l={LENGTH:g}u", "Vsense c 0 0", ".control", "op",
             f"let ohms = {DRIVE:g} / abs(i(vsense))", "print ohms", ".endc"]
    corner = ngspice.Corner(f"{passive}_{temp:g}", "tt", temp=temp, res=passive, cap=passive)
    return ngspice.Deck(f"{device}_{passive}_{temp:g}", "\n".join(lines), corner=corner, kit=SG13G2.name,
                        wants=("ohms",))


@pytest.fixture(scope="module")
def sg13g2_measured(tmp_path_factory):
    requests = [(device, passive, temp) for device in SG13G2_RESISTORS for passive in SG13G2_PASSIVES
                for temp in TEMPS]
    results = ngspice.run([sg13g2_deck(*request) for request in requests], tmp_path_factory.mktemp("sg13g2"), WORKERS)
    return dict(zip(requests, results))


# the heads carry their own coefficient (tc1rc), which moves rppd's change by under 0.5 % at this length
@pytest.mark.parametrize("device", SG13G2_RESISTORS)
@pytest.mark.parametrize("passive", SG13G2_PASSIVES)
def test_sg13g2_temperature_change_follows_the_card(sg13g2_measured, device, passive):
    cold, hot = (sg13g2_measured[device, passive, temp] for temp in TEMPS)
    change = hot["ohms"] / cold["ohms"] - 1
    expected = ratio(*cards.resistor_coefficients(SG13G2, device, passive)) - 1
    assert change == pytest.approx(expected, rel=TOLERANCE)


@pytest.mark.parametrize("device, figures", [("rhigh", (-2300e-6, 2.1e-6, 27.0)), ("rppd", (170e-6, 0.4e-6, 27.0)),
                                             ("rsil", (3100e-6, 0.3e-6, 27.0))])
def test_sg13g2_cards_are_read(device, figures):
    assert cards.resistor_coefficients(SG13G2, device) == pytest.approx(figures)


def test_sg13g2_missing_resistor_or_card_is_refused(tmp_path, monkeypatch):
    with pytest.raises(devices.FitError, match="rnone: no resistor"):
        cards.resistor_coefficients(SG13G2, "rnone")
    folder = tmp_path / SG13G2.pdk / "libs.tech/ngspice/models"
    folder.mkdir(parents=True)
    text = (SG13G2.root / cards.R3_FILE).read_text()
    assert text.count("+tc1=-2300e-6") == 1
    (folder / "resistors_mod.lib").write_text(text.replace("+tc1=-2300e-6", "+tc3=-2300e-6"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(devices.FitError, match="rhigh: its r3_cmc card gives no tc1 and tc2"):
        cards.resistor_coefficients(SG13G2, "rhigh")
    (folder / "resistors_mod.lib").unlink()
    with pytest.raises(devices.FitError, match="resistors_mod.lib is missing"):
        cards.resistor_coefficients(SG13G2, "rhigh")
