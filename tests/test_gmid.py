"""The gm/Id tables in data/gmid, their generator and their loader."""

import importlib.util
import math
from pathlib import Path

import pytest

from russet import spice
from russet.measure.benchread import read_figures
from russet.sizing import gmid
from russet.sizing.gmid import TableError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
SMALL = CASES / "gmid_small"
SMALL_NAME = "sg13_lv_nmos_tt_27c.tsv"
KIT = "ihp-sg13g2"
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"

# The PMOS of the direct runs sits with source and bulk at this supply.
SUPPLY = 1.2

# One point of each device, between grid points in Vgs
POINTS = {
    NMOS: {"process": "tt", "temperature": 27, "corner": "tt_27c", "length": 0.3, "vds": 0.2, "vgs": 0.4125},
    PMOS: {"process": "ss", "temperature": -40, "corner": "ss_m40c", "length": 0.5, "vds": 0.3, "vgs": 0.6125},
}

NARROW_NMOS = pytest.mark.xfail(strict=True, reason=(
    "the model raises the NMOS threshold by about 15 mV in 5 um fingers against the tables' 10 um fingers, "
    "so at one Vgs the drain current is about 20 % and gm about 14 % below the scaled table"))


def generator():
    spec = importlib.util.spec_from_file_location("make_gmid", ROOT / "data/make_gmid.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def simulate_point(folder, device, width, fingers):
    """One device of the given width and finger count at the device's point, simulated alone."""
    point = POINTS[device]
    source = SUPPLY if device == PMOS else 0.0
    sign = -1 if device == PMOS else 1
    gate = source + sign * point["vgs"]
    values = {
        "device": device, "process": point["process"], "temperature": point["temperature"],
        "width": f"{width}u", "length": f"{point['length']}u", "fingers": fingers,
        "source": source, "drain": source + sign * point["vds"],
        "gate": gate, "gate_low": gate - 1e-3, "gate_high": gate + 1e-3,
    }
    deck = spice.fill((CASES / "gmid_point.cir").read_text(), values)
    return read_figures(spice.run(folder, deck, "point.cir"), ["id_ua", "ig_pa", "gm_model_us", "cgg_model_ff", "cgg_ff", "gm_us"])


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    runs = {}

    def run(device, width, fingers):
        if (device, width, fingers) not in runs:
            folder = tmp_path_factory.mktemp("gmid_point") / f"{device}_{width}u_{fingers}"
            runs[device, width, fingers] = simulate_point(folder, device, width, fingers)
        return runs[device, width, fingers]
    return run


@pytest.fixture(scope="module")
def tables():
    return gmid.load(KIT)


def table_point(tables, device, figure):
    point = POINTS[device]
    return tables.lookup(device, point["corner"], point["length"], point["vds"], figure, vgs=point["vgs"])


# Comparison with single devices

@pytest.mark.parametrize("device, width, fingers", [
    (NMOS, 20, 2),
    (PMOS, 20, 2),
    pytest.param(NMOS, 20, 4, marks=NARROW_NMOS),
    (PMOS, 20, 4),
])
def test_the_tables_scaled_agree_with_one_device_within_3_percent(tables, direct, device, width, fingers):
    figures = direct(device, width, fingers)
    density = table_point(tables, device, "id_w")
    area = width * POINTS[device]["length"]

    assert density * width == pytest.approx(figures["id_ua"], rel=0.03)
    assert table_point(tables, device, "gm_id") * density * width == pytest.approx(figures["gm_us"], rel=0.03)
    assert table_point(tables, device, "ig_wl") * area == pytest.approx(figures["ig_pa"], rel=0.03)


@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_the_model_gm_agrees_with_a_central_difference_within_1_percent(direct, device):
    figures = direct(device, 20, 2)
    assert figures["gm_model_us"] == pytest.approx(figures["gm_us"], rel=0.01)


@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_the_model_gate_capacitance_with_overlaps_is_the_ac_gate_capacitance(direct, device):
    figures = direct(device, 20, 2)
    assert figures["cgg_model_ff"] == pytest.approx(figures["cgg_ff"], rel=0.01)


# The committed tables

def test_every_table_is_committed_whole_and_together_under_2_mb(tables):
    corners = [f"{process}_{temperature}" for process in gmid.PROCESSES for temperature in ("m40c", "27c", "85c")]
    paths = sorted((ROOT / "data/gmid").glob("*.tsv"))
    assert [path.name for path in paths] == sorted(f"{device}_{corner}.tsv"
                                                   for device in gmid.DEVICES for corner in corners)
    assert sum(path.stat().st_size for path in paths) < 2_000_000
    for device in gmid.DEVICES:
        for corner in corners:
            table = tables.table(device, corner)
            assert table.lengths == (0.13, 0.2, 0.3, 0.5, 1.0, 2.0)
            assert list(table.vds) == [0.1, 0.2, 0.3, 0.4, 0.5]
            assert len(table.vgs) == 49 and table.vgs[0] == 0 and table.vgs[-1] == 1.2


def test_every_table_says_it_is_generated_and_by_what():
    for path in (ROOT / "data/gmid").glob("*.tsv"):
        head = path.read_text()[:2000]
        assert "Generated by data/make_gmid.py with 'make gmid'" in head
        assert "W = 100 um in ng = 10 fingers" in head and "cornerMOSlv.lib" in head


def test_the_generator_remakes_every_committed_table_byte_for_byte(tmp_path):
    spice.kit_folder()
    make = generator()
    assert make.main(["--jobs", "4", "--tables", str(tmp_path / "tables"), "--runs", str(tmp_path / "runs")]) == 0
    made = sorted((tmp_path / "tables").iterdir())
    assert [path.name for path in made] == sorted(path.name for path in (ROOT / "data/gmid").glob("*.tsv"))
    for path in made:
        assert path.read_bytes() == (ROOT / "data/gmid" / path.name).read_bytes(), path.name


@pytest.mark.parametrize("jobs", ["0", "5"])
def test_the_generator_refuses_a_pool_outside_1_to_4(tmp_path, jobs):
    with pytest.raises(SystemExit):
        generator().main(["--jobs", jobs, "--tables", str(tmp_path), "--runs", str(tmp_path)])
    assert list(tmp_path.iterdir()) == []


def sweep_file(path, make, rows=None, line=None):
    names = ["v-sweep"] + [f"@{make.instance(NMOS, index)}[{read}]"
                           for index in range(1, len(make.LENGTHS_UM) + 1) for read in make.READS]
    lines = [" ".join(names)]
    for vgs in make.GATE_VOLTAGES[:rows]:
        lines.append(" ".join([vgs] + ["1e-6"] * (len(names) - 1)))
    if line is not None:
        lines[5] = line
    path.write_text("\n".join(lines) + "\n")
    return path


def test_the_generator_reads_a_whole_sweep(tmp_path):
    make = generator()
    sweep = make.read_sweep(sweep_file(tmp_path / "sweep.txt", make), NMOS)
    assert list(sweep) == list(make.LENGTHS_UM)
    assert len(sweep["2"]) == len(make.GATE_VOLTAGES) and sweep["2"][-1]["ige"] == 1e-6


@pytest.mark.parametrize("rows, line, message", [
    (-1, None, "48 gate voltages, expected 49"),
    (None, "0.1 1e-6 garbled", "line 6: expected finite values at a gate of 0.1 V"),
    (None, "0.1 " + " ".join(["nan"] * 48), "line 6: expected finite values"),
    (None, "0.125 " + " ".join(["1e-6"] * 48), "line 6: expected finite values at a gate of 0.1 V"),
])
def test_the_generator_refuses_a_short_or_garbled_sweep(tmp_path, rows, line, message):
    make = generator()
    path = sweep_file(tmp_path / "sweep.txt", make, rows, line)
    with pytest.raises(RuntimeError, match=message):
        make.read_sweep(path, NMOS)


def test_the_generator_refuses_a_missing_sweep(tmp_path):
    with pytest.raises(RuntimeError, match="sweep.txt was not written"):
        generator().read_sweep(tmp_path / "sweep.txt", NMOS)


def test_the_generator_refuses_a_current_that_is_not_positive():
    point = {"ids": 0.0, "gm": 1e-6, "gds": 1e-7, "vdss": 0.1, "cgg": 1e-15, "cgsol": 0, "cgdol": 0, "ige": 0}
    with pytest.raises(RuntimeError, match="ids = 0.0 is not positive"):
        generator().figures(point, "0.13", "the point")


# Refusals of the loader

def small_copy(tmp_path, edit=None, name=SMALL_NAME):
    text = (SMALL / SMALL_NAME).read_text()
    (tmp_path / name).write_text(edit(text) if edit else text)
    return gmid.load(KIT, tmp_path)


def small_lookup(loaded, corner="tt_27c", length=0.13, vds=0.1, figure="gm_id", **point):
    return loaded.lookup(NMOS, corner, length, vds, figure, **(point or {"vgs": 0.4}))


def test_the_kit_nokit_is_refused():
    with pytest.raises(ValueError, match="unknown process kit 'nokit'"):
        gmid.load("nokit")


def test_an_unknown_device_is_refused(tables):
    with pytest.raises(ValueError, match="unknown device 'sg13_hv_nmos'"):
        tables.lookup("sg13_hv_nmos", "tt_27c", 0.13, 0.2, "gm_id", vgs=0.4)


@pytest.mark.parametrize("corner", ["xx_27c", "tt_27", "tt", 27])
def test_an_unknown_corner_is_refused(tables, corner):
    with pytest.raises(ValueError, match="unknown corner"):
        tables.lookup(NMOS, corner, 0.13, 0.2, "gm_id", vgs=0.4)


def test_a_missing_table_is_refused_with_its_file(tmp_path):
    with pytest.raises(TableError, match=f"no gm/Id table {tmp_path / SMALL_NAME}"):
        small_lookup(gmid.load(KIT, tmp_path))


def test_a_corner_outside_the_sweep_has_no_table(tables):
    with pytest.raises(TableError, match="no gm/Id table .*sg13_lv_pmos_tt_50c.tsv"):
        tables.lookup(PMOS, "tt_50c_1v20", 0.13, 0.2, "gm_id", vgs=0.4)


def drop_line(number):
    def edit(text):
        lines = text.splitlines(keepends=True)
        del lines[number - 1]
        return "".join(lines)
    return edit


@pytest.mark.parametrize("edit, message", [
    (drop_line(8), "line 8: expected the row of length 0.13, vds 0.1, vgs 0.425, found length 0.13, vds 0.1, "
                   "vgs 0.45"),
    (drop_line(18), "ends at line 17, before the row of length 0.3, vds 0.2, vgs 0.45"),
    (lambda text: text[:-4], "line 18: the last line is cut"),
    (lambda text: text + text.splitlines(keepends=True)[-1], "line 19: a row past the end of the grid"),
    (lambda text: text.replace("\t1.41\t", "\t1.4l\t"), "line 8: id_w '1.4l' is not a finite number"),
    (lambda text: text.replace("\t6.47\t", "\tnan\t"), "line 8: gm_gds 'nan' is not a finite number"),
    (lambda text: text.replace("\t1.41\t", "\t0\t"), "line 8: id_w '0' must be above zero"),
    (lambda text: text.replace("\t1.41\t", " 1.41\t"), "line 8: expected 9 columns for length 0.13, vds 0.1, "
                                                       "vgs 0.425, found 8"),
    (lambda text: text.replace("vds 0.1 0.2", "vds 0.2 0.1"), "line 4: the vds values must be two or more"),
    (lambda text: text.replace("vgs 0.4 0.425", "vgs 0.4 O.425"), "line 5: vgs 'O.425' is not a finite"),
    (drop_line(4), "line 4: expected the vds values of the grid"),
    (lambda text: text.replace("ig_wl", "ig"), "line 6: expected the column names"),
    (lambda text: "", "line 1: expected the length values of the grid"),
])
def test_a_truncated_or_garbled_table_is_refused_with_its_file_and_line(tmp_path, edit, message):
    loaded = small_copy(tmp_path, edit)
    with pytest.raises(TableError) as error:
        small_lookup(loaded)
    assert str(error.value).startswith(str(tmp_path / SMALL_NAME))
    assert message in str(error.value)


def test_the_small_table_reads_whole(tmp_path):
    assert small_lookup(small_copy(tmp_path)) == 23.5


# Interpolation and the edges of the grid

def test_a_grid_point_gives_the_table_value(tmp_path):
    loaded = small_copy(tmp_path)
    assert small_lookup(loaded, length=0.3, vds=0.2, figure="vdsat_mv", vgs=0.425) == 167
    assert small_lookup(loaded, length=0.3, vds=0.2, figure="id_w", vgs=0.425) == pytest.approx(8.57, rel=1e-12)


def test_interpolation_is_linear_in_vgs_and_vds(tmp_path):
    loaded = small_copy(tmp_path)
    assert small_lookup(loaded, vgs=0.4125) == pytest.approx((23.5 + 21.4) / 2)
    assert small_lookup(loaded, vds=0.15, vgs=0.4) == pytest.approx((23.5 + 22.9) / 2)
    assert small_lookup(loaded, vds=0.125, vgs=0.44375) == pytest.approx(
        0.75 * (0.25 * 21.4 + 0.75 * 19.2) + 0.25 * (0.25 * 20.8 + 0.75 * 18.7))


def test_current_and_gate_current_densities_are_interpolated_on_a_log_scale(tmp_path):
    loaded = small_copy(tmp_path)
    assert small_lookup(loaded, figure="id_w", vgs=0.4125) == pytest.approx(math.sqrt(0.805 * 1.41))
    assert small_lookup(loaded, figure="ig_wl", vds=0.15, vgs=0.45) == pytest.approx(math.sqrt(0.508 * 0.449))


@pytest.mark.parametrize("vds, vgs, edge", [
    (0.1, 0.45 - 1e-9, 19.2), (0.1, 0.4 + 1e-9, 23.5), (0.2 - 1e-9, 0.45, 18.7), (0.1 + 1e-9, 0.4, 23.5),
])
def test_a_point_just_inside_the_grid_is_interpolated(tmp_path, vds, vgs, edge):
    assert small_lookup(small_copy(tmp_path), vds=vds, vgs=vgs) == pytest.approx(edge, abs=1e-4)


@pytest.mark.parametrize("vds, vgs, message", [
    (0.1, 0.45 + 1e-6, "vgs of 0.450001 V is outside the swept grid, 0.4 V to 0.45 V"),
    (0.1, 0.4 - 1e-6, "vgs of 0.399999 V is outside the swept grid"),
    (0.2 + 1e-6, 0.4, "vds of 0.200001 V is outside the swept grid, 0.1 V to 0.2 V"),
    (0.1 - 1e-6, 0.4, "vds of 0.099999 V is outside the swept grid"),
    (math.nan, 0.4, "vds must be a finite number of V, not nan"),
])
def test_a_point_just_outside_the_grid_is_refused(tmp_path, vds, vgs, message):
    with pytest.raises(ValueError, match=message):
        small_lookup(small_copy(tmp_path), vds=vds, vgs=vgs)


@pytest.mark.parametrize("vds, vgs", [(0.5, 1.2), (0.1, 0.0)])
def test_the_edges_of_the_committed_grid_are_inside(tables, vds, vgs):
    assert tables.lookup(NMOS, "ff_85c", 2, vds, "id_w", vgs=vgs) > 0


@pytest.mark.parametrize("vds, vgs", [(0.5 + 1e-6, 1.2), (0.5, 1.2 + 1e-6), (0.1 - 1e-6, 0.6), (0.3, -1e-6)])
def test_the_committed_grid_refuses_a_point_just_past_its_edges(tables, vds, vgs):
    with pytest.raises(ValueError, match="outside the swept grid"):
        tables.lookup(NMOS, "ff_85c", 2, vds, "id_w", vgs=vgs)


@pytest.mark.parametrize("length", [0.25, 0.13 + 1e-6, 10])
def test_a_length_that_the_grid_does_not_hold_is_refused(tmp_path, length):
    with pytest.raises(ValueError, match=f"no length of {length} um; the tables hold 0.13, 0.3 um"):
        small_lookup(small_copy(tmp_path), length=length)


def test_an_unknown_figure_and_an_unclear_point_are_refused(tmp_path):
    loaded = small_copy(tmp_path)
    with pytest.raises(ValueError, match="unknown figure 'gm'"):
        small_lookup(loaded, figure="gm")
    with pytest.raises(ValueError, match="give exactly one of vgs, gm_id and id_w"):
        loaded.lookup(NMOS, "tt_27c", 0.13, 0.1, "gm_id")
    with pytest.raises(ValueError, match="give exactly one of vgs, gm_id and id_w"):
        loaded.lookup(NMOS, "tt_27c", 0.13, 0.1, "id_w", vgs=0.4, gm_id=20)


def test_a_corner_with_its_supply_reads_the_same_table(tables):
    assert tables.lookup(NMOS, "ss_m40c_1v08", 0.3, 0.2, "gm_gds", vgs=0.5) == \
        tables.lookup(NMOS, "ss_m40c", 0.3, 0.2, "gm_gds", vgs=0.5)


# Inverse lookups

def test_the_vgs_of_a_gm_id_inverts_the_interpolation(tmp_path):
    loaded = small_copy(tmp_path)
    assert small_lookup(loaded, figure="vgs", gm_id=(23.5 + 21.4) / 2) == pytest.approx(0.4125)
    assert small_lookup(loaded, figure="id_w", gm_id=(23.5 + 21.4) / 2) == pytest.approx(math.sqrt(0.805 * 1.41))
    assert small_lookup(loaded, figure="vgs", id_w=math.sqrt(0.805 * 1.41)) == pytest.approx(0.4125)
    assert small_lookup(loaded, figure="gm_id", id_w=2.35) == pytest.approx(19.2)


@pytest.mark.parametrize("point, message", [
    ({"gm_id": 23.5 + 1e-6}, "gm_id of 23.5 is outside the swept range, 19.2 to 23.5 1/V"),
    ({"gm_id": 19.2 - 1e-6}, "gm_id of 19.2 is outside the swept range"),
    ({"id_w": 2.35 * 1.000001}, "id_w of 2.35 is outside the swept range, 0.805 to 2.35 uA/um"),
    ({"id_w": 0.0}, "id_w must be above zero"),
    ({"gm_id": math.inf}, "gm_id must be a finite number of 1/V, not inf"),
    ({"gm_id": "20"}, "gm_id must be a finite number of 1/V, not '20'"),
])
def test_an_inverse_outside_the_curve_is_refused(tmp_path, point, message):
    with pytest.raises(ValueError, match=message):
        small_lookup(small_copy(tmp_path), figure="vgs", **point)


@pytest.mark.parametrize("gm_id, vgs", [(23.5, 0.4), (19.2, 0.45)])
def test_an_inverse_at_the_ends_of_the_curve_is_inside(tmp_path, gm_id, vgs):
    assert small_lookup(small_copy(tmp_path), figure="vgs", gm_id=gm_id) == pytest.approx(vgs)


def with_gm_id(values):
    """An edit of the small table that sets gm_id at L = 0.13 um, Vds = 0.1 V to three values."""
    def edit(text):
        lines = text.splitlines(keepends=True)
        for number, value in zip((7, 8, 9), values):
            words = lines[number - 1].split("\t")
            words[3] = str(value)
            lines[number - 1] = "\t".join(words)
        return "".join(lines)
    return edit


@pytest.mark.parametrize("values, vgs", [((20, 25, 15), 0.4325), ((15, 25, 20), 0.44)])
def test_a_gm_id_reached_twice_gives_the_higher_vgs(tmp_path, values, vgs):
    loaded = small_copy(tmp_path, with_gm_id(values))
    assert small_lookup(loaded, figure="vgs", gm_id=22) == pytest.approx(vgs)


def test_the_inverse_round_trips_on_the_committed_tables(tables):
    vgs = tables.lookup(NMOS, "tt_85c", 0.13, 0.2, "vgs", gm_id=20)
    assert 0.3 < vgs < 0.45
    assert tables.lookup(NMOS, "tt_85c", 0.13, 0.2, "gm_id", vgs=vgs) == pytest.approx(20)


# Worst corners

def two_corners(tmp_path):
    small_copy(tmp_path)
    return small_copy(tmp_path, with_gm_id((22.5, 20.4, 18.2)), name="sg13_lv_nmos_tt_85c.tsv")


@pytest.mark.parametrize("corners", [["tt_27c", "tt_85c"], ["tt_85c", "tt_27c"]])
def test_the_lowest_and_highest_corner_in_either_order(tmp_path, corners):
    loaded = two_corners(tmp_path)
    assert loaded.lowest(NMOS, corners, 0.13, 0.1, "gm_id", vgs=0.4125) == (pytest.approx(21.45), "tt_85c")
    assert loaded.highest(NMOS, corners, 0.13, 0.1, "gm_id", vgs=0.4125) == (pytest.approx(22.45), "tt_27c")


@pytest.mark.parametrize("corners", [["tt_27c", "tt_85c"], ["tt_85c", "tt_27c"]])
def test_the_worst_corner_at_a_given_current_density(tmp_path, corners):
    loaded = two_corners(tmp_path)
    value, corner = loaded.lowest(NMOS, corners, 0.13, 0.1, "gm_id", id_w=1.41)
    assert (value, corner) == (pytest.approx(20.4), "tt_85c")


def test_a_tie_goes_to_the_first_corner_and_no_corner_is_refused(tmp_path):
    loaded = small_copy(tmp_path)
    small_copy(tmp_path, name="sg13_lv_nmos_ss_27c.tsv")
    assert loaded.lowest(NMOS, ["ss_27c", "tt_27c"], 0.13, 0.1, "gm_id", vgs=0.4) == (23.5, "ss_27c")
    assert loaded.highest(NMOS, ["tt_27c", "ss_27c"], 0.13, 0.1, "gm_id", vgs=0.4) == (23.5, "tt_27c")
    with pytest.raises(ValueError, match="no corners to compare"):
        loaded.lowest(NMOS, [], 0.13, 0.1, "gm_id", vgs=0.4)


def test_the_nmos_gm_id_at_a_fixed_density_is_lowest_hot(tables):
    corners = ["tt_m40c", "tt_27c", "tt_85c"]
    for order in (corners, corners[::-1]):
        assert tables.lowest(NMOS, order, 0.2, 0.2, "gm_id", id_w=0.733)[1] == "tt_85c"
        assert tables.highest(NMOS, order, 0.2, 0.2, "gm_id", id_w=0.733)[1] == "tt_m40c"
