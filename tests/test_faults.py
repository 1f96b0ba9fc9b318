# Planted faults apply as written

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch")) + sorted((ROOT / "tests" / "cases").rglob("*.patch"))


def test_there_are_patches():
    print(f"faults: {len(PATCHES)} patches", flush=True)
    assert len(PATCHES) >= 3


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.name)
def test_patch_applies_with_git_apply(patch):
    # git apply takes no fuzz, so a patch that only GNU patch could apply fails here
    completed = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT, capture_output=True, text=True)
    print(f"faults: git apply --check {patch.name} exits {completed.returncode}", flush=True)
    assert completed.returncode == 0, completed.stderr


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.name)
def test_patch_says_it_is_a_deliberate_test_bug(patch):
    first = patch.read_text().splitlines()[0]
    assert first.startswith("This is a deliberate test bug"), first
