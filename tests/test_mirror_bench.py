"""The mirror bench: its reference device against one device simulated alone, and its worst-error logic."""

from pathlib import Path

import pytest

from russet import cells, spice
from russet.measure.benchread import FigureError, read_figures

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/mirror.sp"
CORNER = "tt_27c_1v20"
FIGURES = ["worst_error_pct", "ref_ua", "ref_vsg_mv", "ref_vsd_mv"]


@pytest.fixture(scope="module")
def figures(bench_figures):
    return bench_figures("signoff/primitives.toml", "mirror", CORNER, FIGURES, "--schematic")


def one_device_current_ua(folder, vsg_mv, vsd_mv):
    params = cells.MIRRORS["mirror_small"]
    fingers = 2 * params["reference_units"]
    values = {"width": f"{fingers * params['source_width']:g}u", "length": f"{params['source_length']:g}u",
              "fingers": fingers, "vsg": f"{vsg_mv:.4f}m", "vsd": f"{vsd_mv:.4f}m"}
    deck = spice.fill((ROOT / "tests/cases/pmos_current_point.cir").read_text(), values)
    return read_figures(spice.run(folder, deck, "point.cir"), ["id_ua"])["id_ua"]


def test_the_reference_source_carries_the_reference_current_as_one_device_alone(figures, tmp_path):
    # The reference's source device, simulated alone at the bench's gate and drain voltages, must carry
    # the bench's 10 uA. A device of twice or half the width would carry about twice or half.
    assert figures["ref_ua"] == pytest.approx(10, rel=1e-6)
    alone = one_device_current_ua(tmp_path, figures["ref_vsg_mv"], figures["ref_vsd_mv"])
    assert alone == pytest.approx(figures["ref_ua"], rel=0.02)


def test_the_cascode_bias_holds_the_reference_middle_node_150_mv_below_vdd(figures):
    assert figures["ref_vsd_mv"] == pytest.approx(150, abs=1)


# A stand-in for mirror_small whose output error runs linearly from error_low at 0.2 V across the
# output branch to error_high at 0.5 V; the bench's own control block then reads it.
STAND_IN = """
.subckt mirror_small gs gc m_ref m1 d_ref d1 vdd
Rreference vdd d_ref 10k
Emiddle m_ref 0 gc 0 1
Rmiddle vdd m1 1k
Boutput vdd d1 I = 10u * (1 + ({low} + ({high} - {low}) * (V(vdd, d1) - 0.2) / 0.3) / 100)
.ends mirror_small
"""


def bench_with(stand_in, tmp_path):
    title, body = DECK.read_text().split("\n", 1)
    return spice.run(tmp_path, "\n".join([title, ".param vdd=1.2", stand_in, body]))


@pytest.mark.parametrize("low, high, worst", [
    (3.0, 0.5, 3.0),
    (0.5, 3.0, 3.0),
    (-2.0, 0.5, 2.0),
    (0.5, -2.0, 2.0),
    (0.9, 1.1, 1.1),
])
def test_the_worst_error_is_the_largest_magnitude_over_the_range(tmp_path, low, high, worst):
    found = read_figures(bench_with(STAND_IN.format(low=low, high=high), tmp_path), ["worst_error_pct"])
    assert found["worst_error_pct"] == pytest.approx(worst, abs=1e-3)


def test_a_bench_without_its_cell_fails(tmp_path):
    with pytest.raises((spice.SpiceError, FigureError)):
        read_figures(bench_with("", tmp_path), FIGURES)


def test_a_garbled_worst_error_line_is_refused(tmp_path):
    log = bench_with(STAND_IN.format(low=3.0, high=0.5), tmp_path)
    garbled = log.replace("worst_error_pct = 3", "worst_error_pct = %3", 1)
    assert garbled != log
    with pytest.raises(FigureError, match="not a plain"):
        read_figures(garbled, FIGURES)
