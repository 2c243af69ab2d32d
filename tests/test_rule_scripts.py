"""The LU.b and wide-metal scripts on small drawn layouts, each just inside and just past its limit."""

import gzip
import math
import re
import subprocess
import sys

import klayout.db as kdb
import pytest

from russet import cells, tech
from russet.checks import lu_b, wide_metal
from russet.checks.readback import ReadError

NM = 0.003   # the largest difference we accept from a hand calculation, um


def drawn(*shapes, name="TOP"):
    """A one-cell layout of (layer, purpose, box in um) shapes, purpose optional."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for *layer, box in shapes:
        top.shapes(layout.layer(*tech.layer(*layer))).insert(kdb.DBox(*box))
    return layout, top


def tie(box):
    return [("Activ", box), ("pSD", box)]


def n_plus(box):
    return [("Activ", box)]


def write(layout, path):
    layout.write(str(path))
    return path


def run(script, *paths):
    return subprocess.run([sys.executable, "-m", f"russet.checks.{script}", *map(str, paths)],
                          capture_output=True, text=True)


# LU.b

@pytest.mark.parametrize("mirror", [1, -1])
@pytest.mark.parametrize("reach, flagged", [(19.9, False), (20.1, True)])
def test_lu_b_flags_the_far_end_of_an_n_plus_area(reach, flagged, mirror):
    # tie from x = 0 to 1, N+ from 2 um past it to reach past it
    layout, top = drawn(*tie((0, 0, mirror, 10)), *n_plus((mirror * 3, 4, mirror * (1 + reach), 6)))
    found = lu_b.check(layout, top)
    assert len(found) == int(flagged)
    if flagged:
        marker = found[0]
        assert marker.rule == "LU.b" and marker.cell == "TOP" and marker.limit == 20.0
        assert marker.value == pytest.approx(reach, abs=NM)
        assert marker.x == pytest.approx(mirror * (1 + reach), abs=NM) and marker.y == pytest.approx(5, abs=NM)


@pytest.mark.parametrize("offset, flagged", [(14.1, False), (14.2, True)])
def test_lu_b_measures_a_corner_on_the_diagonal(offset, flagged):
    # both axis distances from the tie's corner (1, 1) to the far corner are under 20 um
    layout, top = drawn(*tie((0, 0, 1, 1)), *n_plus((3, 3, 1 + offset, 1 + offset)))
    found = lu_b.check(layout, top)
    assert offset < 20
    assert len(found) == int(flagged)
    if flagged:
        assert found[0].value == pytest.approx(math.hypot(offset, offset), abs=NM)
        assert (found[0].x, found[0].y) == pytest.approx((1 + offset, 1 + offset), abs=NM)


@pytest.mark.parametrize("mirror", [1, -1])
def test_lu_b_measures_to_the_nearer_of_two_ties(mirror):
    # N+ from x = 0 to 0.2, one tie 25 um to one side and one 20.3 um to the other
    near = (mirror * 20.3, -5, mirror * 21.3, 5)
    far = (-mirror * 25, -5, -mirror * 26, 5)
    layout, top = drawn(*tie(near), *tie(far), *n_plus((0, 0, mirror * 0.2, 0.2)))
    found = lu_b.check(layout, top)
    assert len(found) == 1
    assert found[0].value == pytest.approx(20.3, abs=NM)
    assert found[0].x == pytest.approx(0, abs=NM)


def test_lu_b_finds_the_farthest_point_inside_a_ring():
    # ring of 1 um around a 48 um square hole; the centre (25, 25) lies 24 um from every side
    ring = kdb.Region(kdb.Box(0, 0, 50000, 50000)) - kdb.Region(kdb.Box(1000, 1000, 49000, 49000))
    layout, top = drawn(*n_plus((24, 24, 26, 26)))
    for name in ("Activ", "pSD"):
        top.shapes(layout.layer(*tech.layer(name))).insert(ring)
    found = lu_b.check(layout, top)
    assert len(found) == 1
    assert found[0].value == pytest.approx(24, abs=NM)
    assert (found[0].x, found[0].y) == pytest.approx((25, 25), abs=NM)


def test_lu_b_flags_n_plus_with_no_substrate_tie():
    layout, top = drawn(*n_plus((0, 0, 1, 1)))
    found = lu_b.check(layout, top)
    assert len(found) == 1 and found[0].value is None
    assert "distance=none" in found[0].line()


@pytest.mark.parametrize("not_a_tie", [
    [("Activ", (2, 0, 3, 1)), ("NWell", (1, -1, 4, 2))],                    # well tie
    [*tie((2, 0, 3, 1)), ("NWell", (1, -1, 4, 2))],                          # P+ Activ in NWell
    [*tie((2, 0, 3, 1)), ("PWell", "block", (1, -1, 4, 2))],                 # P+ Activ in a PWell block
])
def test_lu_b_counts_only_pSD_Activ_on_the_substrate_as_a_tie(not_a_tie):
    layout, top = drawn(*n_plus((-30, 0, -29, 1)), *not_a_tie)
    assert len(lu_b.check(layout, top)) == 1


@pytest.mark.parametrize("cover", [("NWell", "drawing"), ("nSD", "block"), ("PWell", "block")])
def test_lu_b_skips_activ_that_is_no_n_plus_outside_a_well(cover):
    layout, top = drawn(*n_plus((0, 0, 1, 1)), (*cover, (-1, -1, 2, 2)))
    assert lu_b.check(layout, top) == []


# wide metal

def line_and_neighbour(layer, width, space, run, length=None, neighbour=0.2, mirror=1):
    """A line of this width along x from 0, and a neighbour above it (below for mirror -1) over the run."""
    length = length or run + 4
    line = (0, 0, length, width)
    near = width + space if mirror == 1 else -space
    far = near + neighbour if mirror == 1 else near - neighbour
    return drawn((layer, line), (layer, (2, near, 2 + run, far)))


def only(found, rule):
    chosen = [marker for marker in found if marker.rule == rule]
    assert len(chosen) <= 1
    return chosen[0] if chosen else None


@pytest.mark.parametrize("mirror", [1, -1])
@pytest.mark.parametrize("space, flagged", [(0.235, True), (0.245, False)])
def test_mn_e_space_beside_a_wide_metal2_line(space, flagged, mirror):
    found = wide_metal.check(*line_and_neighbour("Metal2", 0.4, space, 5, mirror=mirror))
    marker = only(found, "M2.e")
    assert (marker is not None) == flagged
    if flagged:
        assert marker.layer == "Metal2" and marker.limit == 0.24
        assert marker.value == pytest.approx(space, abs=NM)
        edge = 0.4 if mirror == 1 else 0
        assert (marker.x, marker.y) == pytest.approx((4.5, edge + mirror * space / 2), abs=NM)


@pytest.mark.parametrize("run, flagged", [(0.99, False), (1.01, True)])
def test_mn_e_needs_a_parallel_run_above_1_um(run, flagged):
    found = wide_metal.check(*line_and_neighbour("Metal2", 0.4, 0.235, run))
    assert (only(found, "M2.e") is not None) == flagged


@pytest.mark.parametrize("width, flagged", [(0.385, False), (0.395, True)])
def test_mn_e_needs_a_line_wider_than_0_39_um(width, flagged):
    found = wide_metal.check(*line_and_neighbour("Metal2", width, 0.235, 5))
    assert (only(found, "M2.e") is not None) == flagged


@pytest.mark.parametrize("layer", ["Metal3", "Metal4", "Metal5"])
def test_mn_e_holds_on_every_upper_metal(layer):
    found = wide_metal.check(*line_and_neighbour(layer, 0.4, 0.235, 5))
    assert [marker.rule for marker in found] == [f"M{layer[-1]}.e"]


@pytest.mark.parametrize("width, space, run, flagged", [
    (10.05, 0.59, 10.05, True),
    (10.05, 0.61, 10.05, False),
    (9.95, 0.59, 10.05, False),
    (10.05, 0.59, 9.95, False),
])
def test_mn_f_space_beside_a_line_over_10_um(width, space, run, flagged):
    found = wide_metal.check(*line_and_neighbour("Metal2", width, space, run, length=20))
    marker = only(found, "M2.f")
    assert (marker is not None) == flagged
    if flagged:
        assert marker.value == pytest.approx(space, abs=NM) and marker.limit == 0.6


@pytest.mark.parametrize("width, space, run, flagged", [
    (0.305, 0.215, 5, True),
    (0.305, 0.225, 5, False),
    (0.295, 0.215, 5, False),
    (0.305, 0.215, 0.99, False),
    (0.305, 0.215, 1.01, True),
])
def test_m1_e_space_beside_a_wide_metal1_line(width, space, run, flagged):
    found = wide_metal.check(*line_and_neighbour("Metal1", width, space, run))
    marker = only(found, "M1.e")
    assert (marker is not None) == flagged
    if flagged:
        assert marker.value == pytest.approx(space, abs=NM) and marker.limit == 0.22


def test_m1_f_space_beside_a_metal1_line_over_10_um():
    found = wide_metal.check(*line_and_neighbour("Metal1", 10.05, 0.59, 10.05, length=20))
    assert only(found, "M1.f").value == pytest.approx(0.59, abs=NM)


@pytest.mark.parametrize("width, space, run, flagged", [
    (5.05, 4.9, 50.5, True),
    (5.05, 5.1, 50.5, False),
    (4.95, 4.9, 50.5, False),
    (5.05, 4.9, 49.5, False),
])
def test_tm2_br_space_beside_a_wide_topmetal2_line(width, space, run, flagged):
    found = wide_metal.check(*line_and_neighbour("TopMetal2", width, space, run, length=60, neighbour=2))
    marker = only(found, "TM2.bR")
    assert (marker is not None) == flagged
    if flagged:
        assert marker.layer == "TopMetal2" and marker.limit == 5.0
        assert marker.value == pytest.approx(space, abs=NM)


def test_tm2_br_leaves_out_topmetal2_in_an_inductor():
    layout, top = line_and_neighbour("TopMetal2", 5.05, 4.9, 50.5, length=60, neighbour=2)
    top.shapes(layout.layer(*tech.layer("IND"))).insert(kdb.DBox(-1, -1, 61, 6))
    assert wide_metal.check(layout, top) == []


@pytest.mark.parametrize("below, above", [(0.225, 0.235), (0.235, 0.225)])
def test_each_neighbour_of_a_wide_line_has_its_own_space(below, above):
    layout, top = drawn(("Metal2", (0, 0, 10, 0.4)),
                        ("Metal2", (2, -below - 0.2, 7, -below)),
                        ("Metal2", (2, 0.4 + above, 7, 0.6 + above)))
    found = wide_metal.check(layout, top)
    assert [marker.rule for marker in found] == ["M2.e", "M2.e"]
    assert [marker.value for marker in found] == pytest.approx([below, above], abs=NM)


def test_two_wide_lines_facing_each_other_give_one_marker():
    layout, top = drawn(("Metal2", (0, 0, 10, 0.4)), ("Metal2", (0, 0.635, 10, 1.035)))
    found = wide_metal.check(layout, top)
    assert len(found) == 1 and found[0].value == pytest.approx(0.235, abs=NM)


# command lines

@pytest.mark.parametrize("script", ["lu_b", "wide_metal"])
def test_a_missing_or_garbled_file_fails(script, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a stream file")
    for path in (tmp_path / "absent.gds", garbled):
        result = run(script, path)
        assert result.returncode == 1
        assert "not checked" in result.stdout


@pytest.mark.parametrize("script", ["lu_b", "wide_metal"])
def test_a_file_of_two_top_cells_fails(script, tmp_path):
    layout, _ = drawn(*tie((0, 0, 1, 1)))
    layout.create_cell("SECOND")
    result = run(script, write(layout, tmp_path / "two.gds"))
    assert result.returncode == 1 and "expected one top cell, found 2" in result.stdout


@pytest.mark.parametrize("script", ["lu_b", "wide_metal"])
def test_no_input_file_fails(script):
    assert run(script).returncode != 0


def saved_as(layout, path, stream_format):
    options = kdb.SaveLayoutOptions()
    options.format = stream_format
    layout.write(str(path), options)
    return path


def bad_file(case, folder):
    """A file that no rule script can check, and the reason its line gives."""
    good = drawn(*tie((0, 0, 1, 1)), ("Metal1", (0, 0, 1, 1)))[0]
    path = folder / f"{case}.gds"
    if case == "missing":
        return path, "no such layout"
    if case == "text":
        path.write_text("Activ 0 0 1 1\n")
        return path, "not a readable GDS"
    if case == "cut":
        stream = write(good, folder / "whole.gds").read_bytes()
        path.write_bytes(stream[:len(stream) // 2])
        return path, "not a readable GDS"
    if case in ("OASIS", "DXF"):
        return saved_as(good, path, case), "not a GDS stream file"
    good.create_cell("SECOND")
    return write(good, path), "expected one top cell, found 2"


@pytest.mark.parametrize("case", ["missing", "text", "cut", "OASIS", "DXF", "two top cells"])
@pytest.mark.parametrize("script", ["lu_b", "wide_metal"])
def test_a_file_that_cannot_be_checked_fails_in_one_line(script, case, tmp_path):
    path, reason = bad_file(case, tmp_path)
    result = run(script, path)
    assert result.returncode == 1 and result.stderr == ""
    [line] = result.stdout.splitlines()
    assert line.startswith(f"{path}: {reason}") and line.endswith(" not checked")


NO_ACTIV = "holds no Activ or MIM shape, LU.b"
NO_METAL = "holds no Metal1, Metal2, Metal3, Metal4, Metal5 or TopMetal2 shape, wide-metal spacing"


@pytest.mark.parametrize("script, shapes, reason", [
    ("lu_b", [], NO_ACTIV),
    # an Activ box of zero width has no area to check
    ("lu_b", [*n_plus((0, 0, 0, 1)), ("pSD", (0, 0, 1, 1)), ("NWell", (0, 0, 1, 1)), ("Metal1", (0, 0, 1, 1))],
     NO_ACTIV),
    ("wide_metal", [], NO_METAL),
    ("wide_metal", [*tie((0, 0, 1, 1)), ("TopMetal1", (0, 0, 10, 10)), ("Metal2", "pin", (0, 0, 1, 1))], NO_METAL),
], ids=["lu_b-empty", "lu_b-no-activ", "wide_metal-empty", "wide_metal-no-metal"])
def test_a_layout_without_the_layers_a_rule_reads_fails(script, shapes, reason, tmp_path):
    path = write(drawn(*shapes)[0], tmp_path / "empty.gds")
    result = run(script, path)
    assert result.returncode == 1 and result.stderr == ""
    assert result.stdout.splitlines() == [f"{path}: top cell TOP {reason} not checked"]


@pytest.mark.parametrize("module", [lu_b, wide_metal])
def test_the_checks_refuse_an_empty_top_cell(module):
    with pytest.raises(ReadError, match="top cell TOP holds no"):
        module.check(*drawn())


def test_lu_b_calls_p_plus_activ_in_an_nwell_clean(tmp_path):
    # Activ all under pSD in an n-well leaves no N+ area outside a well
    layout, top = drawn(*tie((0, 0, 50, 50)), ("NWell", (-1, -1, 51, 51)))
    assert lu_b.check(layout, top) == []
    path = write(layout, tmp_path / "well.gds")
    result = run("lu_b", path)
    assert result.returncode == 0 and result.stdout.splitlines() == [f"{path}: LU.b clean"]


def test_lu_b_calls_a_capacitor_array_without_activ_clean(tmp_path):
    layout, top = drawn(("MIM", (0, 0, 10, 10)), ("Metal5", (-1, -1, 11, 11)), ("TopMetal1", (1, 1, 9, 9)))
    assert lu_b.check(layout, top) == []
    path = write(layout, tmp_path / "array.gds")
    result = run("lu_b", path)
    assert result.returncode == 0 and result.stdout.splitlines() == [f"{path}: LU.b clean"]


@pytest.mark.parametrize("layer", wide_metal.LAYERS)
def test_wide_metal_calls_one_narrow_line_of_any_metal_clean(layer, tmp_path):
    path = write(drawn((layer, (0, 0, 20, 0.2)))[0], tmp_path / "line.gds")
    result = run("wide_metal", path)
    assert result.returncode == 0 and result.stdout.splitlines() == [f"{path}: wide-metal spacing clean"]


def test_a_layer_drawn_only_in_a_subcell_is_read(tmp_path):
    layout, top = drawn()
    child = layout.create_cell("CHILD")
    child.shapes(layout.layer(*tech.layer("Metal2"))).insert(kdb.DBox(0, 0, 20, 0.2))
    top.insert(kdb.DCellInstArray(child.cell_index(), kdb.DTrans(5, 5)))
    path = write(layout, tmp_path / "nested.gds")
    assert run("wide_metal", path).returncode == 0


def test_a_gzipped_gds_is_read(tmp_path):
    plain = write(drawn(*tie((0, 0, 1, 10)), *n_plus((3, 4, 20.9, 6)))[0], tmp_path / "plain.gds")
    packed = tmp_path / "packed.gds.gz"
    packed.write_bytes(gzip.compress(plain.read_bytes()))
    result = run("lu_b", packed)
    assert result.returncode == 0 and result.stdout.splitlines() == [f"{packed}: LU.b clean"]


def test_an_empty_layout_among_clean_ones_fails_the_run(tmp_path):
    clean = write(drawn(*tie((0, 0, 1, 10)), *n_plus((3, 4, 20.9, 6)))[0], tmp_path / "clean.gds")
    empty = write(drawn()[0], tmp_path / "empty.gds")
    result = run("lu_b", empty, clean)
    assert result.returncode == 1
    assert result.stdout.splitlines() == [f"{empty}: top cell TOP holds no Activ or MIM shape, LU.b not checked",
                                          f"{clean}: LU.b clean"]


def test_the_command_lines_print_each_marker_and_a_summary(tmp_path):
    far = write(drawn(*tie((0, 0, 1, 10)), *n_plus((3, 4, 21.1, 6)), name="far")[0], tmp_path / "far.gds")
    near = write(drawn(*tie((0, 0, 1, 10)), *n_plus((3, 4, 20.9, 6)), name="near")[0], tmp_path / "near.gds")
    result = run("lu_b", far, near)
    assert result.returncode == 1
    marker, *summary = result.stdout.splitlines()
    fields = re.fullmatch(r"LU\.b far Activ x=(\S+) y=(\S+) distance=(\S+) um max=20\.000 um", marker)
    assert [float(value) for value in fields.groups()] == pytest.approx([21.1, 5, 20.1], abs=NM)
    assert summary == [f"{far}: LU.b 1 marker", f"{near}: LU.b clean"]

    close = write(line_and_neighbour("Metal2", 0.4, 0.235, 5)[0], tmp_path / "close.gds")
    result = run("wide_metal", close)
    assert result.returncode == 1
    assert result.stdout.splitlines() == [
        "M2.e TOP Metal2 x=4.500 y=0.518 space=0.235 um min=0.240 um",
        f"{close}: wide-metal spacing 1 marker",
    ]
    clear = write(line_and_neighbour("Metal2", 0.4, 0.245, 5)[0], tmp_path / "clear.gds")
    assert run("wide_metal", clear).returncode == 0


# the layouts that the project builds

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    subprocess.run([sys.executable, "-m", "russet.build", "layouts", "--out", str(folder)], check=True)
    paths = sorted((folder / "gds").glob("*.gds"))
    assert [path.stem for path in paths] == sorted(cells.LAYOUT_INTENT)
    return paths


@pytest.mark.parametrize("script", ["lu_b", "wide_metal"])
def test_every_built_layout_is_clean(script, built):
    result = run(script, *built)
    assert result.returncode == 0, result.stdout
    assert len(result.stdout.splitlines()) == len(built)
    assert all(line.endswith(" clean") for line in result.stdout.splitlines())
