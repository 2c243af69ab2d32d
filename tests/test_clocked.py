"""The measures of the clocked cmfb bench and of the settle bench, on waveforms of known answer."""

import math

import pytest

from russet import spice
from russet.measure import clocked
from russet.measure.benchread import read_figures
from russet.measure.clocked import MeasureError

PERIOD = 10e-9
VDD = 1.2


def clock_and(values_per_cycle, cycles=15, points=40):
    """Time, phi2 and one waveform that holds values_per_cycle(k) through cycle k."""
    time, phi2, wave = [], [], []
    for cycle in range(cycles):
        for point in range(points):
            moment = cycle * PERIOD + point * PERIOD / points
            time.append(moment)
            phi2.append(VDD if point < points // 2 else 0.0)
            wave.append(values_per_cycle(cycle))
    return time, phi2, wave


def write_table(path, columns):
    """A table as ngspice's wrdata writes it, every value with ten decimals."""
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in rows))


def write_start(path, common_mode, control):
    time, phi2, cm = clock_and(common_mode)
    write_table(path, {"time": time, "cm": cm, "v(cmfb)": clock_and(control)[2], "v(phi2)": phi2})


def decaying(final, start, ratio=0.5):
    return lambda cycle: final + (start - final) * ratio ** cycle


def steady(value):
    return lambda cycle: value


def write_run(folder, zero_final, vdd_final, op_cm=0.59, vcm=0.58):
    """A cmfb run folder with the lines that the deck prints about its two waveform files."""
    time = clock_and(steady(0.0))[0]
    (folder / "run.log").write_text(f"helper_drop_mv = 0.05\nop_cm_v = {op_cm}\nvcm_ref_v = {vcm}\n"
                                    f"stop_s = {time[-1]!r}\nsupply_v = {VDD}\n"
                                    f"zero_points = {len(time)}\nvdd_points = {len(time)}\n")
    write_start(folder / "cmfb_zero.txt", decaying(zero_final, 1.2, ratio=0.2), decaying(0.73, 0.0, ratio=0.2))
    write_start(folder / "cmfb_vdd.txt", decaying(vdd_final, 0.0, ratio=0.2), decaying(0.73, 1.2, ratio=0.2))


# Common mode at the end of each phase 2

def test_the_common_mode_is_read_where_phi2_falls():
    time, phi2, cm = clock_and(lambda cycle: 0.5 + cycle * 1e-3)
    readings = clocked.phase_two_ends(time, cm, phi2)
    assert len(readings) == 15
    assert readings == pytest.approx([0.5 + cycle * 1e-3 for cycle in range(15)])


def test_the_common_mode_is_read_before_the_fall_of_phi2_moves_it():
    # phi2 falls over three points, and the common mode drops by 5 mV as soon as it leaves its top
    time = [index * 1e-10 for index in range(12)]
    phi2 = [VDD] * 5 + [0.9 * VDD, 0.5 * VDD, 0.0] + [0.0] * 4
    cm = [0.58] * 5 + [0.575] * 7
    assert clocked.phase_two_ends(time, cm, phi2) == [0.58]


def test_a_clock_that_falls_without_a_top_cannot_be_read():
    time = [index * 1e-10 for index in range(4)]
    with pytest.raises(MeasureError, match="without reaching its top"):
        clocked.phase_two_ends(time, [0.58] * 4, [0.95 * VDD, 0.93 * VDD, 0.0, VDD])


@pytest.mark.parametrize("step_mv, passes", [(0.099, True), (0.101, False)])
def test_a_start_settles_only_within_its_last_cycle_limit(step_mv, passes):
    readings = [0.6, 0.59, 0.5901, 0.5901 + step_mv * 1e-3]
    if passes:
        assert clocked.settled(readings, "zero") == readings[-1]
    else:
        with pytest.raises(MeasureError, match="has not settled by the last cycle"):
            clocked.settled(readings, "zero")


def test_a_start_with_too_few_cycles_cannot_be_judged():
    with pytest.raises(MeasureError, match="too few"):
        clocked.settled([0.59, 0.59], "zero")


def test_railed_outputs_do_not_pass_while_cmfb_still_moves(tmp_path):
    write_start(tmp_path / "start.txt", steady(1.2), lambda cycle: 0.07 * cycle)
    with pytest.raises(MeasureError, match="cmfb of the start from zero has not settled"):
        clocked.settled_start(clocked.read_table(tmp_path / "start.txt"), "zero")


# The larger error and disagreement of the two starts

@pytest.mark.parametrize("zero, vdd", [(0.591, 0.585), (0.585, 0.591)])
def test_each_start_gives_the_larger_error_in_turn(zero, vdd):
    figures = clocked.cmfb_figures({"zero": zero, "vdd": vdd}, 0.58, 0.5885)
    assert figures["cm_error_mv"] == pytest.approx(11.0)
    assert figures["cm_agree_mv"] == pytest.approx(3.5)


@pytest.mark.parametrize("zero, vdd", [(0.57, 0.583), (0.583, 0.57)])
def test_an_error_below_vcm_counts_by_its_size(zero, vdd):
    figures = clocked.cmfb_figures({"zero": zero, "vdd": vdd}, 0.58, 0.582)
    assert figures["cm_error_mv"] == pytest.approx(10.0)
    assert figures["cm_agree_mv"] == pytest.approx(12.0)


@pytest.mark.parametrize("settled_by_start, reference, operating", [
    ({}, 0.58, 0.59),
    ({"zero": float("nan"), "vdd": 0.59}, 0.58, 0.59),
    ({"zero": 0.59, "vdd": 0.59}, None, 0.59),
    ({"zero": 0.59, "vdd": 0.59}, 0.58, float("inf")),
])
def test_a_missing_or_garbled_figure_is_refused(settled_by_start, reference, operating):
    with pytest.raises(MeasureError):
        clocked.cmfb_figures(settled_by_start, reference, operating)


def test_the_bench_prints_both_figures_from_its_run_folder(tmp_path, capsys):
    write_run(tmp_path, zero_final=0.596, vdd_final=0.597)
    assert clocked.main(["cmfb", str(tmp_path)]) == 0
    figures = read_figures(capsys.readouterr().out, ["cm_error_mv", "cm_agree_mv"])
    assert figures == pytest.approx({"cm_error_mv": 17.0, "cm_agree_mv": 7.0})


def test_a_start_that_has_not_settled_fails_the_bench_and_names_both_starts(tmp_path, capsys):
    write_run(tmp_path, zero_final=0.596, vdd_final=0.597)
    write_start(tmp_path / "cmfb_zero.txt", decaying(0.596, 1.2, ratio=0.9), decaying(0.73, 0.0, ratio=0.9))
    write_start(tmp_path / "cmfb_vdd.txt", decaying(0.597, 0.0, ratio=0.9), decaying(0.73, 1.2, ratio=0.9))
    assert clocked.main(["cmfb", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert "start from zero" in error and "start from vdd" in error


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "cmfb_vdd.txt").unlink(), "no waveform file cmfb_vdd.txt"),
    (lambda folder: (folder / "run.log").write_text("op_cm_v = 0.59\n"), "operating point cannot be read"),
    (lambda folder: (folder / "run.log").write_text("op_cm_v = nan\nvcm_ref_v = 0.58\n"), "operating point"),
    (lambda folder: (folder / "cmfb_zero.txt").write_text("time cm v(cmfb) v(phi2)\n0 0.5 0.7 1.2\n1e-9 0.5 x 1.2\n"
                                                          "2e-9 0.5 0.7 0\n"), "not a number"),
    (lambda folder: (folder / "cmfb_zero.txt").write_text("time cm v(phi2)\n0 0.5 1.2\n1e-9 0.5 1.2\n2e-9 0.5 0\n"),
     "no column v\\(cmfb\\)"),
    (lambda folder: write_table(folder / "cmfb_zero.txt", {"time": [0, 0, 1e-9], "cm": [0.5] * 3, "v(cmfb)": [0.7] * 3,
                                                          "v(phi2)": [1.2, 1.2, 0]}), "does not rise"),
])
def test_a_missing_or_garbled_file_fails_the_bench(tmp_path, damage, message):
    write_run(tmp_path, zero_final=0.596, vdd_final=0.597)
    damage(tmp_path)
    with pytest.raises(MeasureError, match=message):
        clocked.cmfb_bench(tmp_path)


# Settling time

TAU = 2e-9
STEP_TIME = 25e-9


def one_pole(tau=TAU, stop=85e-9, step=0.5, points_per_ns=100):
    time = [index / (points_per_ns * 1e9) for index in range(int(stop * points_per_ns * 1e9) + 1)]
    output = [-step / 2 + (step * (1 - math.exp(-(moment - STEP_TIME) / tau)) if moment > STEP_TIME else 0.0)
              for moment in time]
    return time, output


def test_a_one_pole_step_settles_in_tau_times_ln_1000():
    time, output = one_pole()
    assert clocked.settling_time(time, output, STEP_TIME) == pytest.approx(TAU * math.log(1000), rel=1e-3)


def test_twice_the_time_constant_gives_twice_the_settling_time():
    short = clocked.settling_time(*one_pole(tau=TAU), STEP_TIME)
    long = clocked.settling_time(*one_pole(tau=2 * TAU), STEP_TIME)
    assert long / short == pytest.approx(2.0, rel=1e-3)


def test_a_falling_step_settles_as_a_rising_one():
    time, output = one_pole()
    assert clocked.settling_time(time, [-value for value in output], STEP_TIME) == \
        pytest.approx(TAU * math.log(1000), rel=1e-3)


def test_an_output_that_rings_settles_after_its_last_excursion():
    time = [index * 1e-11 for index in range(8501)]
    output = [0.5 * (1 - math.exp(-(moment - STEP_TIME) / TAU) * math.cos(2 * math.pi * (moment - STEP_TIME) / 4e-9))
              if moment > STEP_TIME else 0.0 for moment in time]
    seconds = clocked.settling_time(time, output, STEP_TIME)
    assert TAU * math.log(1000) - 4e-9 < seconds <= TAU * math.log(1000)
    assert abs(clocked.value_at(time, output, STEP_TIME + seconds + 1e-11) - 0.5) <= 0.5e-3


def test_a_late_excursion_out_of_the_band_sets_the_settling_time():
    time, output = one_pole()
    output = [value + (2e-3 if STEP_TIME + 30e-9 <= moment <= STEP_TIME + 31e-9 else 0.0)
              for moment, value in zip(time, output)]
    assert 31e-9 < clocked.settling_time(time, output, STEP_TIME) < 31.02e-9


@pytest.mark.parametrize("drift_mv, passes", [(0.99, True), (1.01, False)])
def test_the_output_must_hold_within_its_band_to_the_end(drift_mv, passes):
    # a slow tail that spans drift_mv over the hold window against a band of 0.5 mV each way
    time, output = one_pole()
    hold_start = time[-1] - clocked.SETTLE_HOLD_S
    output = [value + (drift_mv * 1e-3 * (moment - hold_start) / clocked.SETTLE_HOLD_S if moment > hold_start else 0.0)
              for moment, value in zip(time, output)]
    if passes:
        assert clocked.settling_time(time, output, STEP_TIME) > 0
    else:
        with pytest.raises(MeasureError, match="never enters its 0.10% band"):
            clocked.settling_time(time, output, STEP_TIME)


def test_an_output_that_never_enters_its_band_fails():
    time, _ = one_pole()
    ramp = [0.5 * moment / time[-1] for moment in time]
    with pytest.raises(MeasureError, match="never enters"):
        clocked.settling_time(time, ramp, STEP_TIME)


def test_an_output_without_a_step_fails():
    time, _ = one_pole()
    with pytest.raises(MeasureError, match="no step"):
        clocked.settling_time(time, [0.25] * len(time), STEP_TIME)


def test_a_step_time_outside_the_waveform_fails():
    time, output = one_pole()
    with pytest.raises(MeasureError, match="leaves no hold"):
        clocked.settling_time(time, output, time[-1] - 1e-9)


def test_the_settle_bench_fails_without_its_step_time(tmp_path):
    time, output = one_pole()
    write_table(tmp_path / "settle.txt", {"time": time, "vod": output})
    (tmp_path / "run.log").write_text("helper_drop_mv = 0.05\n")
    with pytest.raises(MeasureError, match="step time cannot be read"):
        clocked.settle_bench(tmp_path)


RC_DECK = """one pole of 2 ns, stepped at 25 ns
.param step_s = 25n
.csparam step_time_s = {step_s}
.csparam stop_time_s = 65n
.csparam supply_v = 1.2
Vstep in 0 pwl(0 -0.25 {step_s} -0.25 {step_s + 1p} 0.25)
R1 in vod 2k
C1 vod 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.05n 65n
wrdata settle.txt v(vod)
let settle_points = length(time)
echo "step_time_s = $&step_time_s"
echo "stop_time_s = $&stop_time_s"
echo "settle_points = $&settle_points"
echo "supply_v = $&supply_v"
.endc
.end
"""


def test_an_rc_pole_simulated_by_ngspice_settles_in_tau_times_ln_1000(tmp_path):
    printed = spice.run(tmp_path, RC_DECK)
    (tmp_path / "run.log").write_text(printed)
    table = (tmp_path / "settle.txt").read_text().replace("v(vod)", "vod", 1)
    (tmp_path / "settle.txt").write_text(table)
    figures = clocked.settle_bench(tmp_path)
    assert figures["settle_ns"] == pytest.approx(2.0 * math.log(1000), rel=0.01)
    assert figures["settle_step_v"] == pytest.approx(0.5, rel=1e-3)
