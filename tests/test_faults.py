"""Deliberate test bugs: each patch still applies to the tree it is meant to break."""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_fault_patches():
    print("the fault patches are found")
    assert len(PATCHES) >= 4


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_fault_patch_applies(patch):
    print(f"{patch.name} applies to the tree as it stands")
    done = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_stale_patch_is_refused(tmp_path):
    print("a patch whose context the tree no longer has is refused")
    text = (ROOT / "tests" / "faults" / "lg_ls_swapped.patch").read_text()
    stale = tmp_path / "stale.patch"
    stale.write_text(text.replace("rfin out en tm gs iref test", "rfin out en tm iref test"))
    done = subprocess.run(["git", "apply", "--check", str(stale)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
