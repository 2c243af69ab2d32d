"""The pair bench on the schematic at the typical corner, and the reader of its figures."""

from pathlib import Path

import pytest

from russet import cells, spice
from russet.measure.benchread import FigureError, read_figures

ROOT = Path(__file__).resolve().parents[1]
CORNER = "tt_27c_1v20"
FIGURES = [
    "small_gm_ms", "small_vos_sys_uv", "small_vos_mv",
    "ota_gm_ms", "ota_vos_sys_uv", "ota_vos_mv",
]

# Weak inversion bounds gm by Id / UT = 55 uA / 25.9 mV at 27 C.
WEAK_INVERSION_GM_MS = 2.1


def one_device_gm(tmp_path, pair):
    # one device of the pair at the bench's balance point, simulated alone as a second simulation
    params = cells.PAIRS[f"pair_{pair}"]
    fingers = 2 * 2 * params["units"]
    device = {"width": f"{fingers * params['width']:g}u", "length": f"{params['length']:g}u", "fingers": fingers}
    deck = spice.fill((ROOT / "tests/cases/nmos_gm_point.cir").read_text(), device)
    return read_figures(spice.run(tmp_path, deck, "point.cir"), ["gm_ms"])["gm_ms"]


def simulate(bench_figures, *options):
    return bench_figures("signoff/primitives.toml", "pair", CORNER, FIGURES, "--samples", "0", *options)


@pytest.fixture(scope="module")
def figures(bench_figures):
    return simulate(bench_figures, "--schematic")


@pytest.fixture(scope="module")
def extracted(bench_figures, figures):
    return simulate(bench_figures)


@pytest.mark.parametrize("pair", ["small", "ota"])
def test_extracted_gm_agrees_with_the_schematic_within_10_percent(figures, extracted, pair):
    assert extracted[f"{pair}_gm_ms"] == pytest.approx(figures[f"{pair}_gm_ms"], rel=0.10)


@pytest.mark.parametrize("pair", ["small", "ota"])
def test_gm_agrees_with_one_device_simulated_alone(figures, tmp_path, pair):
    gm_ms = figures[f"{pair}_gm_ms"]
    assert 0 < gm_ms < WEAK_INVERSION_GM_MS
    assert gm_ms == pytest.approx(one_device_gm(tmp_path, pair), rel=0.05)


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
