"""The datasheet's Bode plot: a whole response is drawn, a cut or disordered one and a bad output are refused."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import matplotlib.figure
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)

RESPONSE = ROOT / "tests" / "fixtures" / "datasheet" / "ac_response_tt_27c_1v20.txt"
LINES = RESPONSE.read_text().splitlines(keepends=True)
PNG = b"\x89PNG\r\n\x1a\n"


def wrdata(rows):
    """A response file as ngspice's wrdata writes it, with the ac bench's vector names."""
    header = " frequency         gain_db           phase_deg        \n"
    return header + "".join("".join(f"{value: .10e} " for value in row) + "\n" for row in rows)


def falling(points, last_gain):
    """A response falling by equal steps from 60 dB to last_gain."""
    step = (60 - last_gain) / (points - 1)
    return [(10.0 ** (number / 2), 60 - number * step, -90.0) for number in range(points)]


def refused(capsys, tmp_path, text, output=None):
    """The one line of a refusal by main, which writes nothing."""
    response = tmp_path / "response.txt"
    if isinstance(text, bytes):
        response.write_bytes(text)
    else:
        response.write_text(text)
    output = output or tmp_path / "out" / "bode.png"
    assert plots.main(["--response", str(response), "--output", str(output)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("doc/plots.py: ") and error.count("\n") == 1, error
    assert not (tmp_path / "out").exists()
    return error


def test_the_committed_response_is_drawn_into_a_new_folder(tmp_path):
    output = tmp_path / "new" / "bode.png"
    assert plots.main(["--response", str(RESPONSE), "--output", str(output)]) == 0
    assert output.read_bytes().startswith(PNG)
    assert [path.name for path in output.parent.iterdir()] == ["bode.png"]


def test_the_response_is_read_whole():
    frequency, gain, phase = plots.read_response(RESPONSE)
    assert len(frequency) == len(gain) == len(phase) == 201
    assert frequency[0] == 1.0 and frequency[-1] == 1e10 and gain[0] > 60 > 0 > gain[-1]


def test_a_response_cut_before_the_crossover_is_refused(tmp_path, capsys):
    cut = [line for line in LINES if line.startswith(" frequency") or float(line.split()[0]) < 9e4]
    error = refused(capsys, tmp_path, "".join(cut))
    assert "stays above 0 dB up to 8.913e+04 Hz" in error and "response.txt" in error


@pytest.mark.parametrize("last_gain, drawn", [(-0.01, True), (0.01, False)])
def test_the_gain_must_fall_below_0_db(tmp_path, capsys, last_gain, drawn):
    response = tmp_path / "response.txt"
    response.write_text(wrdata(falling(12, last_gain)))
    output = tmp_path / "out" / "bode.png"
    assert plots.main(["--response", str(response), "--output", str(output)]) == (0 if drawn else 1)
    assert output.exists() == drawn
    if not drawn:
        assert "short of unity gain" in capsys.readouterr().err


def test_a_gain_that_starts_below_0_db_is_refused(tmp_path, capsys):
    rows = [(frequency, gain - 61, phase) for frequency, gain, phase in falling(12, -10)]
    assert "the gain starts at -1 dB" in refused(capsys, tmp_path, wrdata(rows))


@pytest.mark.parametrize("points, drawn", [(10, True), (9, False)])
def test_a_response_needs_ten_points(tmp_path, capsys, points, drawn):
    response = tmp_path / "response.txt"
    response.write_text(wrdata(falling(points, -10)))
    assert plots.main(["--response", str(response), "--output", str(tmp_path / "bode.png")]) == (0 if drawn else 1)
    assert (tmp_path / "bode.png").exists() == drawn


@pytest.mark.parametrize("first, second", [(40, 41), (41, 40)])
def test_rows_out_of_order_are_refused(tmp_path, capsys, first, second):
    shuffled = list(LINES)
    shuffled[first], shuffled[second] = LINES[second], LINES[first]
    assert "does not rise from" in refused(capsys, tmp_path, "".join(shuffled))


def test_a_repeated_frequency_is_refused(tmp_path, capsys):
    repeated = LINES[:41] + [LINES[40]] + LINES[41:]
    error = refused(capsys, tmp_path, "".join(repeated))
    assert "line 42: the frequency 89.1251 Hz does not rise from 89.1251 Hz" in error


@pytest.mark.parametrize("frequency", ["-1.0000000000e+00", " 0.0000000000e+00"])
def test_a_frequency_that_is_not_positive_is_refused(tmp_path, capsys, frequency):
    negative = [LINES[0], LINES[1].replace(" 1.0000000000e+00", frequency, 1), *LINES[2:]]
    assert "line 2: the frequency" in refused(capsys, tmp_path, "".join(negative))


@pytest.mark.parametrize("last", [
    " 1.200\n",
    " 1.0000000000e+10 -4.5719892510e+01 \n",
    " 1.0000000000e+10 -4.5719892510e+01 -2.2727380839e+0\n",
    " 1.0000000000e+10 -4.5719892510e+01 -2.27273808e+02 \n",
    " 1.0000000000e+10 -4.5719892510e+01 -2.2727380839e+02",
    " 1.0000000000e+10 -4.5719892510e+01 nan \n",
], ids=["number", "columns", "exponent", "digits", "newline", "nan"])
def test_a_cut_last_line_is_refused(tmp_path, capsys, last):
    error = refused(capsys, tmp_path, "".join(LINES[:-1]) + last)
    assert f"line {len(LINES)}: {last.strip()!r}" in error


def test_a_response_without_its_header_is_refused(tmp_path, capsys):
    assert "does not start with the line 'frequency gain_db phase_deg'" in refused(capsys, tmp_path, "".join(LINES[1:]))


@pytest.mark.parametrize("text", ["", b"\x89PNG\r\n\x1a\n\xff\xfe"], ids=["empty", "binary"])
def test_an_empty_or_binary_response_is_refused(tmp_path, capsys, text):
    assert "response.txt" in refused(capsys, tmp_path, text)


def test_a_missing_response_is_refused(tmp_path, capsys):
    output = tmp_path / "out" / "bode.png"
    assert plots.main(["--response", str(tmp_path / "none.txt"), "--output", str(output)]) == 1
    assert "no response file" in capsys.readouterr().err and not (tmp_path / "out").exists()


@pytest.mark.parametrize("where, message", [
    ("folder", "it is a folder"), ("under_file", "is a file, not a folder"), ("empty", "empty path"),
    ("suffix", "written as a .png file"),
])
def test_an_output_that_cannot_be_written_is_refused_before_the_work(tmp_path, capsys, where, message):
    (tmp_path / "folder").mkdir()
    (tmp_path / "plain").write_text("")
    output = {"folder": tmp_path / "folder", "under_file": tmp_path / "plain" / "bode.png", "empty": "",
              "suffix": tmp_path / "folder" / "bode"}[where]
    assert plots.main(["--response", str(tmp_path / "none.txt"), "--output", str(output)]) == 1
    error = capsys.readouterr().err
    assert message in error and error.count("\n") == 1
    assert sorted(path.name for path in tmp_path.iterdir()) == ["folder", "plain"]
    assert not any((tmp_path / "folder").iterdir()) and not (tmp_path / "folder.png").exists()


@pytest.mark.parametrize("older", [False, True])
def test_a_failed_save_leaves_no_partial_plot(tmp_path, capsys, monkeypatch, older):
    def fail(figure, path, **options):
        Path(path).write_bytes(PNG)
        raise OSError(28, "No space left on device")

    monkeypatch.setattr(matplotlib.figure.Figure, "savefig", fail)
    output = tmp_path / "bode.png"
    if older:
        output.write_bytes(b"older plot")
    assert plots.main(["--response", str(RESPONSE), "--output", str(output)]) == 1
    assert f"cannot write {output}: No space left on device" in capsys.readouterr().err
    assert [path.name for path in tmp_path.iterdir()] == (["bode.png"] if older else [])
    assert not older or output.read_bytes() == b"older plot"


def test_the_script_runs_from_the_project_root(tmp_path):
    output = tmp_path / "out" / "bode.png"
    done = subprocess.run([sys.executable, "doc/plots.py", "--response", str(RESPONSE), "--output", str(output)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0 and done.stderr == "" and output.read_bytes().startswith(PNG)

    cut = tmp_path / "cut.txt"
    cut.write_text("".join(LINES[:60]))
    command = [sys.executable, "doc/plots.py", "--response", str(cut), "--output", str(tmp_path / "other.png")]
    failed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert failed.returncode == 1 and failed.stderr.count("\n") == 1
    assert failed.stderr.startswith(f"doc/plots.py: {cut}: the gain stays above 0 dB")
    assert not (tmp_path / "other.png").exists()
