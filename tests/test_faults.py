"""Planted faults: every patch is marked and applies to the tree"""

import subprocess
import tomllib

import pytest
from conftest import ROOT

PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))
CONFIGURATION = ROOT / "signoff" / "lna.toml"


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_says_it_is_a_deliberate_test_bug(patch):
    first = patch.read_text().splitlines()[0]
    print(f"{patch.name}: {first}")
    assert "deliberate test bug" in first.lower()


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_applies(patch):
    result = subprocess.run(["patch", "--dry-run", "--forward", "--batch", "-p1", "-d", str(ROOT), "-i", str(patch)],
                            capture_output=True, text=True)
    print(f"{patch.name}: exit {result.returncode}\n{result.stdout}{result.stderr}")
    assert result.returncode == 0


def test_every_fault_entry_has_its_patch():
    entries = tomllib.loads(CONFIGURATION.read_text())["fault"]
    print(", ".join(entry["name"] for entry in entries))
    assert len({entry["name"] for entry in entries}) == len(entries)
    for entry in entries:
        assert (ROOT / entry["patch"]) in PATCHES, entry["name"]
