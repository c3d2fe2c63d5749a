"""Planted faults"""

import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def faults():
    return [fault for name in ("housnap", "sample_array")
            for fault in tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text()).get("fault", [])]


def test_every_fault_names_a_patch_that_exists():
    listed = faults()
    assert listed
    for fault in listed:
        assert (ROOT / fault["patch"]).is_file(), fault["name"]


@pytest.mark.parametrize("patch", PATCHES, ids=[patch.name for patch in PATCHES])
def test_patch_says_it_is_a_test_bug_and_applies(patch):
    assert patch.read_text().startswith("Deliberate test bug")
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
