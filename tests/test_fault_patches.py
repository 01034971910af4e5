"""Every planted fault's patch still applies to the tree it is meant for."""

import shutil
import subprocess

import pytest
from benchfiles import ROOT

PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_patches():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.name)
def test_patch_applies_and_says_it_is_deliberate(patch):
    git = shutil.which("git")
    if git is None:
        pytest.fail("git is not on PATH")
    assert patch.read_text().startswith("Deliberate test bug")
    result = subprocess.run([git, "apply", "--check", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
