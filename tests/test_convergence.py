"""The convergence check: counts per bench, the runs that fell back, and the sign-off folders it refuses."""

import contextlib
import io
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

from russet.measure import convergence

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "convergence"
FIXTURES = ROOT / "tests" / "fixtures" / "convergence"
PROG = "python -m russet.measure.convergence"
HEADER = ["bench", "runs", "gmin", "source", "transient"]
PASSED = "No bench needed source stepping or the transient fallback."


def signoff(tmp_path, *stepped):
    """A copy of the clean sign-off folder, with the named run folders of stepped/ added to its spec part."""
    folder = Path(shutil.copytree(CASES / "clean", tmp_path / "telescopic_ota"))
    for name in stepped:
        shutil.copytree(CASES / "stepped" / name, folder / "spec" / name)
    return folder


def run(*arguments):
    """main() called in this process, which is far quicker than a new Python for each case."""
    stdout, stderr = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        returncode = convergence.main([str(argument) for argument in arguments])
    return SimpleNamespace(returncode=returncode, stdout=stdout.getvalue(), stderr=stderr.getvalue())


def run_module(*arguments):
    command = [sys.executable, "-m", "russet.measure.convergence", *map(str, arguments)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)


def table(text):
    """The runs, gmin, source and transient counts of each bench row, keyed by bench."""
    lines = text.splitlines()
    assert lines[0].split() == HEADER
    rows = {}
    for line in lines[1:]:
        if not line:
            break
        bench, *counts = line.split()
        rows[bench] = tuple(int(number) for number in counts)
    return rows


def fallen(text):
    return [line for line in text.splitlines() if ": source stepping " in line]


def contents(folder):
    return sorted((str(path.relative_to(folder)), path.read_bytes()) for path in folder.rglob("*") if path.is_file())


def refused(done, name, out):
    assert done.returncode == 2, done.stdout + done.stderr
    assert len(done.stderr.splitlines()) == 1, done.stderr
    assert done.stderr.startswith(f"{PROG}: ")
    assert name in done.stderr
    assert "Traceback" not in done.stderr
    assert done.stdout == ""
    assert not Path(out).exists()


# Clean runs

def test_a_clean_sign_off_passes_and_is_left_as_it_was(tmp_path):
    folder = signoff(tmp_path)
    before = contents(folder)
    done = run(folder)
    assert done.returncode == 0, done.stderr
    assert done.stderr == ""
    assert table(done.stdout) == {"ac": (2, 3, 0, 0), "op": (1, 0, 0, 0)}
    assert fallen(done.stdout) == []
    assert done.stdout.splitlines()[-1] == PASSED
    assert contents(folder) == before


def test_the_faults_part_is_not_read(tmp_path):
    # the clean folder's faults part holds a loop run with source stepping
    folder = signoff(tmp_path)
    assert "Starting source stepping" in (folder / "faults/undersized_cascode/run/spec/loop/ss_m40c_1v08/run.log").read_text()
    done = run(folder)
    assert done.returncode == 0, done.stdout
    assert "loop" not in done.stdout


def test_gmin_counts_add_up_over_two_runs(tmp_path):
    # ac/tt_27c_1v20 has one dynamic gmin stepping that completed, ac/ss_m40c_1v08 one true and one dynamic
    folder = signoff(tmp_path)
    assert table(run(folder).stdout)["ac"] == (2, 3, 0, 0)

    shutil.rmtree(folder / "spec" / "ac" / "tt_27c_1v20")
    assert table(run(folder).stdout)["ac"] == (1, 2, 0, 0)


# Runs that fell back

def test_one_run_with_source_stepping_fails_and_is_named(tmp_path):
    done = run(signoff(tmp_path, "boost/ss_m40c_1v08"))
    assert done.returncode == 1, done.stderr
    assert done.stderr == ""
    assert table(done.stdout)["boost"] == (1, 0, 1, 0)
    assert fallen(done.stdout) == ["boost/ss_m40c_1v08: source stepping 1, transient op 0"]
    assert done.stdout.splitlines()[-1] == "1 run needed source stepping or the transient fallback."


def test_a_transient_op_alone_fails(tmp_path):
    done = run(signoff(tmp_path, "settle/ss_85c_1v08"))
    assert done.returncode == 1, done.stderr
    assert table(done.stdout)["settle"] == (1, 0, 0, 1)
    assert fallen(done.stdout) == ["settle/ss_85c_1v08: source stepping 0, transient op 1"]


def test_a_failed_source_stepping_then_a_transient_op_counts_once_each(tmp_path):
    done = run(signoff(tmp_path, "loop/ss_m40c_1v08"))
    assert done.returncode == 1, done.stderr
    assert table(done.stdout)["loop"] == (1, 0, 1, 1)
    assert fallen(done.stdout) == ["loop/ss_m40c_1v08: source stepping 1, transient op 1"]


def test_every_run_that_fell_back_is_listed(tmp_path):
    done = run(signoff(tmp_path, "settle/ss_85c_1v08", "boost/ss_m40c_1v08", "loop/ss_m40c_1v08"))
    assert done.returncode == 1, done.stderr
    assert list(table(done.stdout)) == ["ac", "boost", "loop", "op", "settle"]
    assert [line.split(":")[0] for line in fallen(done.stdout)] == ["boost/ss_m40c_1v08", "loop/ss_m40c_1v08",
                                                                    "settle/ss_85c_1v08"]
    assert done.stdout.splitlines()[-1] == "3 runs needed source stepping or the transient fallback."


def test_the_out_file_holds_the_report_and_keeps_the_status(tmp_path):
    folder = signoff(tmp_path, "boost/ss_m40c_1v08")
    out = tmp_path / "reports" / "convergence.txt"
    done = run(folder, "--out", out)
    assert done.returncode == 1, done.stderr
    assert done.stdout == "" and done.stderr == ""
    assert out.read_text() == run(folder).stdout


def test_a_real_run_before_the_node_sets(tmp_path):
    # The three logs hold these lines: ac/tt_27c_1v20 four dynamic gmin steppings that completed,
    # ac/ss_m40c_1v08 one source stepping and three dynamic gmin steppings, and loop/ss_m40c_1v08
    # eleven source steppings and one transient op, with no gmin stepping that completed.
    out = tmp_path / "convergence.txt"
    done = run_module(FIXTURES / "telescopic_ota", "--out", out)
    assert done.returncode == 1, done.stderr
    assert done.stdout == "" and done.stderr == ""
    text = out.read_text()
    assert table(text) == {"ac": (2, 7, 1, 0), "loop": (1, 0, 11, 1)}
    assert fallen(text) == ["ac/ss_m40c_1v08: source stepping 1, transient op 0",
                            "loop/ss_m40c_1v08: source stepping 11, transient op 1"]
    assert text.splitlines()[-1] == "2 runs needed source stepping or the transient fallback."


# Folders that cannot be read

def test_a_missing_folder_is_refused(tmp_path):
    out = tmp_path / "convergence.txt"
    refused(run(tmp_path / "telescopic_ota", "--out", out), "telescopic_ota: no such sign-off folder", out)


def test_a_file_in_place_of_the_folder_is_refused(tmp_path):
    given = tmp_path / "telescopic_ota"
    given.write_text("spec\n")
    out = tmp_path / "convergence.txt"
    refused(run(given, "--out", out), "telescopic_ota: a file, not a sign-off folder", out)


def test_a_folder_without_spec_is_refused(tmp_path):
    folder = signoff(tmp_path)
    shutil.rmtree(folder / "spec")
    out = tmp_path / "convergence.txt"
    refused(run(folder, "--out", out), "holds no spec folder", out)


def test_a_spec_folder_without_any_run_log_is_refused(tmp_path):
    folder = signoff(tmp_path)
    for log in (folder / "spec").rglob("run.log"):
        log.unlink()
    out = tmp_path / "convergence.txt"
    refused(run(folder, "--out", out), "spec: holds no run.log", out)


def test_a_run_folder_without_its_log_is_refused(tmp_path):
    folder = signoff(tmp_path, "boost/ss_m40c_1v08")
    (folder / "spec" / "op" / "tt_27c_1v20" / "run.log").unlink()
    out = tmp_path / "convergence.txt"
    refused(run(folder, "--out", out), "op/tt_27c_1v20: the run folder holds no run.log", out)


def test_a_bench_folder_without_a_run_folder_is_refused(tmp_path):
    folder = signoff(tmp_path)
    (folder / "spec" / "cmfb").mkdir()
    out = tmp_path / "convergence.txt"
    refused(run(folder, "--out", out), "cmfb: the bench folder holds no run folder", out)


def test_an_empty_log_is_refused(tmp_path):
    folder = signoff(tmp_path)
    (folder / "spec" / "ac" / "ss_m40c_1v08" / "run.log").write_text("")
    out = tmp_path / "convergence.txt"
    refused(run(folder, "--out", out), "ac/ss_m40c_1v08/run.log: the log is empty", out)


def test_a_log_that_is_not_utf8_is_refused(tmp_path):
    folder = signoff(tmp_path)
    log = folder / "spec" / "ac" / "tt_27c_1v20" / "run.log"
    log.write_bytes(log.read_bytes()[:40] + b"\xff\xfe gmin stepping completed\n")
    out = tmp_path / "convergence.txt"
    done = run(folder, "--out", out)
    refused(done, "ac/tt_27c_1v20/run.log: not UTF-8 text", out)
    assert "byte 40" in done.stderr


def test_a_log_that_is_a_folder_is_refused(tmp_path):
    folder = signoff(tmp_path)
    log = folder / "spec" / "op" / "tt_27c_1v20" / "run.log"
    log.unlink()
    log.mkdir()
    out = tmp_path / "convergence.txt"
    refused(run(folder, "--out", out), "op/tt_27c_1v20/run.log: cannot be read", out)


# Bad output paths

def test_an_out_path_that_is_a_folder_is_refused(tmp_path):
    out = tmp_path / "reports"
    out.mkdir()
    done = run(signoff(tmp_path, "boost/ss_m40c_1v08"), "--out", out)
    assert done.returncode == 2, done.stdout
    assert done.stderr == f"{PROG}: cannot write {out}: it is a folder\n"
    assert done.stdout == ""
    assert list(out.iterdir()) == []


def test_an_out_path_under_a_file_is_refused(tmp_path):
    blocker = tmp_path / "reports"
    blocker.write_text("not a folder\n")
    out = blocker / "convergence.txt"
    refused(run(signoff(tmp_path), "--out", out), f"{blocker} is a file, not a folder", out)
    assert blocker.read_text() == "not a folder\n"


def test_an_empty_out_path_is_refused(tmp_path):
    folder = signoff(tmp_path)
    before = sorted(tmp_path.rglob("*"))
    done = run(folder, "--out", "")
    assert done.returncode == 2, done.stdout
    assert done.stderr == f"{PROG}: the output file is an empty path\n"
    assert done.stdout == ""
    assert sorted(tmp_path.rglob("*")) == before


def test_the_module_refuses_a_missing_folder_in_one_line(tmp_path):
    out = tmp_path / "convergence.txt"
    refused(run_module(tmp_path / "telescopic_ota", "--out", out), "no such sign-off folder", out)
