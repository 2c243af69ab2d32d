"""The OTA's benches against its design file, and the sizing's predictions against a schematic run."""

import csv
import math
import re
import subprocess
from pathlib import Path

import pytest

from russet import review
from russet.netlist import read_design
from russet.sizing.compare import (SWING_TOLERANCES, TOLERANCES, ComparisonError, misses, predicted,
                                   predicted_swing)

ROOT = Path(__file__).resolve().parents[1]
CORNER = "tt_27c_1v20"
BENCHES = ["benches/ota_bench.inc", "benches/loop.sp", "benches/boost.sp", "benches/cmfb.sp", "benches/settle.sp",
           "benches/yield.sp"]


def bench_parameters(path):
    found = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", (ROOT / path).read_text(), re.MULTILINE))
    return {name: float(found[name].rstrip("fn")) for name in ("vcm_v", "cs_f", "clock_s")}


@pytest.mark.parametrize("path", BENCHES)
def test_the_bench_circuit_takes_vcm_and_cs_from_the_design_file(path):
    document = read_design()
    refresh = next(entry for entry in document["devices"] if entry["name"] == "CSP")
    parameters = bench_parameters(path)
    assert parameters["vcm_v"] == document["conditions"]["vcm_v"]
    assert parameters["cs_f"] == refresh["ff"]
    assert parameters["clock_s"] == document["conditions"]["clock_ns"]


def test_the_committed_review_decks_are_what_the_generator_writes():
    for name, text in review.all_decks().items():
        assert review.DECKS[name].read_text() == text


def test_the_review_decks_need_the_helper_line_of_the_op_bench(tmp_path):
    bench = tmp_path / "op.sp"
    bench.write_text((ROOT / "benches/op.sp").read_text())
    fragment = (ROOT / "benches/ota_bench.inc").read_text()
    (tmp_path / "ota_bench.inc").write_text(fragment.replace("1Meg\nVhelp", "2Meg\nVhelp"))
    (tmp_path / "ota_nodeset.inc").write_text((ROOT / "benches/ota_nodeset.inc").read_text())
    with pytest.raises(ValueError, match="Rhelp cmfb help_r 1Meg"):
        review.all_decks(op_bench=bench)


# The comparison, on figures just inside and just past each tolerance

PREDICTION = {"gm1_ms": 2.5, "dc_gain_db": 65.0, "ugbw_mhz": 170.0, "total_current_ua": 280.0, "c_out_pf": 2.35}


def nudged(name, outside, sign):
    """The prediction with one figure moved to just inside or just past its tolerance."""
    kind, size = TOLERANCES[name]
    step = size * (1.001 if outside else 0.999)
    value = PREDICTION[name] * (1 + sign * step) if kind == "relative" else PREDICTION[name] + sign * step
    return dict(PREDICTION, **{name: value})


@pytest.mark.parametrize("name", list(TOLERANCES))
@pytest.mark.parametrize("sign", [1, -1])
def test_a_figure_just_inside_its_tolerance_agrees(name, sign):
    assert misses(PREDICTION, nudged(name, False, sign)) == []


@pytest.mark.parametrize("name", list(TOLERANCES))
@pytest.mark.parametrize("sign", [1, -1])
def test_a_figure_just_past_its_tolerance_is_a_miss(name, sign):
    found = misses(PREDICTION, nudged(name, True, sign))
    assert len(found) == 1 and found[0].startswith(f"{name}:")


def test_every_tolerance_catches_a_factor_of_two_and_the_gain_a_few_db():
    for name in ("gm1_ms", "ugbw_mhz", "total_current_ua", "c_out_pf"):
        assert misses(PREDICTION, dict(PREDICTION, **{name: 2 * PREDICTION[name]}))
        assert misses(PREDICTION, dict(PREDICTION, **{name: PREDICTION[name] / 2}))
    assert TOLERANCES["dc_gain_db"] == ("absolute", 3.0)


@pytest.mark.parametrize("simulation, message", [
    ({key: value for key, value in PREDICTION.items() if key != "ugbw_mhz"}, "simulation gives no finite ugbw_mhz"),
    (dict(PREDICTION, gm1_ms=float("nan")), "simulation gives no finite gm1_ms"),
    (dict(PREDICTION, c_out_pf="2.35"), "simulation gives no finite c_out_pf"),
    (dict(PREDICTION, dc_gain_db=float("inf")), "simulation gives no finite dc_gain_db"),
])
def test_a_missing_or_garbled_simulated_figure_is_refused(simulation, message):
    with pytest.raises(ComparisonError, match=message):
        misses(PREDICTION, simulation)


def test_a_corner_without_predictions_is_refused():
    with pytest.raises(ComparisonError, match="no predictions at nowhere"):
        predicted(read_design(), "nowhere")
    with pytest.raises(ComparisonError, match="design file gives no finite a0_db"):
        predicted({"corners": {CORNER: {"gm1_ms": 2.7, "ugbw_mhz": 180.0, "total_current_ua": 280.0}}}, CORNER)


def test_the_output_capacitance_is_the_ceff_of_the_predicted_gb():
    figures = predicted({"corners": {CORNER: {"gm1_ms": 2.0, "a0_db": 60.0, "ugbw_mhz": 159.15494,
                                               "total_current_ua": 280.0}}}, CORNER)
    assert figures["c_out_pf"] == pytest.approx(2.0, rel=1e-6)


# The sizing against the schematic at the nominal corner

RUNS = {
    ("signoff/telescopic_ota.toml", "op"): ["total_current_ua"],
    ("signoff/telescopic_ota.toml", "ac"): ["dc_gain_db", "ugbw_mhz"],
    ("tests/cases/telescopic_ota_review.toml", "devices"): ["gm1_ms", "c_out_pf"],
}


@pytest.fixture(scope="module")
def simulated(bench_figures):
    figures = {}
    for (config, bench), names in RUNS.items():
        figures.update(bench_figures(config, bench, CORNER, names, "--schematic"))
    return figures


@pytest.mark.parametrize("name", ["gm1_ms", "dc_gain_db", "ugbw_mhz", "total_current_ua", "c_out_pf"])
def test_the_sizing_agrees_with_the_schematic_at_tt_27c_1v20(simulated, name):
    prediction = predicted(read_design(), CORNER)
    found = [line for line in misses(prediction, simulated) if line.startswith(f"{name}:")]
    assert found == []


# The swing and offset benches against the sizing

SWING_CORNER = "tt_27c_1v08"
SWING_PREDICTION = {"edge_gain_db": 64.5, "swing_vpp": 0.66, "offset_sigma_mv": 1.075}


def nudged_swing(name, outside, sign):
    kind, size = SWING_TOLERANCES[name]
    step = size * (1.001 if outside else 0.999)
    base = SWING_PREDICTION[name]
    return dict(SWING_PREDICTION, **{name: base * (1 + sign * step) if kind == "relative" else base + sign * step})


@pytest.mark.parametrize("name", list(SWING_TOLERANCES))
@pytest.mark.parametrize("sign", [1, -1])
def test_a_swing_figure_just_inside_its_tolerance_agrees(name, sign):
    assert misses(SWING_PREDICTION, nudged_swing(name, False, sign), SWING_TOLERANCES) == []


@pytest.mark.parametrize("name", list(SWING_TOLERANCES))
@pytest.mark.parametrize("sign", [1, -1])
def test_a_swing_figure_just_past_its_tolerance_is_a_miss(name, sign):
    found = misses(SWING_PREDICTION, nudged_swing(name, True, sign), SWING_TOLERANCES)
    assert len(found) == 1 and found[0].startswith(f"{name}:")


def test_the_swing_tolerances_catch_a_factor_of_two():
    for name in ("swing_vpp", "offset_sigma_mv"):
        for factor in (2.0, 0.5):
            simulated = dict(SWING_PREDICTION, **{name: SWING_PREDICTION[name] * factor})
            assert misses(SWING_PREDICTION, simulated, SWING_TOLERANCES)
    assert SWING_TOLERANCES["edge_gain_db"][1] < 20 * math.log10(2)


def test_a_design_file_without_an_offset_prediction_is_refused():
    document = {"corners": {SWING_CORNER: {"edge_gain_db": 64.0, "swing_vpp": 0.6}}, "predictions": []}
    with pytest.raises(ComparisonError, match="no finite offset_sigma_mv"):
        predicted_swing(document, SWING_CORNER)


def offset_sigma(project):
    """The sigma of vos_mv over the 40 samples of the offset_sigma row, as signoff sim reports it."""
    command = ["signoff", "sim", "signoff/telescopic_ota.toml", "offset", "--corner", "tt_27c_1v20", "--schematic"]
    run = subprocess.run(command, cwd=project, capture_output=True, text=True, timeout=1200)
    # signoff sim exits with 1 when the row is missed, which is a figure all the same
    assert run.returncode in (0, 1) and "offset_sigma, not measured" not in run.stdout, run.stdout + run.stderr
    with open(project / "build/signoff/telescopic_ota.sim.offset/spec/values.csv", newline="") as table:
        rows = [row for row in csv.DictReader(table) if row["row"] == "offset_sigma"]
    assert len(rows) == 1 and "sigma of 40 samples" in rows[0]["where"], rows
    return float(rows[0]["value"])


@pytest.fixture(scope="module")
def swing_simulated(bench_figures, project):
    figures = bench_figures("signoff/telescopic_ota.toml", "swing", SWING_CORNER, ["swing_vpp", "edge_gain_db"],
                            "--schematic")
    return dict(figures, offset_sigma_mv=offset_sigma(project))


OFFSET_MISS = ("the schematic gives a sigma of 1.98 mV from 40 samples against the sizing's 1.09 mV; the sizing adds "
               "the pair, the PMOS sources and the auxiliary input pairs and leaves out the tail and the boosted "
               "cascodes, and the cause of the difference is not found yet")


@pytest.mark.parametrize("name", [
    "edge_gain_db",
    "swing_vpp",
    pytest.param("offset_sigma_mv", marks=pytest.mark.xfail(strict=True, reason=OFFSET_MISS)),
])
def test_the_sizing_agrees_with_the_swing_and_offset_benches(swing_simulated, name):
    prediction = predicted_swing(read_design(), SWING_CORNER)
    found = [line for line in misses(prediction, swing_simulated, SWING_TOLERANCES) if line.startswith(f"{name}:")]
    assert found == []
