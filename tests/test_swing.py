"""The swing read from a DC sweep: edges just inside and past 60 dB, the weaker half, and bad sweeps."""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from russet.measure import swing
from russet.measure.swing import SweepError

ROOT = Path(__file__).resolve().parents[1]


def sweep(edge_below, edge_above, peak_db=66.0, points=2001, reach=0.6):
    """A sweep whose gain falls from peak_db at balance to 60 dB at -edge_below and +edge_above.

    The gain in dB drops with the square of the output, on each side with its own edge, and the inputs
    are the integral of 1 / gain over the outputs, so that the sweep's derivative is that gain.
    """
    drop = peak_db - swing.LEAST_GAIN_DB

    def gain(output):
        edge = edge_above if output > 0 else edge_below
        return 10 ** ((peak_db - drop * (output / edge) ** 2) / 20)

    outputs = [-reach + 2 * reach * k / (points - 1) for k in range(points)]
    inputs = [0.0]
    for low, high in zip(outputs, outputs[1:]):
        inputs.append(inputs[-1] + (high - low) / gain((low + high) / 2))
    return inputs, outputs


def write(path, inputs, outputs, header=True):
    """A sweep as ngspice's wrdata writes it, every value with ten decimals."""
    lines = [" v-sweep           vod              "] if header else []
    lines += [f"{x:.10e} {y:.10e} " for x, y in zip(inputs, outputs)]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_run(folder, inputs, outputs, supply=1.2):
    """A swing run folder: the sweep and the deck's lines about it in run.log."""
    write(folder / swing.SWEEP_FILE, inputs, outputs)
    (folder / "run.log").write_text(f"helper_drop_mv = 0.03\nsweep_low_v = {min(inputs)!r}\n"
                                    f"sweep_high_v = {max(inputs)!r}\nsweep_points = {len(inputs)}\n"
                                    f"supply_v = {supply}\n")
    return folder


# Edges just inside and just past 60 dB at 0.25 V

@pytest.mark.parametrize("edge, meets", [(0.2502, True), (0.2498, False)])
def test_a_curve_just_inside_or_past_60_db_at_the_edge(edge, meets):
    inputs, outputs = sweep(edge, edge)
    found = swing.swing_vpp(inputs, outputs)
    assert found == pytest.approx(2 * edge, abs=1e-4)
    assert (found >= 0.5) is meets
    assert (swing.edge_gain_db(inputs, outputs) >= 60.0) is meets


# The weaker half sets the span, on either side

@pytest.mark.parametrize("below, above", [(0.40, 0.30), (0.30, 0.40)])
def test_the_weaker_half_sets_the_swing(below, above):
    inputs, outputs = sweep(below, above)
    assert swing.edges(inputs, outputs) == pytest.approx((below, above), abs=1e-4)
    assert swing.swing_vpp(inputs, outputs) == pytest.approx(0.60, abs=2e-4)


@pytest.mark.parametrize("below, above", [(0.20, 0.40), (0.40, 0.20)])
def test_the_edge_gain_is_the_weaker_of_the_two_sides(below, above):
    inputs, outputs = sweep(below, above)
    weaker = 66.0 - 6.0 * (0.25 / 0.20) ** 2
    assert swing.edge_gain_db(inputs, outputs) == pytest.approx(weaker, abs=0.01)


def test_a_gain_under_60_db_at_balance_gives_no_swing():
    inputs, outputs = sweep(0.3, 0.3, peak_db=58.0)
    assert swing.swing_vpp(inputs, outputs) == 0.0


def test_the_gain_of_one_step_is_its_slope():
    assert swing.incremental_gains([0.0, 1e-3, 3e-3], [-1.0, 0.0, 1.0]) == [(-0.5, 1000.0), (0.5, 500.0)]


# Sweeps that cannot give the swing

def test_a_sweep_that_ends_before_the_edge_is_refused():
    inputs, outputs = sweep(0.3, 0.7, reach=0.6)
    with pytest.raises(SweepError, match="positive end of the sweep"):
        swing.swing_vpp(inputs, outputs)


def test_a_sweep_that_never_balances_is_refused():
    inputs, outputs = sweep(0.3, 0.3)
    with pytest.raises(SweepError, match="never passes through balance"):
        swing.swing_vpp(inputs, [value + 2.0 for value in outputs])


def test_a_jump_between_branches_inside_the_span_is_refused():
    inputs, outputs = sweep(0.3, 0.3)
    middle = len(outputs) // 2
    jumped = outputs[:middle] + [value + 0.1 for value in outputs[middle:]]
    with pytest.raises(SweepError, match="jumps by"):
        swing.swing_vpp(inputs, jumped)


def test_a_sweep_short_of_the_required_edge_gives_no_edge_gain():
    inputs, outputs = sweep(0.3, 0.3, reach=0.2)
    with pytest.raises(SweepError, match="does not reach"):
        swing.edge_gain_db(inputs, outputs)


def test_a_missing_file_is_refused(tmp_path):
    with pytest.raises(SweepError, match="no sweep file"):
        swing.read_sweep(tmp_path / "swing_sweep.txt")


def test_an_empty_file_is_refused(tmp_path):
    path = tmp_path / "swing_sweep.txt"
    path.write_text("")
    with pytest.raises(SweepError, match="holds 0 points"):
        swing.read_sweep(path)


@pytest.mark.parametrize("bad", ["1.0e-3 nan", "1.0e-3", "1.0e-3 0.2 0.3", "1.0e-3 -", "inf 0.1"])
def test_a_garbled_line_is_refused(tmp_path, bad):
    inputs, outputs = sweep(0.3, 0.3)
    path = write(tmp_path / "swing_sweep.txt", inputs, outputs)
    lines = path.read_text().splitlines()
    lines[500] = bad
    path.write_text("\n".join(lines))
    with pytest.raises(SweepError, match="line 500 is not two finite numbers"):
        swing.read_sweep(path)


def test_a_coarse_or_unordered_sweep_is_refused(tmp_path):
    inputs, outputs = sweep(0.3, 0.3, points=51)
    with pytest.raises(SweepError, match="fewer than"):
        swing.read_sweep(write(tmp_path / "coarse.txt", inputs, outputs))
    inputs, outputs = sweep(0.3, 0.3)
    inputs[10], inputs[11] = inputs[11], inputs[10]
    with pytest.raises(SweepError, match="do not rise"):
        swing.read_sweep(write(tmp_path / "unordered.txt", inputs, outputs))


def test_a_written_sweep_reads_back_with_or_without_its_names(tmp_path):
    inputs, outputs = sweep(0.3, 0.3)
    for header in (True, False):
        found = swing.read_sweep(write(tmp_path / f"sweep_{header}.txt", inputs, outputs, header))
        assert found[0] == pytest.approx(inputs, rel=1e-9, abs=1e-18) and found[1] == pytest.approx(outputs)


# The post script as the bench runs it

def post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "russet.measure.swing"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_the_post_script_prints_both_figures(tmp_path):
    write_run(tmp_path, *sweep(0.35, 0.30))
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["swing_vpp"]) == pytest.approx(0.60, abs=2e-4)
    assert math.isfinite(float(figures["edge_gain_db"]))


def test_the_post_script_fails_without_a_sweep(tmp_path):
    done = post(tmp_path)
    assert done.returncode == 1
    assert done.stdout == "" and "no sweep file" in done.stderr


# A sweep run downwards, and the yield bench's reading up to a jump

def test_a_sweep_run_downwards_reads_back_in_rising_order(tmp_path):
    inputs, outputs = sweep(0.3, 0.4)
    read_inputs, read_outputs = swing.read_sweep(write(tmp_path / "down.txt", inputs[::-1], outputs[::-1]))
    assert read_inputs == pytest.approx(inputs, rel=1e-9, abs=1e-15)
    assert read_outputs == pytest.approx(outputs, rel=1e-9, abs=1e-15)


@pytest.mark.parametrize("jump_at, above", [(0.45, 0.40), (0.35, 0.35)])
def test_a_side_ends_at_its_first_jump_when_asked(jump_at, above):
    inputs, outputs = sweep(0.3, 0.4)
    first = next(k for k, value in enumerate(outputs) if value > jump_at)
    jumped = outputs[:first] + [value + 0.2 for value in outputs[first:]]
    if jump_at < 0.4:
        with pytest.raises(SweepError, match="jumps by"):
            swing.edges(inputs, jumped)
    below, reach = swing.edges(inputs, jumped, stop_at_jumps=True)
    assert below == pytest.approx(0.3, abs=1e-4)
    assert reach == pytest.approx(above, abs=1e-3)


def test_a_jump_below_balance_ends_that_side_too():
    inputs, outputs = sweep(0.4, 0.4)
    first = next(k for k, value in enumerate(outputs) if value > -0.2)
    jumped = [value - 0.2 for value in outputs[:first]] + outputs[first:]
    assert swing.swing_vpp(inputs, jumped, stop_at_jumps=True) == pytest.approx(0.4, abs=2e-3)


def test_a_jump_across_balance_is_refused_even_when_asked():
    inputs, outputs = sweep(0.4, 0.4)
    middle = len(outputs) // 2
    jumped = [value - 0.1 for value in outputs[:middle]] + [value + 0.1 for value in outputs[middle:]]
    with pytest.raises(SweepError, match="across balance"):
        swing.edges(inputs, jumped, stop_at_jumps=True)
