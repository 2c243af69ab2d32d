"""The cmfb and settle benches against the op bench and the sizing, and the CMFB's steady state against finding R14."""

import re
import subprocess
from pathlib import Path

import pytest

from russet.measure.benchread import read_figures
from russet.netlist import read_design

ROOT = Path(__file__).resolve().parents[1]
CORNER = "tt_27c_1v20"
REVIEW = "tests/cases/telescopic_ota_review.toml"

# Relative tolerances of the sizing against the benches; each catches a factor of two.
TOLERANCES = {"cm_error_mv": 0.30, "settle_ns": 0.25}


def lines(path):
    return (ROOT / path).read_text().splitlines()


OP_LINES = [
    "Xota vdd 0 inp inn outp outn vcm vcmi iref phi1 phi1_b phi2 phi2_b cmfb vbp telescopic_ota",
    "Vdd vdd 0 {vdd}",
    "Iref vdd iref 10u",
    "Vvcm vcm 0 {vcm_v}",
    "Ebias bias 0 vcmi 0 1",
    "Rhelp cmfb help_r 1Meg",
    "Vhelp help_r help_s 0",
    "Bhelp help_s 0 V = v(vbp) + (v(outp) + v(outn)) / 2 - v(vcm) + i(vhelp) * {clock_s / (2 * cs_f)}",
    "Cload outp outn 1p",
]
HELD_CLOCKS = ["Vphi1 phi1 0 0", "Vphi1_b phi1_b 0 {vdd}", "Vphi2 phi2 0 {vdd}", "Vphi2_b phi2_b 0 0"]


@pytest.mark.parametrize("path", ["benches/cmfb.sp", "benches/settle.sp"])
def test_each_clocked_bench_carries_the_op_benchs_circuit(path):
    assert all(line in lines("benches/ota_bench.inc") for line in OP_LINES)
    missing = [line for line in OP_LINES if line not in lines(path)]
    assert missing == []


def test_the_settle_bench_holds_phase_2_and_searches_the_offset_with_the_shared_search():
    settle = [line.strip() for line in lines("benches/settle.sp")]
    assert ".include offset_search.inc" in settle
    assert not any(line.startswith("dc ") for line in settle)
    assert all(line in settle for line in HELD_CLOCKS)


@pytest.mark.parametrize("path", ["benches/cmfb.sp", "benches/settle.sp"])
def test_each_clocked_bench_takes_vcm_cs_and_the_clock_from_the_design_file(path):
    document = read_design()
    refresh = next(entry for entry in document["devices"] if entry["name"] == "CSP")
    found = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", (ROOT / path).read_text(), re.MULTILINE))
    assert float(found["vcm_v"]) == document["conditions"]["vcm_v"]
    assert float(found["cs_f"].removesuffix("f")) == refresh["ff"]
    assert float(found["clock_s"].removesuffix("n")) == document["conditions"]["clock_ns"]


def test_the_cmfb_bench_runs_15_cycles_from_both_rails():
    deck = (ROOT / "benches/cmfb.sp").read_text()
    assert ".param cycles = 15" in deck
    assert ".ic v(cmfb) = {start_fraction * vdd}" in deck
    assert ".param start_fraction = 0" in deck and "alterparam start_fraction = 1" in deck


@pytest.mark.parametrize("path", ["benches/cmfb.sp", "benches/yield.sp", "tests/cases/ota_cmfb_steady.sp"])
def test_every_clocked_start_runs_at_a_reltol_of_1e_4(path):
    # a start is judged to 0.1 mV a cycle, which the default reltol of 1e-3 does not resolve
    deck = [line.strip() for line in lines(path)]
    clocked = [index for index, line in enumerate(deck) if line.startswith("tran ")]
    assert clocked
    for index in clocked:
        since_reset = deck[max([0] + [number for number in range(index) if deck[number] == "reset"]):index]
        assert "option reltol=1e-4" in since_reset


# The sizing against the benches at the nominal corner

START_MISS = ("both starts of the cmfb bench settle at tt_27c_1v20 about 3.8 mV below vcm, against the sizing's "
              "0.16 mV; the sizing leaves out the charge that the switches of phase 1 inject into the refresh "
              "capacitors and the shift of vbr under the clocks, which the review run cmfb_steady with vbp and "
              "vbr held splits at ff_85c_1v32")


@pytest.mark.xfail(strict=True, reason=START_MISS)
def test_the_sizing_predicts_the_cm_error_of_the_cmfb_bench(bench_figures):
    predicted = read_design()["corners"][CORNER]["cm_error_mv"]
    figures = bench_figures("signoff/telescopic_ota.toml", "cmfb", CORNER, ["cm_error_mv"], "--schematic")
    assert figures["cm_error_mv"] == pytest.approx(predicted, rel=TOLERANCES["cm_error_mv"])


def test_the_sizing_predicts_the_settling_time_of_the_settle_bench(bench_figures):
    predicted = read_design()["corners"][CORNER]["settle_ns"]
    figures = bench_figures("signoff/telescopic_ota.toml", "settle", CORNER, ["settle_ns", "settle_step_v"],
                            "--schematic")
    assert figures["settle_step_v"] == pytest.approx(0.5, rel=0.01)
    assert figures["settle_ns"] == pytest.approx(predicted, rel=TOLERANCES["settle_ns"])


def test_every_tolerance_catches_a_factor_of_two():
    assert all(size < 0.5 for size in TOLERANCES.values())


# The steady state of the switched-capacitor loop, from the helper's point (review deck cmfb_steady)

STEADY = ["op_cm_v", "leak_shift_uv", "cm_steady_v", "steady_agree_mv", "steady_last_step_uv"]


@pytest.fixture(scope="module")
def steady(project):
    """A function that runs the steady review deck at one corner with --at settings and returns its figures."""
    def simulate(corner, *settings):
        folder = project / "build" / "steady" / "_".join([corner, *settings]).replace("=", "_")
        command = ["signoff", "sim", REVIEW, "cmfb_steady", "--corner", corner, "--schematic", "--out", str(folder)]
        for setting in settings:
            command += ["--at", setting]
        run = subprocess.run(command, cwd=project, capture_output=True, text=True, timeout=600)
        assert run.returncode == 0, run.stdout + run.stderr
        logs = sorted(folder.glob(f"spec/cmfb_steady/{corner}*/run.log"))
        assert len(logs) == 1, f"expected one run log of cmfb_steady at {corner}, found {logs}"
        return read_figures(logs[0].read_text() + logs[0].with_name("post.log").read_text(), STEADY)
    return simulate


AGREE_MISS = ("the clocked common mode lies 4.2 mV from the helper's point at tt_27c_1v20 and 13.3 mV at ff_85c_1v32; "
              "with vbp and vbr held it still lies 6.8 mV off at ff_85c_1v32, so the switches of phase 1 and the "
              "level of vbr under the clocks each carry a part that the helper does not model")


@pytest.mark.parametrize("corner", ["ss_m40c_1v08",
                                    pytest.param("tt_27c_1v20", marks=pytest.mark.xfail(strict=True, reason=AGREE_MISS)),
                                    pytest.param("ff_85c_1v32", marks=pytest.mark.xfail(strict=True, reason=AGREE_MISS))])
def test_the_steady_common_mode_agrees_with_the_helper_within_2_mv(steady, corner):
    assert steady(corner)["steady_agree_mv"] <= 2.0


R14_CORNER = "ff_85c_1v32"
PLANTED = ("planted_a=150n", "helper_ohm=1k", "hold_vbp=1")


def test_doubling_the_period_moves_the_common_mode_by_i_t_over_2_cs_with_a_planted_current(steady):
    # vbp and vbr are held so that the refresh capacitors' charge into vbr, which also scales with T, stays out
    short = steady(R14_CORNER, "clock_s=10n", *PLANTED)
    long = steady(R14_CORNER, "clock_s=20n", *PLANTED)
    predicted_mv = (long["leak_shift_uv"] - short["leak_shift_uv"]) / 1e3
    moved_mv = (long["cm_steady_v"] - short["cm_steady_v"]) * 1e3
    assert predicted_mv == pytest.approx(5.03, rel=0.01)
    assert moved_mv == pytest.approx(predicted_mv, rel=0.15)


LEAK_MISS = ("with vbp and vbr held, doubling the clock period at ff_85c_1v32 moves the steady common mode by "
             "0.43 mV, while the leakage term I T / (2 Cs) moves by 4 uV; the part that scales with T is not traced")


@pytest.mark.xfail(strict=True, reason=LEAK_MISS)
def test_the_gate_leakage_alone_moves_the_common_mode_by_less_than_the_transient_resolves(steady):
    short = steady(R14_CORNER, "clock_s=10n", "hold_vbp=1")
    long = steady(R14_CORNER, "clock_s=20n", "hold_vbp=1")
    moved_mv = abs(long["cm_steady_v"] - short["cm_steady_v"]) * 1e3
    row = next(entry for entry in read_design()["predictions"] if entry["row"] == "CMFB shift from gate leakage")
    assert row["corner"] == R14_CORNER

    # the run bounds the shift at 0.05 mV, above the sizing's figure and far below finding R14's 18 mV to 40 mV
    assert moved_mv <= 0.05
    assert row["predicted"] <= 0.05
    assert (long["leak_shift_uv"] - short["leak_shift_uv"]) / 1e3 <= 0.05
