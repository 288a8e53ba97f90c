"""Planted faults: every patch applies to the tree."""

import subprocess

import pytest

from yocin import ROOT

PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_patches():
    print("patches:", [p.name for p in PATCHES])
    assert len(PATCHES) >= 5


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_patch_applies_to_the_tree_without_fuzz(patch):
    """signoff plants each fault with `patch -p1` in a copy; a hunk that no longer fits the file it patches would
    fail the faults check only in CI, so a dry run here finds it first."""
    first = patch.read_text().splitlines()[0]
    assert first.startswith("deliberate test bug"), first
    r = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=ROOT, capture_output=True, text=True)
    print(r.stdout)
    assert r.returncode == 0 and "fuzz" not in r.stdout and "offset" not in r.stdout, r.stdout + r.stderr
