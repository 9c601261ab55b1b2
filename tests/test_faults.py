# Planted-fault patches must still apply to the product, or signoff's faults check errors instead of catching

import subprocess

import pytest

from rerow.template import ROOT

PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_patches():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_applies_and_says_what_it_is(patch):
    assert "deliberate test bug" in patch.read_text().splitlines()[0]
    result = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "--forward", "-i", str(patch)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
