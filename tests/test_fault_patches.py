# ----------------------------------------------------------------------
# test_fault_patches.py
# Planted fault patches apply exactly to the sources
# ----------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_every_fault_has_a_patch():
    assert [path.stem for path in PATCHES] == ["cut_spacing", "guard_ring_removed", "msb_straps_swapped"]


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
