"""A built copy of the project, shared by the tests that run a bench through signoff sim."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from russet.measure.benchread import read_figures

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def project(tmp_path_factory):
    # signoff empties its build folder on every run, so benches run in a copy of the project.
    assert shutil.which("signoff"), "signoff is not on PATH"
    copy = tmp_path_factory.mktemp("bench_project") / "project"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".venv", "build"))
    subprocess.run([sys.executable, "-m", "russet.build", "all"], cwd=copy, check=True, timeout=300)
    return copy


@pytest.fixture(scope="session")
def bench_figures(project):
    """A function that runs one bench at one corner and returns the named figures of its log.

    A bench with a post script prints its own figures into post.log, which is read with run.log.
    """
    def simulate(config, bench, corner, names, *options):
        command = ["signoff", "sim", config, bench, "--corner", corner, *options]
        run = subprocess.run(command, cwd=project, capture_output=True, text=True, timeout=600)
        # signoff sim exits with 1 when a row is missed, which a comparison may still use; a run that
        # gave no value is never used
        assert run.returncode in (0, 1) and "not measured" not in run.stdout, run.stdout + run.stderr
        logs = sorted(project.glob(f"build/signoff/*/spec/{bench}/{corner}/run.log"))
        assert len(logs) == 1, f"expected one run log of bench {bench} at {corner}, found {logs}"
        # a bench's post script prints its figures to post.log beside the deck's log
        posted = logs[0].with_name("post.log")
        return read_figures(logs[0].read_text() + (posted.read_text() if posted.is_file() else ""), names)
    return simulate
