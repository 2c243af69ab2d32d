"""The two commands of the README make the virtual environment on a fresh clone before anything else."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SETUP = ["python3 -m venv .venv",
         '.venv/bin/python -m pip install --quiet --disable-pip-version-check -e ".[test]"',
         "touch .venv/installed"]


def planned(folder, target):
    """The commands that make would run for target in folder, without running them."""
    # a make that runs the tests passes its level and flags on, which would print the folder's name
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKELEVEL", "MAKEFLAGS", "MFLAGS")}
    done = subprocess.run(["make", "--no-print-directory", "-n", target], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    return done.stdout.splitlines()


@pytest.fixture
def fresh(tmp_path):
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy2(ROOT / name, tmp_path / name)
    (tmp_path / "signoff").mkdir()
    return tmp_path


@pytest.mark.parametrize("target", ["all", "test", "layouts", "unit"])
def test_a_fresh_clone_makes_the_environment_first(fresh, target):
    assert planned(fresh, target)[:3] == SETUP


def test_the_environment_is_made_once(fresh):
    (fresh / ".venv").mkdir()
    (fresh / ".venv" / "installed").touch()
    assert not set(SETUP) & set(planned(fresh, "test"))


def test_a_changed_package_list_makes_the_environment_again(fresh):
    (fresh / ".venv").mkdir()
    stamp = fresh / ".venv" / "installed"
    stamp.touch()
    older = (fresh / "pyproject.toml").stat().st_mtime - 10
    os.utime(stamp, (older, older))
    assert planned(fresh, "layouts")[:3] == SETUP
