"""Every planted fault of the sign-off configurations applies to the present tree and says what it is."""

import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted({entry["patch"] for config in (ROOT / "signoff").glob("*.toml")
                  for entry in tomllib.loads(config.read_text()).get("fault", []) if "patch" in entry})


def test_the_configurations_plant_faults():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES)
def test_a_fault_patch_applies_without_fuzz_to_the_tree(patch):
    done = subprocess.run(["patch", "--dry-run", "--fuzz=0", "-p1", "-i", patch], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr


@pytest.mark.parametrize("patch", PATCHES)
def test_a_fault_patch_opens_as_a_deliberate_test_bug(patch):
    assert (ROOT / patch).read_text().startswith("Deliberate test bug")
