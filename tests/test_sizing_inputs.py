"""Bad inputs to the sizing and to the gm/Id tables are refused in one line, before the work."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from russet.sizing import gmid
from russet.sizing import telescopic as sizing
from russet.sizing.gmid import TableError
from russet.sizing.telescopic import SizingError

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/telescopic_ota.limits.toml"
DESIGN_FILE = ROOT / "design/telescopic_ota.yaml"
SMALL = ROOT / "tests/cases/gmid_small/sg13_lv_nmos_tt_27c.tsv"

GAIN_ROW = 'figure = "ac.dc_gain_db"\nmin = 60\n'
CURRENT_ROW = 'figure = "op.total_current_ua"\nmax = 300\n'
GAIN_BLOCK = ('[[spec]]\nname = "dc_gain"\n' + GAIN_ROW + 'unit = "dB"\n'
              'about = "differential DC gain at the balanced point, after the systematic offset is applied"\n\n')
NOMINAL_BLOCK = '[[corner]]\nname = "tt_27c_1v20"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n\n'


def files_in(folder):
    return sorted(path.relative_to(folder) for path in Path(folder).rglob("*"))


def limits_copy(tmp_path, old, new):
    """The committed limits file with one piece of text replaced, in tmp_path."""
    text = LIMITS.read_text()
    assert old in text
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def tables_copy(tmp_path, drop=None, damage=None):
    """The committed gm/Id tables in tmp_path/tables, one left out or one edited by damage(text)."""
    folder = tmp_path / "tables"
    shutil.copytree(gmid.FOLDER, folder)
    if drop:
        (folder / drop).unlink()
    if damage:
        name, edit = damage
        (folder / name).write_text(edit((folder / name).read_text()))
    return folder


@pytest.fixture
def no_work(monkeypatch):
    """The sizing and the sweep fail the test if a refused input lets them start."""
    def started(*arguments, **options):
        raise AssertionError("the sizing work started")
    monkeypatch.setattr(sizing, "design", started)
    monkeypatch.setattr(sizing, "sweep", started)


def run_sizing(capsys, *arguments):
    """main() on the arguments, as (exit status, printed lines, error lines)."""
    status = sizing.main([str(argument) for argument in arguments])
    printed = capsys.readouterr()
    return status, printed.out.splitlines(), printed.err.splitlines()


def assert_refused(capsys, tmp_path, arguments, message, kept=()):
    """main() refuses in one line that holds message, and tmp_path holds only the inputs kept."""
    status, printed, errors = run_sizing(capsys, *arguments)
    assert status == 1
    assert printed == []
    assert len(errors) == 1 and errors[0].startswith("sizing: ")
    assert message in errors[0]
    assert files_in(tmp_path) == sorted(Path(name) for name in kept)


# Rows of the limits file without a finite limit

@pytest.mark.parametrize("new, message", [
    ('figure = "ac.dc_gain_db"\n', "the row of ac.dc_gain_db has no limit, neither min nor max"),
    ('figure = "ac.dc_gain_db"\nmin = "sixty"\n', "the row of ac.dc_gain_db has min = 'sixty', not a finite number"),
    ('figure = "ac.dc_gain_db"\nmin = true\n', "the row of ac.dc_gain_db has min = True, not a finite number"),
    ('figure = "ac.dc_gain_db"\nmin = nan\n', "the row of ac.dc_gain_db has min = nan, not a finite number"),
    ('figure = "ac.dc_gain_db"\nmin = inf\n', "the row of ac.dc_gain_db has min = inf, not a finite number"),
    ('figure = "ac.dc_gain_db"\nmin = [60]\n', "the row of ac.dc_gain_db has min = [60], not a finite number"),
    ('figure = "ac.dc_gain_db"\nmin = 60\nmax = 90\n', "the row of ac.dc_gain_db has both min and max"),
], ids=["no limit", "text", "boolean", "nan", "inf", "list", "both"])
def test_a_gain_row_without_a_finite_limit_is_refused_before_the_work(tmp_path, capsys, no_work, new, message):
    limits = limits_copy(tmp_path, GAIN_ROW, new)
    out = tmp_path / "out" / "design.yaml"
    assert_refused(capsys, tmp_path, ["--limits", limits, "--out", out], f"{limits}: {message}",
                   kept=["limits.toml"])


@pytest.mark.parametrize("new, message", [
    ('figure = "op.total_current_ua"\n', "the row of op.total_current_ua has no limit"),
    ('figure = "op.total_current_ua"\nmax = "300"\n', "the row of op.total_current_ua has max = '300', not a finite"),
    ('figure = "op.total_current_ua"\nmax = -inf\n', "the row of op.total_current_ua has max = -inf, not a finite"),
], ids=["no limit", "text", "-inf"])
def test_a_current_row_without_a_finite_limit_is_refused(tmp_path, new, message):
    with pytest.raises(SizingError, match=message):
        sizing.read_spec(limits_copy(tmp_path, CURRENT_ROW, new))


def test_the_committed_limits_hold_one_finite_limit_in_every_row():
    _, rows = sizing.read_spec(LIMITS)
    assert rows["ac.dc_gain_db"]["min"] == 60
    assert rows["op.total_current_ua"]["max"] == 300
    assert all(("min" in row) != ("max" in row) for row in rows.values())


@pytest.mark.parametrize("new, limit, value", [
    ('figure = "ac.dc_gain_db"\nmin = 0\n', "min", 0),
    ('figure = "ac.dc_gain_db"\nmin = -1.5\n', "min", -1.5),
    ('figure = "ac.dc_gain_db"\nmax = 60.0\n', "max", 60.0),
])
def test_a_row_with_any_one_finite_limit_passes(tmp_path, new, limit, value):
    _, rows = sizing.read_spec(limits_copy(tmp_path, GAIN_ROW, new))
    assert rows["ac.dc_gain_db"][limit] == value


@pytest.mark.parametrize("old, new, message", [
    (GAIN_BLOCK, "", "no [[spec]] row of ac.dc_gain_db, which the sizing predicts"),
    ('figure = "ac.ugbw_mhz"', 'figure = "ac.dc_gain_db"', "two [[spec]] rows of ac.dc_gain_db"),
    ('figure = "ac.ugbw_mhz"\n', "", "[[spec]] row 2 names no figure"),
    (NOMINAL_BLOCK, "", "no corner tt_27c_1v20, which the predictions read by name"),
    (NOMINAL_BLOCK, NOMINAL_BLOCK * 2, "two corners named tt_27c_1v20"),
    ('name = "ss_27c_1v20"\nprocess = "ss"\nvdd = 1.2\ntemp = 27',
     'name = "ss_27c_1v20"\nprocess = "ss"\nvdd = 1.2\ntemp = 85',
     "corner ss_27c_1v20 has process 'ss' and temp 85, which its name does not match"),
    ('name = "ss_27c_1v20"\nprocess = "ss"\nvdd = 1.2', 'name = "ss_27c_1v20"\nprocess = "ss"\nvdd = 1.32',
     "corner ss_27c_1v20 has vdd = 1.32, which its name does not match"),
    ('vdd = 1.2\ntemp = 27', 'vdd = "1.2"\ntemp = 27', "corner tt_27c_1v20 has vdd = '1.2', not a supply"),
    ('vdd = 1.2\ntemp = 27', 'vdd = 1.2\ntemp = 27.5', "corner tt_27c_1v20 has temp = 27.5, not a whole number"),
    ('at = {vdd = 1.08}', 'at = {vdd = 1.1}', "no corner of the limits holds tt_27c_1v20 at 1.1 V"),
    ('at = {vdd = 1.08}', 'at = 1.08', "the row of yield.pass has at = 1.08, not a table with a vdd"),
    ('corners = ["tt_27c_1v20"]\nreason = "mismatch samples at the nominal corner, supply',
     'corners = "tt_27c_1v20"\nreason = "mismatch samples at the nominal corner, supply',
     "the row of yield.pass has corners = 'tt_27c_1v20', not a list of corner names"),
], ids=["no gain row", "two gain rows", "no figure", "no nominal corner", "two nominal corners", "wrong temp",
        "wrong vdd", "vdd as text", "temp not whole", "no yield corner", "at not a table", "corners not a list"])
def test_a_limits_file_that_the_predictions_cannot_use_is_refused(tmp_path, old, new, message):
    limits = limits_copy(tmp_path, old, new)
    with pytest.raises(SizingError) as error:
        sizing.read_spec(limits)
    assert str(error.value).startswith(f"{limits}: {message}")


def test_a_limits_file_that_is_not_text_is_refused(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_bytes(LIMITS.read_bytes()[:200] + b"\xff\xfe\n")
    with pytest.raises(SizingError, match="limits.toml: not UTF-8 text"):
        sizing.read_spec(limits)


# Missing inputs of the sweep

def test_the_sweep_refuses_a_missing_limits_file(tmp_path, capsys, no_work):
    missing = tmp_path / "none.toml"
    assert_refused(capsys, tmp_path, ["--sweep", "--limits", missing], f"no limits file {missing}")


@pytest.mark.parametrize("sweep", [True, False], ids=["sweep", "sizing"])
def test_a_missing_gmid_table_is_refused_before_the_work(tmp_path, capsys, monkeypatch, no_work, sweep):
    folder = tables_copy(tmp_path, drop="sg13_lv_pmos_fs_85c.tsv")
    monkeypatch.setattr(gmid, "load", lambda kit: gmid.GmIdTables(kit, folder))
    before = files_in(tmp_path)
    out = tmp_path / "out" / "design.yaml"
    arguments = ["--sweep"] if sweep else ["--out", out]
    status, printed, errors = run_sizing(capsys, *arguments)
    assert status == 1 and printed == []
    assert errors == [f"sizing: no gm/Id table {folder / 'sg13_lv_pmos_fs_85c.tsv'}"]
    assert files_in(tmp_path) == before


# Output paths

def test_an_output_that_is_a_folder_is_refused_before_the_work(tmp_path, capsys, no_work):
    folder = tmp_path / "design.yaml"
    folder.mkdir()
    assert_refused(capsys, tmp_path, ["--out", folder], f"cannot write {folder}: it is a folder",
                   kept=["design.yaml"])


def test_an_output_under_a_file_is_refused_before_the_work(tmp_path, capsys, no_work):
    blocker = tmp_path / "blocker"
    blocker.write_text("not a folder\n")
    out = blocker / "design" / "telescopic_ota.yaml"
    assert_refused(capsys, tmp_path, ["--out", out], f"cannot write {out}: {blocker} is a file, not a folder",
                   kept=["blocker"])
    assert blocker.read_text() == "not a folder\n"


def test_an_empty_output_path_is_refused(tmp_path, capsys, no_work):
    assert_refused(capsys, tmp_path, ["--out", ""], "the output file is an empty path")


def test_the_sizing_writes_its_design_file_into_a_new_folder(tmp_path):
    # the one run of the whole sizing here, through the command line
    out = tmp_path / "design" / "telescopic_ota.yaml"
    run = subprocess.run([sys.executable, "-m", "russet.sizing.telescopic", "--out", str(out)], cwd=ROOT,
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stderr
    assert out.read_bytes() == DESIGN_FILE.read_bytes()
    assert files_in(tmp_path) == [Path("design"), Path("design/telescopic_ota.yaml")]


# Figures of the gm/Id tables that no device can hold

def small_table(tmp_path, old, new):
    """The small test table with one row's figures replaced."""
    text = SMALL.read_text()
    assert old in text
    path = tmp_path / SMALL.name
    path.write_text(text.replace(old, new, 1))
    return path


# line 8 of the small table: gm_id 21.4, id_w 1.41, gm_gds 6.47, vdsat_mv 134, cgg_wl 8.41, ig_wl 0.355
ROW = "0.425\t21.4\t1.41\t6.47\t134\t8.41\t0.355\n"


@pytest.mark.parametrize("new, message", [
    ("0.425\t21.4\t1.41\t-6.47\t134\t8.41\t0.355\n", "gm_gds '-6.47' does not share the sign of gm_id '21.4'"),
    ("0.425\t21.4\t1.41\t0\t134\t8.41\t0.355\n", "gm_gds '0' does not share the sign of gm_id '21.4'"),
    ("0.425\t-21.4\t1.41\t6.47\t134\t8.41\t0.355\n", "gm_gds '6.47' does not share the sign of gm_id '-21.4'"),
    ("0.425\t21.4\t1.41\t6.47\t0\t8.41\t0.355\n", "vdsat_mv '0' must be above zero"),
    ("0.425\t21.4\t1.41\t6.47\t-134\t8.41\t0.355\n", "vdsat_mv '-134' must be above zero"),
    ("0.425\t21.4\t1.41\t6.47\t134\t0\t0.355\n", "cgg_wl '0' must be above zero"),
    ("0.425\t21.4\t1.41\t6.47\t134\t-8.41\t0.355\n", "cgg_wl '-8.41' must be above zero"),
], ids=["negative gm_gds", "zero gm_gds", "negative gm_id", "zero vdsat", "negative vdsat", "zero cgg",
        "negative cgg"])
def test_a_table_figure_that_no_device_holds_is_refused_with_its_line(tmp_path, new, message):
    path = small_table(tmp_path, ROW, new)
    with pytest.raises(TableError) as error:
        gmid.Table.read(path)
    assert str(error.value).startswith(f"{path} line 8: {message}")


@pytest.mark.parametrize("new", [
    "0.425\t21.4\t1.41\t6.47\t0.001\t0.001\t0.355\n",
    # gm turns negative where gate-induced drain leakage outweighs the channel current
    "0.425\t-21.4\t1.41\t-6.47\t134\t8.41\t0.355\n",
    "0.425\t0.001\t1.41\t0.001\t134\t8.41\t0.355\n",
], ids=["small vdsat and cgg", "negative gm", "small gm"])
def test_a_table_figure_just_inside_the_physics_is_read(tmp_path, new):
    table = gmid.Table.read(small_table(tmp_path, ROW, new))
    words = new.split()
    assert table.at(0.13, 0.1, "gm_id", 0.425) == pytest.approx(float(words[1]))
    assert table.at(0.13, 0.1, "gm_gds", 0.425) == pytest.approx(float(words[3]))


def test_every_committed_table_is_read():
    paths = sorted(gmid.FOLDER.glob("*.tsv"))
    assert len(paths) == len(gmid.DEVICES) * len(gmid.PROCESSES) * 3
    for path in paths:
        assert gmid.Table.read(path).lengths


def test_a_negative_gm_gds_in_a_committed_table_is_refused_before_the_work(tmp_path, capsys, monkeypatch, no_work):
    name = "sg13_lv_nmos_tt_27c.tsv"

    def damage(text):
        lines = text.splitlines(keepends=True)
        words = lines[-1].split("\t")
        words[5] = "-" + words[5]
        lines[-1] = "\t".join(words)
        return "".join(lines)

    folder = tables_copy(tmp_path, damage=(name, damage))
    monkeypatch.setattr(gmid, "load", lambda kit: gmid.GmIdTables(kit, folder))
    lines = (folder / name).read_text().splitlines()
    before = files_in(tmp_path)
    status, printed, errors = run_sizing(capsys, "--out", tmp_path / "out" / "design.yaml")
    assert status == 1 and printed == []
    assert len(errors) == 1
    assert errors[0].startswith(f"sizing: {folder / name} line {len(lines)}: gm_gds '-")
    assert files_in(tmp_path) == before


@pytest.mark.parametrize("cut, message", [
    (lambda text: text[:text.index("\n", len(text) // 2) - 2], "the last line is cut (it has no line end)"),
    (lambda text: text[:text.index("\t", len(text) // 2)], "the last line is cut (it has no line end)"),
    (lambda text: text[:text.index("\n", len(text) // 2) + 1], "ends at line"),
], ids=["in a number", "at a tab", "at a line end"])
def test_a_committed_table_cut_in_the_middle_is_refused(tmp_path, cut, message):
    path = tmp_path / "sg13_lv_pmos_ss_m40c.tsv"
    path.write_text(cut((gmid.FOLDER / path.name).read_text()))
    with pytest.raises(TableError) as error:
        gmid.Table.read(path)
    assert str(error.value).startswith(str(path))
    assert message in str(error.value)


def test_a_table_that_is_not_text_is_refused(tmp_path):
    path = tmp_path / SMALL.name
    path.write_bytes(SMALL.read_bytes() + b"\xff\xfe\n")
    with pytest.raises(TableError, match=f"{path}: not UTF-8 text"):
        gmid.Table.read(path)
