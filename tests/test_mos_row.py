"""The single-device row: ports, its ring of the right kind, fingers and tied dummies."""

import klayout.db as kdb
import pytest

from russet import cells, export, netlist
from russet.checks import readback
from russet.primitives.mos_row import mos_row


@pytest.fixture(scope="module", params=sorted(cells.ROWS))
def drawn(request, tmp_path_factory):
    name = request.param
    path = tmp_path_factory.mktemp(name) / f"{name}.gds"
    export.write_gds(mos_row(name, **cells.ROWS[name]), path)
    return name, cells.ROWS[name], path


def rail(kind):
    return "vss" if kind == "nmos" else "vdd"


def test_every_port_is_labelled(drawn):
    _, params, path = drawn
    assert set(readback.labels(*readback.load(path))) == {"g", "d", "s", rail(params["kind"])}


def test_the_ring_is_closed_and_of_the_devices_kind(drawn):
    _, params, path = drawn
    layout, top = readback.load(path)
    own, other = ("ptap", "ntap") if params["kind"] == "nmos" else ("ntap", "ptap")
    rings = readback.tie_rings(layout, top, own)
    assert len(rings) == 1 and not readback.tie_rings(layout, top, other)
    assert (readback.device_area(layout, top) - rings[0]).is_empty()


def test_fingers_share_one_gate_between_tied_dummies(drawn):
    _, params, path = drawn
    (row,) = readback.rows(readback.read(path))
    assert {finger.kind for finger in row} == {params["kind"]}
    assert readback.unit_pattern(row, {"g": "G"}, rail(params["kind"])) == "D" + "G" * (params["fingers"] // 2) + "D"
    assert all(readback.is_dummy(finger, rail(params["kind"])) for finger in row[:2] + row[-2:])


def test_the_schematic_holds_all_fingers_as_one_device():
    text = netlist.row_netlist("row_pmos", "pmos", 2.0, 0.3, 6)
    assert "XM d g s vdd sg13_lv_pmos w=12u l=0.3u ng=6" in text


@pytest.mark.parametrize("params, message", [
    ({"kind": "nmos", "width": 0.5, "length": 0.13, "fingers": 0}, "whole number from 1 to"),
    ({"kind": "resistor", "width": 0.5, "length": 0.13, "fingers": 2}, "nmos or pmos"),
    ({"kind": "pmos", "width": 0.14, "length": 0.13, "fingers": 2}, "below the kit's minimum"),
    ({"kind": "pmos", "width": 0.5, "length": 0.13, "fingers": 2, "kit": "nokit"}, "nokit"),
])
def test_bad_input_is_refused(tmp_path, params, message):
    path = tmp_path / "refused.gds"
    with pytest.raises(ValueError, match=message):
        export.write_gds(mos_row("refused", **params), path)
    assert not path.exists()


@pytest.mark.parametrize("length", [0.3, 0.6, 1.0])
def test_a_pmos_row_and_its_dummies_lie_under_one_psd(tmp_path, length):
    # At L = 0.6 um the dummies stand 0.7 um from the row, which left a pSD notch of 0.1 um before
    # the row was covered as a whole.
    path = export.write_gds(mos_row("row", "pmos", 1.0, length, 4), tmp_path / "row.gds")
    layout, top = readback.load(path)
    implant = kdb.Region(top.begin_shapes_rec(layout.find_layer(14, 0))).merged()
    assert implant.count() == 1
