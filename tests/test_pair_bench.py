"""The pair bench on the schematic at the typical corner, and the reader of its figures."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from russet.benchread import FigureError, read_figures

ROOT = Path(__file__).resolve().parents[1]
CORNER = "tt_27c_1v20"
FIGURES = [
    "small_gm_ms", "small_vos_sys_uv", "small_vos_mv",
    "ota_gm_ms", "ota_vos_sys_uv", "ota_vos_mv",
]

# A one-device op run of sg13_lv_nmos at 55 uA, vds = 0.4 V and the source at 0.17 V (tt, 27 C)
# gave gm/Id = 11.3 /V at w=8u l=0.5u and 27.3 /V at w=160u l=0.3u, so gm = 0.62 mS and 1.50 mS.
# Weak inversion bounds both by Id / UT = 55 uA / 25.9 mV = 2.1 mS.
EXPECTED_GM_MS = {"small": 0.62, "ota": 1.50}
WEAK_INVERSION_GM_MS = 2.1


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    # signoff empties its build folder on every run, so the bench runs in a copy of the project.
    assert shutil.which("signoff"), "signoff is not on PATH"
    copy = tmp_path_factory.mktemp("pair_bench") / "project"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".venv", "build"))
    subprocess.run([sys.executable, "-m", "russet.build", "all"], cwd=copy, check=True, timeout=300)
    return copy


def simulate(project, *options):
    command = ["signoff", "sim", "signoff/primitives.toml", "pair", "--corner", CORNER, "--samples", "0", *options]
    run = subprocess.run(command, cwd=project, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    logs = sorted(project.glob(f"build/signoff/*/spec/pair/{CORNER}/run.log"))
    assert len(logs) == 1, f"expected one run log of bench pair at {CORNER}, found {logs}"
    return read_figures(logs[0].read_text(), FIGURES)


@pytest.fixture(scope="module")
def figures(project):
    return simulate(project, "--schematic")


@pytest.fixture(scope="module")
def extracted(project, figures):
    return simulate(project)


@pytest.mark.parametrize("pair", ["small", "ota"])
def test_extracted_gm_agrees_with_the_schematic_within_10_percent(figures, extracted, pair):
    assert extracted[f"{pair}_gm_ms"] == pytest.approx(figures[f"{pair}_gm_ms"], rel=0.10)


@pytest.mark.parametrize("pair", ["small", "ota"])
def test_gm_near_hand_estimate(figures, pair):
    gm_ms = figures[f"{pair}_gm_ms"]
    assert 0 < gm_ms < WEAK_INVERSION_GM_MS
    assert gm_ms == pytest.approx(EXPECTED_GM_MS[pair], rel=0.3)


@pytest.mark.parametrize("pair", ["small", "ota"])
def test_systematic_offset_small(figures, pair):
    assert abs(figures[f"{pair}_vos_sys_uv"]) < 50
    assert figures[f"{pair}_vos_mv"] == pytest.approx(figures[f"{pair}_vos_sys_uv"] / 1000, abs=1e-6)


LOG = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
small_vos           =  6.498268e-13
small_gm_ms = 0.6202
small_vos_sys_uv = 6.49827E-07
"""


def test_reader_takes_wanted_figures():
    assert read_figures(LOG, ["small_vos_sys_uv", "small_gm_ms"]) == {
        "small_vos_sys_uv": 6.49827e-07, "small_gm_ms": 0.6202}


@pytest.mark.parametrize("line", [
    "small_gm_ms = 0.62 mS",
    "small_gm_ms = ",
    "small_gm_ms 0.6202",
    "small_gm_ms = nan",
    "small_gm_ms: no such vector",
])
def test_reader_refuses_garbled_line(line):
    with pytest.raises(FigureError, match="not a plain"):
        read_figures(LOG.replace("small_gm_ms = 0.6202", line), ["small_gm_ms"])


def test_reader_refuses_missing_figure():
    with pytest.raises(FigureError, match="ota_gm_ms"):
        read_figures(LOG, ["small_gm_ms", "ota_gm_ms"])


def test_reader_refuses_duplicated_figure():
    with pytest.raises(FigureError, match="twice"):
        read_figures(LOG + "small_gm_ms = 0.7\n", ["small_gm_ms"])
