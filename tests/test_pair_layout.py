"""The common-centroid pair as drawn: ports, ring, unit order, centroids and repeatability."""

import pytest

from russet import cells, export
from russet.checks import readback
from russet.primitives.diff_pair import diff_pair

PORTS = {"ga", "gb", "da", "db", "s", "vss"}
LETTERS = {"ga": "A", "gb": "B"}


@pytest.fixture(scope="module", params=sorted(cells.PAIRS))
def drawn(request, tmp_path_factory):
    name = request.param
    path = tmp_path_factory.mktemp(name) / f"{name}.gds"
    export.write_gds(diff_pair(name, **cells.PAIRS[name]).design, path)
    return name, path


def test_every_port_is_labelled_in_the_top_cell(drawn):
    _, path = drawn
    assert set(readback.labels(*readback.load(path))) == PORTS


def test_one_closed_ptap_ring_holds_every_device(drawn):
    _, path = drawn
    layout, top = readback.load(path)
    rings = readback.tie_rings(layout, top, "ptap")
    assert len(rings) == 1
    assert (readback.device_area(layout, top) - rings[0]).is_empty()


def test_units_read_abab_over_baba_with_dummies_at_both_ends(drawn):
    name, path = drawn
    units = cells.PAIRS[name]["units"]
    patterns = [readback.unit_pattern(row, LETTERS) for row in readback.rows(readback.read(path))]
    assert patterns == ["D" + "AB" * units + "D", "D" + "BA" * units + "D"]


def test_centroids_of_a_and_b_agree_within_1_nm(drawn):
    _, path = drawn
    found = readback.read(path)
    (xa, ya), (xb, yb) = readback.centroid(found, "ga"), readback.centroid(found, "gb")
    assert abs(xa - xb) <= 0.001 and abs(ya - yb) <= 0.001


def test_dummies_have_every_terminal_on_vss(drawn):
    _, path = drawn
    for row in readback.rows(readback.read(path)):
        assert all(readback.is_dummy(finger, "vss") for finger in row[:2] + row[-2:])


def test_identical_input_gives_an_identical_gds(tmp_path):
    params = cells.PAIRS["pair_small"]
    first = export.write_gds(diff_pair("pair_small", **params).design, tmp_path / "first.gds")
    second = export.write_gds(diff_pair("pair_small", **params).design, tmp_path / "second.gds")
    assert first.read_bytes() == second.read_bytes()


@pytest.mark.parametrize("params, message", [
    ({"width": 0.1, "length": 0.5, "units": 2}, "below the kit's minimum"),
    ({"width": 0.25, "length": 0.5, "units": 2}, "narrowest Activ that holds a contact"),
    ({"width": 1.0, "length": 0.12, "units": 2}, "below the kit's minimum of 0.13 um"),
    ({"width": 1.0, "length": 0.302, "units": 2}, "off the kit's 5 nm grid"),
    ({"width": 1.0, "length": 0.5, "units": 0}, "whole number from 1 to"),
    ({"width": 1.0, "length": 0.5, "units": 2, "kit": "nokit"}, "unknown process kit 'nokit'"),
])
def test_bad_input_is_refused_and_no_file_is_written(tmp_path, params, message):
    path = tmp_path / "refused.gds"
    with pytest.raises(ValueError, match=message):
        export.write_gds(diff_pair("refused", **params).design, path)
    assert not path.exists()


def test_a_mirrored_second_row_changes_the_read_pattern(tmp_path, monkeypatch):
    from russet.primitives import diff_pair as module
    monkeypatch.setattr(module, "PATTERNS", (("a", "b"), ("a", "b")))
    path = export.write_gds(module.diff_pair("mirrored", 1.0, 0.5, 2).design, tmp_path / "mirrored.gds")
    patterns = [readback.unit_pattern(row, LETTERS) for row in readback.rows(readback.read(path))]
    assert patterns == ["DABABD", "DABABD"]
