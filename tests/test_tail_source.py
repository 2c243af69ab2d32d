"""The tail source as drawn: ports, ring, unit order against the intent, centroids, dummies and refusals."""

import pytest

from russet import cells, export, netlist
from russet.checks import layout as layout_check
from russet.checks import readback
from russet.primitives import tail_source as module
from russet.primitives.tail_source import tail_source


def files_in(folder):
    return sorted(path.name for path in folder.rglob("*"))


@pytest.fixture(scope="module", params=sorted(cells.TAILS))
def drawn(request, tmp_path_factory):
    name = request.param
    path = tmp_path_factory.mktemp(name) / f"{name}.gds"
    export.write_gds(tail_source(name, **cells.TAILS[name]).design, path)
    return name, path


def test_every_port_is_labelled_in_the_top_cell(drawn):
    _, path = drawn
    assert set(readback.labels(*readback.load(path))) == {"g", "d_ref", "d_tail", "vss"}


def test_one_closed_ptap_ring_holds_every_device(drawn):
    name, path = drawn
    layout, top = readback.load(path)
    rings = readback.tie_rings(layout, top, cells.LAYOUT_INTENT[name]["ring"])
    assert len(rings) == 1 and not readback.tie_rings(layout, top, "ntap")
    assert (readback.device_area(layout, top) - rings[0]).is_empty()


def test_the_layout_check_finds_the_intended_order_and_centroids(drawn):
    _, path = drawn
    items = layout_check.check_file(path)
    assert [item.name for item in items if item.flagged] == []
    assert {"order", "centroid", "dummies"} <= {item.name for item in items}


def test_the_dummies_have_every_terminal_on_vss(drawn):
    _, path = drawn
    (row,) = readback.rows(readback.read(path))
    assert all(readback.is_dummy(finger, "vss") for finger in row[:2] + row[-2:])
    assert not any(readback.is_dummy(finger, "vss") for finger in row[2:-2])


def test_every_finger_has_its_source_on_vss_and_its_gate_on_g(drawn):
    _, path = drawn
    (row,) = readback.rows(readback.read(path))
    for finger in row[2:-2]:
        assert finger.gate == "g" and "vss" in (finger.source, finger.drain)


def test_identical_input_gives_an_identical_gds(tmp_path):
    params = cells.TAILS["tail_ota"]
    first = export.write_gds(tail_source("tail_ota", **params).design, tmp_path / "first.gds")
    second = export.write_gds(tail_source("tail_ota", **params).design, tmp_path / "second.gds")
    assert first.read_bytes() == second.read_bytes()


def test_the_schematic_holds_each_branch_as_one_device_of_all_its_fingers():
    text = netlist.tail_netlist("tail_ota", **cells.TAILS["tail_ota"])
    assert ".subckt tail_ota g d_ref d_tail vss" in text
    assert "XMREF d_ref g vss vss sg13_lv_nmos w=6u l=0.5u ng=2" in text
    assert "XMTAIL d_tail g vss vss sg13_lv_nmos w=132u l=0.5u ng=44" in text


def test_the_ota_size_carries_the_architectures_tail():
    params = cells.TAILS["tail_ota"]
    assert params["ratio"] == 22 and 0.5 <= params["length"] <= 1.0


REFUSED = [
    ({"ratio": 0}, "ratio N must be a whole number from 1 to 100, not 0"),
    ({"reference_units": 0}, "reference units must be a whole number from 1 to 100, not 0"),
    ({"ratio": 3}, r"units per branch \(3 tail, 1 reference\) cannot form a common-centroid row"),
    ({"reference_units": 3, "ratio": 5}, "a palindrome holds at most one branch with an odd unit count"),
    ({"ratio": 100}, "fingers in the row \\(reference and tail\\) must be a whole number from 1 to 200, not 202"),
    ({"length": 0.12}, "below the kit's minimum of 0.13 um"),
    ({"width": 1.003}, "off the kit's 5 nm grid"),
    ({"kit": "nokit"}, "unknown process kit 'nokit'"),
]


@pytest.mark.parametrize("params, message", REFUSED)
def test_bad_input_is_refused_in_one_line_and_no_file_is_written(tmp_path, params, message):
    arguments = {"width": 1.0, "length": 0.5, "reference_units": 1, "ratio": 4, **params}
    with pytest.raises(ValueError, match=message) as refusal:
        export.write_gds(tail_source("refused", **arguments).design, tmp_path / "refused.gds")
    assert "\n" not in str(refusal.value)
    with pytest.raises(ValueError, match=message):
        netlist.tail_netlist("refused", **arguments)
    assert files_in(tmp_path) == []


@pytest.mark.parametrize("params, fingers", [({"ratio": 98}, 198), ({"reference_units": 2, "ratio": 49}, 200)])
def test_the_longest_rows_within_the_bound_are_drawn(tmp_path, params, fingers):
    arguments = {"width": 1.0, "length": 0.5, "reference_units": 1, **params}
    path = export.write_gds(tail_source("longest", **arguments).design, tmp_path / "longest.gds")
    (row,) = readback.rows(readback.read(path))
    assert len(row) == fingers + 2 * 2


def test_a_reference_moved_to_the_end_fails_the_intent_and_the_centroid(tmp_path, monkeypatch):
    monkeypatch.setattr(module, "unit_order", lambda reference, ratio: ["tail"] * ratio + ["reference"])
    path = export.write_gds(tail_source("moved", 1.0, 0.5, 1, 4).design, tmp_path / "moved.gds")
    items = layout_check.check_file(path, {"moved": cells.LAYOUT_INTENT["tail_small"]})
    assert [item.name for item in items if item.flagged] == ["centroid", "order"]
    assert "DAAAARD" in next(item.text for item in items if item.name == "order")
