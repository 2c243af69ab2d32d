"""The post scripts on real run folders: whole files are read, and cut or garbled copies void the run."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from russet.measure import clocked, swing, yield_rule
from russet.measure.benchread import read_figures
from russet.measure.yield_rule import YieldError

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "tests" / "fixtures" / "runs"


def copy_run(tmp_path, name):
    return Path(shutil.copytree(RUNS / name, tmp_path / name))


def post(module, folder, *arguments, environment=None):
    environment = dict(os.environ) if environment is None else environment
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", module, *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def files(folder):
    return sorted((path.name, path.stat().st_size) for path in Path(folder).iterdir())


# Damage to one table file

def keep_share(share):
    def damage(lines):
        return lines[:round(len(lines) * share)]
    return damage


def cut_last_number(lines):
    words = lines[-1].split()
    words[-1] = f"{float(words[-1]):.4g}"
    return lines[:-1] + [" ".join(words)]


def last_value_times_ten(lines):
    words = lines[-1].split()
    words[-1] = f"{10 * float(words[-1]):.10e}"
    return lines[:-1] + [" ".join(words)]


def glitch_in_the_middle(lines):
    middle = len(lines) // 2
    words = lines[middle].split()
    words[1] = f"{-5.0:.10e}"
    return lines[:middle] + [" ".join(words)] + lines[middle + 1:]


DAMAGES = {
    "cut to 75 %": (keep_share(0.75), "cut short"),
    "cut to 90 %": (keep_share(0.9), "cut short"),
    "last number cut short": (cut_last_number, "not a number as wrdata writes it"),
    "last value ten times": (last_value_times_ten, "lies outside"),
    "-5 V glitch": (glitch_in_the_middle, "lies outside"),
}


def damage_file(path, damage):
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")


# The settle bench

def test_a_whole_settle_run_gives_its_settling_time(tmp_path):
    folder = copy_run(tmp_path, "settle")
    done = post("russet.measure.clocked", folder, "settle")
    assert done.returncode == 0, done.stderr
    figures = read_figures(done.stdout, ["settle_ns", "settle_step_v"])
    assert 10 < figures["settle_ns"] < 20
    assert figures["settle_step_v"] == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("kind", DAMAGES)
def test_a_damaged_settle_waveform_voids_the_run(tmp_path, kind):
    folder = copy_run(tmp_path, "settle")
    damage, message = DAMAGES[kind]
    damage_file(folder / "settle.txt", damage)
    before = files(folder)
    done = post("russet.measure.clocked", folder, "settle")
    assert done.returncode == 1
    assert done.stdout == ""
    assert len(done.stderr.splitlines()) == 1
    assert "settle.txt" in done.stderr and message in done.stderr
    assert files(folder) == before


def test_a_settle_log_without_the_point_count_voids_the_run(tmp_path):
    folder = copy_run(tmp_path, "settle")
    log = folder / "run.log"
    log.write_text(log.read_text().replace("settle_points = 355\n", ""))
    with pytest.raises(clocked.MeasureError, match="figures not printed: settle_points"):
        clocked.settle_bench(folder)


# The cmfb bench

def test_a_start_that_has_not_settled_fails_the_cmfb_bench_by_name(tmp_path):
    folder = copy_run(tmp_path, "cmfb_3_cycles")
    with pytest.raises(clocked.NotSettledError):
        clocked.settled_start(clocked.read_start(folder / "cmfb_zero.txt", 332, 3e-8, 1.2), "zero")
    done = post("russet.measure.clocked", folder, "cmfb")
    assert done.returncode == 1
    assert "start from zero has not settled" in done.stderr and "start from vdd has not settled" in done.stderr


@pytest.mark.parametrize("kind", DAMAGES)
def test_a_damaged_start_is_refused_before_its_settling_is_judged(tmp_path, kind):
    folder = copy_run(tmp_path, "cmfb_3_cycles")
    damage, message = DAMAGES[kind]
    damage_file(folder / "cmfb_vdd.txt", damage)
    with pytest.raises(clocked.MeasureError, match=message) as refused:
        clocked.cmfb_bench(folder)
    assert "cmfb_vdd.txt" in str(refused.value)
    assert not isinstance(refused.value, clocked.NotSettledError)


def test_a_start_cut_at_a_whole_line_is_refused_against_the_stop_time(tmp_path):
    # the point count alone would pass a file cut short and given a matching count
    folder = copy_run(tmp_path, "cmfb_3_cycles")
    damage_file(folder / "cmfb_zero.txt", keep_share(0.5))
    log = folder / "run.log"
    log.write_text(log.read_text().replace("zero_points = 332", "zero_points = 165"))
    with pytest.raises(clocked.MeasureError, match="cmfb_zero.txt is malformed: its time runs from 0 to"):
        clocked.cmfb_bench(folder)


def test_the_clocked_script_refuses_to_run_without_a_run_folder():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = post("russet.measure.clocked", None, "cmfb", environment=environment)
    assert done.returncode == 2
    assert done.stdout == ""
    assert done.stderr.splitlines() == ["python -m russet.measure.clocked: SIGNOFF_DIR is not set and no run "
                                        "folder is given; this script runs after the cmfb bench"]


# The yield bench

def test_a_yield_sample_whose_start_has_not_settled_fails_its_row(tmp_path):
    folder = copy_run(tmp_path, "yield_3_cycles")
    done = post("russet.measure.yield_rule", folder)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[-1] == "pass = 0"
    assert any(line.startswith("missed, cm_error: cmfb of the start from 0 V has not settled") for line in lines)


@pytest.mark.parametrize("file", ["cmfb_zero.txt", "swing_sweep.txt"])
@pytest.mark.parametrize("kind", DAMAGES)
def test_a_damaged_yield_file_voids_the_sample_rather_than_failing_it(tmp_path, file, kind):
    folder = copy_run(tmp_path, "yield_3_cycles")
    damage, message = DAMAGES[kind]
    damage_file(folder / file, damage)
    before = files(folder)
    done = post("russet.measure.yield_rule", folder)
    assert done.returncode == 1
    assert "pass" not in done.stdout
    assert len(done.stderr.splitlines()) == 1
    assert file in done.stderr and message in done.stderr
    assert files(folder) == before


@pytest.mark.parametrize("limit", ['"sixty"', "true", "nan"])
def test_a_limit_that_is_not_a_number_is_refused_by_row(tmp_path, limit):
    text = yield_rule.LIMITS_FILE.read_text()
    row = 'figure = "ac.dc_gain_db"\nmin = 60\n'
    assert text.count(row) == 1
    limits = tmp_path / "limits.toml"
    limits.write_text(text.replace(row, f'figure = "ac.dc_gain_db"\nmin = {limit}\n'))
    with pytest.raises(YieldError, match="row dc_gain has min = .*, not a finite number"):
        yield_rule.binding_limits(limits)


# The swing post script on the sweep of the same sample

def test_the_swing_script_reads_the_yield_samples_sweep(tmp_path):
    folder = copy_run(tmp_path, "yield_3_cycles")
    done = post("russet.measure.swing", folder)
    assert done.returncode == 0, done.stderr
    assert read_figures(done.stdout, ["swing_vpp"])["swing_vpp"] == pytest.approx(0.5888, abs=1e-3)


def test_a_sweep_cut_in_half_is_named_as_cut_short(tmp_path):
    folder = copy_run(tmp_path, "yield_3_cycles")
    damage_file(folder / "swing_sweep.txt", keep_share(0.5))
    done = post("russet.measure.swing", folder)
    assert done.returncode == 1
    assert done.stderr.splitlines() == ["russet.measure.swing: swing_sweep.txt is cut short: it holds 499 rows where "
                                        "the deck wrote 1000"]


@pytest.mark.parametrize("names_too", [False, True])
def test_a_sweep_with_its_columns_swapped_is_named_as_malformed(tmp_path, names_too):
    folder = copy_run(tmp_path, "yield_3_cycles")
    path = folder / "swing_sweep.txt"
    lines = path.read_text().splitlines()
    rows = [" ".join(reversed(line.split())) for line in lines[1:]]
    head = " ".join(reversed(lines[0].split())) if names_too else lines[0]
    path.write_text("\n".join([head, *rows]) + "\n")
    with pytest.raises(swing.SweepError, match="swing_sweep.txt is malformed"):
        swing.read_bench_sweep(folder)


def test_a_sweep_log_without_its_range_is_refused(tmp_path):
    folder = copy_run(tmp_path, "yield_3_cycles")
    log = folder / "run.log"
    log.write_text(log.read_text().replace("sweep_high_v = 0.00115695\n", ""))
    with pytest.raises(swing.SweepError, match="figures not printed: sweep_high_v"):
        swing.read_bench_sweep(folder)
