import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
# each planted fault that the suite once missed, with the test that catches it
CAUGHT = {
    "sg13g2_resistor_width": "tests/test_kits.py::test_resistor_width_is_the_rendered_width[ihp-sg13g2]",
    "headroom_pair_sign": "tests/test_cornermap.py::test_headroom_counts_the_cross_term_of_tail_and_pull_up_by_hand",
    "acquisition_drop_sign": "tests/test_cornermap.py::test_acquisition_counts_the_series_drop_by_hand",
    "spread_without_ff_cold": "tests/test_cornermap.py::test_spread_takes_every_corner_by_hand",
    "readings_lowest_first": "tests/test_levers.py::test_readings_are_the_highest_then_the_lowest",
    "headroom_tt_supply": "tests/test_levers.py::test_measured_takes_the_supply_of_ss_hot_for_the_headroom",
    "shape_tail_ratios_swapped": "tests/test_levers.py::test_shape_of_gives_the_tail_ratio_at_minus_40_c_then_at_125_c",
    "datasheet_bound_words": "tests/test_datasheet.py::test_one_sided_limit_reads_at_least_or_at_most",
}


def planted(folder, name):
    """A copy of the package with one fault applied, beside links to the repository's other folders, which
    sizing.ROOT of the copy then finds."""
    shutil.copytree(ROOT / "minhold", folder / "minhold", ignore=shutil.ignore_patterns("__pycache__"))
    for path in ROOT.iterdir():
        if path.name in ("minhold", "build") or path.name.startswith("."):
            continue
        if path.is_dir() or path.name == "pyproject.toml":
            (folder / path.name).symlink_to(path)
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed")
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(FAULTS / f"{name}.patch")],
                             cwd=folder, capture_output=True, text=True)
    if applied.returncode:
        pytest.fail(f"{name}.patch does not apply: {applied.stdout}{applied.stderr}")
    return folder


@pytest.mark.parametrize("name", CAUGHT)
def test_planted_fault_is_caught(tmp_path, name):
    copy = planted(tmp_path, name)
    # the copy's own minhold comes first on the path; no bytecode lands in the linked tests folder
    run = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", CAUGHT[name]], cwd=copy,
                         capture_output=True, text=True, env=os.environ | {"PYTHONDONTWRITEBYTECODE": "1"})
    assert run.returncode == 1 and f"FAILED {CAUGHT[name]}" in run.stdout, run.stdout[-3000:] + run.stderr[-2000:]
