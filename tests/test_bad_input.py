"""Sizes, counts and output paths outside what the generators can serve are refused in one line."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

from russet import export, netlist, tech
from russet.primitives.diff_pair import MOST_UNITS, diff_pair
from russet.primitives.mos_row import mos_row

ROOT = Path(__file__).resolve().parents[1]


def files_in(folder):
    return sorted(path.relative_to(folder) for path in Path(folder).rglob("*"))


@pytest.mark.parametrize("params, message", [
    ({"width": math.nan}, "finger width must be a finite number of micrometres in 0.3 um to 10 um, not nan"),
    ({"width": math.inf}, "finger width must be a finite number of micrometres in 0.3 um to 10 um, not inf"),
    ({"length": -math.inf}, "gate length must be a finite number of micrometres in 0.13 um to 10 um, not -inf"),
    ({"width": 10.005}, "finger width of 10.005 um is above the kit's maximum of 10 um"),
    ({"width": 1e6}, "finger width of 1e\\+06 um is above the kit's maximum of 10 um; the allowed range is 0.3 um to 10 um"),
    ({"length": 10.005}, "gate length of 10.005 um is above the kit's maximum of 10 um"),
    ({"length": 100.0}, "gate length of 100 um is above the kit's maximum of 10 um; the allowed range is 0.13 um to 10 um"),
    ({"units": MOST_UNITS + 1}, f"units per device per row must be a whole number from 1 to {MOST_UNITS}, not 51"),
    ({"units": 10000}, f"from 1 to {MOST_UNITS}, not 10000"),
])
def test_the_pair_refuses_sizes_and_counts_past_the_bounds(tmp_path, params, message):
    arguments = {"width": 1.0, "length": 0.5, "units": 2, **params}
    with pytest.raises(ValueError, match=message):
        export.write_gds(diff_pair("refused", **arguments).design, tmp_path / "refused.gds")
    with pytest.raises(ValueError, match=message):
        netlist.pair_netlist("refused", **arguments)
    assert files_in(tmp_path) == []


@pytest.mark.parametrize("params", [{"width": 10.0}, {"length": 10.0}, {"units": MOST_UNITS}])
def test_the_pair_draws_the_largest_allowed_sizes_and_counts(tmp_path, params):
    arguments = {"width": 1.0, "length": 0.5, "units": 1, **params}
    path = export.write_gds(diff_pair("largest", **arguments).design, tmp_path / "largest.gds")
    assert path.stat().st_size > 0
    assert netlist.pair_netlist("largest", **arguments).startswith("* largest")


def test_the_bound_on_pair_units_is_the_bound_on_row_fingers():
    assert 2 * 2 * MOST_UNITS == tech.MAX_ROW_FINGERS


@pytest.mark.parametrize("fingers, refused", [(tech.MAX_ROW_FINGERS, False), (tech.MAX_ROW_FINGERS + 1, True)])
def test_a_row_takes_up_to_the_bound_of_fingers(tmp_path, fingers, refused):
    arguments = {"kind": "nmos", "width": 0.5, "length": 0.13, "fingers": fingers}
    path = tmp_path / "row.gds"
    if refused:
        with pytest.raises(ValueError, match=f"fingers must be a whole number from 1 to {tech.MAX_ROW_FINGERS}, not 201"):
            export.write_gds(mos_row("row", **arguments), path)
        assert files_in(tmp_path) == []
    else:
        export.write_gds(mos_row("row", **arguments), path)
        assert path.is_file()


@pytest.mark.parametrize("width, length", [(math.nan, 0.13), (0.5, math.inf), (10.005, 0.13), (0.5, 10.005)])
def test_a_row_refuses_what_the_pair_refuses(tmp_path, width, length):
    with pytest.raises(ValueError, match="finite number|above the kit's maximum"):
        export.write_gds(mos_row("row", "pmos", width, length, 2), tmp_path / "row.gds")
    with pytest.raises(ValueError, match="finite number|above the kit's maximum"):
        netlist.row_netlist("row", "pmos", width, length, 2)
    assert files_in(tmp_path) == []


def test_a_gds_under_a_file_names_the_file(tmp_path):
    blocker = tmp_path / "blocker"
    blocker.write_text("not a folder\n")
    target = blocker / "inner" / "pair.gds"
    with pytest.raises(export.OutputError, match=f"cannot write {target}: {blocker} is a file, not a folder"):
        export.write_gds(diff_pair("pair", 1.0, 0.5, 1).design, target)
    assert files_in(tmp_path) == [Path("blocker")]
    assert blocker.read_text() == "not a folder\n"


def test_a_gds_path_that_is_a_folder_is_refused(tmp_path):
    with pytest.raises(export.OutputError, match="it is a folder"):
        export.write_gds(diff_pair("pair", 1.0, 0.5, 1).design, tmp_path)
    assert files_in(tmp_path) == []


def build(out):
    return subprocess.run([sys.executable, "-m", "russet.build", "layouts", "--out", str(out)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("under", [False, True])
def test_the_build_refuses_an_output_folder_that_is_or_lies_under_a_file(tmp_path, under):
    blocker = tmp_path / "blocker"
    blocker.write_text("not a folder\n")
    out = blocker / "build" if under else blocker
    run = build(out)
    assert run.returncode != 0
    assert run.stdout == ""
    assert run.stderr.splitlines() == [f"python -m russet.build: cannot write {out}: {blocker} is a file, not a folder"]
    assert files_in(tmp_path) == [Path("blocker")]
