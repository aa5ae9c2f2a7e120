# ----------------------------------------------------------------------
# test_fault_patches.py
# Planted fault patches apply exactly to the sources
# ----------------------------------------------------------------------

import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_every_fault_has_a_patch():
    assert [path.stem for path in PATCHES] == ["cut_spacing", "guard_ring_removed", "msb_straps_swapped",
                                               "unit_half_width"]


# A patch that needs fuzz can land on the wrong lines once the code moves.
@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_applies_without_fuzz(patch):
    if shutil.which("git") is None:
        pytest.fail("git is not on the PATH, so the patches cannot be checked")
    run = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_says_it_is_a_deliberate_test_bug(patch):
    assert patch.read_text().splitlines()[0].lower().startswith("deliberate test bug")


# ----------------------------------------------------------------------
# Half-width LSB unit
# ----------------------------------------------------------------------
def test_half_width_patch_halves_only_the_lsb_unit(tmp_path):
    if shutil.which("git") is None:
        pytest.fail("git is not on the PATH, so the patch cannot be applied")
    (tmp_path / "sizes").mkdir()
    shutil.copy(ROOT / "sizes" / "sky130.toml", tmp_path / "sizes" / "sky130.toml")
    run = subprocess.run(["git", "apply", str(ROOT / "tests" / "faults" / "unit_half_width.patch")],
                         cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr

    before = tomllib.loads((ROOT / "sizes" / "sky130.toml").read_text())
    after = tomllib.loads((tmp_path / "sizes" / "sky130.toml").read_text())
    assert after["weight_dac"]["unit_width_um"]["b0"] == [before["weight_dac"]["unit_width_um"]["b0"][0] / 2]
    after["weight_dac"]["unit_width_um"]["b0"] = before["weight_dac"]["unit_width_um"]["b0"]
    assert after == before
