import dataclasses
import re
import shutil
from pathlib import Path

import pytest

from minhold import devices, kits, netlist, ngspice, sizing
from minhold.blocks.detector import search

SG13G2 = kits.get("ihp-sg13g2")


def rendered(kit):
    return netlist.render("detector", sizing.load(sizing.path_of("detector", kit), "detector"))


# units of one device of each kind, as the kit's models read them
@pytest.mark.parametrize("name, line", [
    ("XMN4", "XMN4 tail bias vss vss sg13_hv_nmos w={w:g}u l={l:g}u ng={nf:d}"),
    ("XMP2", "XMP2 charge a vdd vdd sg13_hv_pmos w={w:g}u l={l:g}u ng={nf:d}"),
    ("XC", "XC hold vss cap_cmim w={w:g}u l={l:g}u m={m:d}"),
])
def test_sg13g2_units(name, line):
    sizes = sizing.load(sizing.path_of("detector", SG13G2.name), "detector")["devices"][name[1:]]
    lines = {words.split()[0]: words for words in rendered(SG13G2.name).split("\n") if words}
    assert lines[name] == line.format(**{key: int(value) if key in sizing.WHOLE else value
                                         for key, value in sizes.items()})


def test_sg13g2_resistor_segments():
    sizes = sizing.load(sizing.path_of("detector", SG13G2.name), "detector")["devices"]["R"]
    lines = [line.split() for line in rendered(SG13G2.name).split("\n") if line.startswith("XR_") or line.startswith("XR ")]
    assert len(lines) == sizes["segments"]
    assert all(words[4:] == ["rhigh", "w=0.5u", f"l={netlist.segment_length(sizes):g}u"] for words in lines)
    assert lines[0][1] == "vdd" and lines[-1][2] == "bias" and all(words[3] == "vss" for words in lines)


def model_width(kit, model):
    """The w that a kit's resistor subcircuit fixes, from the model files that ngspice loads at tt."""
    pending = [Path(line.split()[1]) for line in kit.models("tt") if line.startswith(".include ")]
    while pending:
        path = pending.pop(0)
        text = path.read_text(errors="replace")
        found = re.search(rf"^\.subckt\s+{re.escape(model)}\s.*?^\.ends", text, re.S | re.M | re.I)
        if found:
            return float(re.search(r"\bw\s*=\s*([0-9.]+)", found[0])[1])
        pending += [path.parent / name.strip("\"'") for name in re.findall(r"^\.include\s+(\S+)", text, re.M | re.I)]
    raise AssertionError(f"kit {kit.name}: no subcircuit {model} in its models")


# the equations' resistor mismatch takes its width from the kit table, the netlist from the device's fields;
# SKY130's resistor line names no w, its model's subcircuit fixes it
@pytest.mark.parametrize("name", sorted(kits.KITS))
def test_resistor_width_is_the_rendered_width(name):
    kit = kits.get(name)
    for device in (device for device in kit.devices.values() if device.kind == "res"):
        lines = [line.split() for line in rendered(name).split("\n") if device.model in line.split()]
        assert lines
        for words in lines:
            fields = dict(word.split("=", 1) for word in words if "=" in word)
            width = float(fields["w"].removesuffix("u")) if "w" in fields else model_width(kit, device.model)
            assert device.width == pytest.approx(width), " ".join(words)


def test_sky130_units_have_no_suffix():
    lines = {line.split()[0]: line for line in rendered("sky130").split("\n") if line}
    assert "sky130_fd_pr__nfet_g5v0d10v5 w=" in lines["XMN4"] and "u " not in lines["XMN4"] + " "
    assert lines["XC"].split()[3] == "sky130_fd_pr__cap_mim_m3_1"


def test_one_topology_serves_both_kits():
    def nets(kit):
        return [line.split()[:5] for line in rendered(kit).split("\n") if line.startswith("XM")]
    assert nets("sky130") == nets(SG13G2.name)


# model loading and passive corners
def test_sg13g2_slow_corner_libraries():
    lines = SG13G2.models("ss", "high", "high")
    sections = {line.split()[1].rsplit("/", 1)[1]: line.split()[2] for line in lines}
    assert sections["cornerMOShv.lib"] == "mos_ss" and sections["cornerRES.lib"] == "res_wcs"
    assert sections["cornerCAP.lib"] == "cap_wcs"
    assert SG13G2.models("ff", "bcs", "bcs", mismatch=True)[1].endswith("mos_ff_mismatch")


@pytest.mark.parametrize("name, word", [("typ", "typ"), ("low", "bcs"), ("high", "wcs"), ("wcs", "wcs")])
def test_sg13g2_passive_names(name, word):
    assert SG13G2.passive(name) == word


def test_unknown_passive_corner_is_refused():
    with pytest.raises(kits.KitError, match="no passive corner 'worst'"):
        SG13G2.models("tt", "worst")
    with pytest.raises(kits.KitError, match="no passive corner 'bcs'"):
        kits.get("sky130").models("tt", "bcs", "bcs")


def test_missing_corner_file_is_refused(tmp_path, monkeypatch):
    folder = tmp_path / SG13G2.pdk / "libs.tech/ngspice/models"
    folder.mkdir(parents=True)
    shutil.copy(SG13G2.root / "libs.tech/ngspice/models/cornerMOShv.lib", folder)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kits.KitError, match="cornerMOSlv.lib is missing"):
        SG13G2.models("tt")


def test_missing_section_is_refused():
    with pytest.raises(kits.KitError, match="no section mos_xx"):
        SG13G2.models("xx")


def test_missing_osdi_module_is_refused():
    kit = dataclasses.replace(SG13G2, osdi=("nomodule.osdi",))
    with pytest.raises(kits.KitError, match="nomodule.osdi is missing"):
        kit.spiceinit


# mismatch coefficients, read from the kit's files
def test_sg13g2_mismatch_coefficients():
    assert SG13G2.mismatch_coefficient("nmos") == pytest.approx(0.007)
    assert SG13G2.mismatch_coefficient("pmos") == pytest.approx(0.0045)
    # the rhigh subcircuit's own figure, not the 1.2 % of rsil before it in the same file
    assert SG13G2.mismatch_coefficient("hires") == pytest.approx(0.05)


def test_missing_mismatch_value_is_refused(tmp_path, monkeypatch):
    folder = tmp_path / SG13G2.pdk / "libs.tech/ngspice/models"
    folder.mkdir(parents=True)
    text = (SG13G2.root / "libs.tech/ngspice/models/resistors_mod_mismatch.lib").read_text()
    (folder / "resistors_mod_mismatch.lib").write_text(text.replace(".subckt rhigh", ".subckt rhigh_gone"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kits.KitError, match="no value of smm_rsh"):
        SG13G2.mismatch_coefficient("hires")


def test_resistor_mismatch_against_monte_carlo(tmp_path):
    """Forty rhigh copies in one mismatch deck spread as the coefficient over the root of their area."""
    count, width, length = 40, 1.0, 20.0
    lines = []
    for index in range(count):
        lines += [f"V{index} a{index} 0 1", f"X{index} a{index} 0 0 rhigh w={width:g}u l={length:g}u"]
    lines += [".control", "op"] + [f"let r{index} = 1 / abs(i(v{index}))" for index in range(count)]
    lines += [f"print r{index}" for index in range(count)] + [".endc"]
    deck = ngspice.Deck("rhigh_mismatch", "\n".join(lines), kit=SG13G2.name, seed=3,
                        wants=tuple(f"r{index}" for index in range(count)))
    found = ngspice.run([deck], tmp_path)[0]
    values = [found[f"r{index}"] for index in range(count)]
    mean = sum(values) / count
    sigma = (sum((value - mean) ** 2 for value in values) / (count - 1)) ** 0.5 / mean

    # the model trims 0.04 um off the width; forty copies leave the sigma about 11 % uncertain
    predicted = SG13G2.mismatch_coefficient("hires") / ((width - 0.04) * length) ** 0.5
    assert 0.7 < sigma / predicted < 1.4


# probes and names
def test_drain_current_vectors():
    assert kits.get("sky130").current("pmos", "x1.xmp1") == "@m.x1.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id]"
    assert SG13G2.current("nmos", "x1.xmn5") == "@n.x1.xmn5.nsg13_hv_nmos[ids]"


def test_file_names_use_the_kit_stem():
    assert sizing.path_of("detector", "ihp-sg13g2").name == "sg13g2.toml"
    assert kits.named("sg13g2") is SG13G2 and kits.named("nokit") is None
    with pytest.raises(kits.KitError, match="nokit"):
        kits.stem("nokit")


def test_a_kit_with_a_layout_names_its_magic_rc_file():
    for kit in kits.KITS.values():
        assert bool(kit.magicrc) == kit.layout
        if kit.magicrc:
            assert (kit.root.parent / kit.magicrc).is_file()


# lengths of the design rules within the kit's devices
def test_rule_lengths_are_cut_to_the_kit():
    assert devices.sizes("sky130") == devices.SIZES
    assert ("nmos", 10.0) in devices.sizes(SG13G2.name) and ("nmos", 20.0) not in devices.sizes(SG13G2.name)
    assert kits.within(SG13G2.name, "nmos", 10.01) == 10.0 and kits.within(SG13G2.name, "nmos", 9.99) == 9.99
    assert search.hold_side_lengths(SG13G2) == (8.0, 10.0)
    assert search.hold_side_lengths(kits.get("sky130")) == search.HOLD_SIDE_LENGTHS


def test_sg13g2_sizing_within_the_kit():
    sizes = sizing.load(sizing.path_of("detector", SG13G2.name), "detector")["devices"]
    assert all(size["l"] <= 10.0 and size["w"] / size["nf"] <= 10.0 for name, size in sizes.items() if name[0] == "M")
