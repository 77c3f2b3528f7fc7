import re
import subprocess

import pytest

from minhold import kits, sizing


def dry_run(*arguments):
    return subprocess.run(["make", "-n", "-C", str(sizing.ROOT), *arguments], capture_output=True, text=True)


def test_the_makefile_knows_the_kits_of_the_table():
    text = (sizing.ROOT / "Makefile").read_text()
    found = re.search(r"^KITS = (.*)$", text, re.MULTILINE)
    assert found and found.group(1).split() == list(kits.KITS)


@pytest.mark.parametrize("kit", ["nokit", "sg13g2", "", "sky130 nokit"])
def test_an_unknown_kit_names_the_known_ones(kit):
    found = dry_run("netlist", f"KIT={kit}")
    assert found.returncode != 0
    assert f"unknown kit '{kit}': the known kits are sky130 ihp-sg13g2" in found.stderr


@pytest.mark.parametrize("kit, stem", [("sky130", "sky130"), ("ihp-sg13g2", "sg13g2")])
def test_a_known_kit_is_taken(kit, stem):
    found = dry_run("-B", "netlist", f"KIT={kit}")
    assert found.returncode == 0, found.stderr
    assert f"minhold netlist detector --kit {kit}" in found.stdout
