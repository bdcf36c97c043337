# ------------------------------------------------------------------
# test_faults.py    Planted faults still apply to the product
# ------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_faults_are_there():
    assert len(PATCHES) >= 7


@pytest.mark.parametrize("patch", PATCHES, ids=[patch.stem for patch in PATCHES])
def test_fault_applies_and_says_what_it_is(patch):
    if shutil.which("git") is None:
        pytest.fail("git is not installed")
    assert patch.read_text().startswith("Deliberate test bug")
    result = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_a_stale_patch_fails_the_check(tmp_path):
    stale = tmp_path / "stale.patch"
    stale.write_text((ROOT / "tests" / "faults" / "reset_on_hold.patch").read_text()
                     .replace("drop -$x_rst $ya", "drop -$x_rst $ya_moved"))
    result = subprocess.run(["git", "apply", "--check", str(stale)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
