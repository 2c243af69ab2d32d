"""The cascode mirror stack as drawn: ports, ring and well, unit order against the intent, stacking and refusals."""

import klayout.db as kdb
import pytest

from russet import cells, export, netlist, tech
from russet.checks import layout as layout_check
from russet.checks import readback
from russet.primitives import mirror_stack as module
from russet.primitives.mirror_stack import mirror_stack

SMALL = cells.MIRRORS["mirror_small"]
NMOS = {"kind": "nmos", "source_width": 1.0, "source_length": 0.5, "cascode_width": 1.0, "cascode_length": 0.3,
        "reference_units": 1, "ratio": 2, "outputs": 2, "source_gates": ("gs", "gs", "cmfb"),
        "cascode_gates": ("gc", "gc1", "gc2")}


def files_in(folder):
    return sorted(path.name for path in folder.rglob("*"))


def expected_ports(params):
    """Gate nets, middle nodes, drains and the rail, from the catalogue's parameters."""
    branches = [("m_ref", "d_ref"), ("m1", "d1"), ("m2", "d2")][:1 + params.get("outputs", 1)]
    ports = {net for branch in branches for net in branch}
    for key, default in (("source_gates", "gs"), ("cascode_gates", "gc")):
        nets = params.get(key, default)
        ports |= {nets} if isinstance(nets, str) else set(nets)
    return ports | {"vdd" if params["kind"] == "pmos" else "vss"}


@pytest.fixture(scope="module", params=sorted(cells.MIRRORS))
def drawn(request, tmp_path_factory):
    name = request.param
    path = tmp_path_factory.mktemp(name) / f"{name}.gds"
    export.write_gds(mirror_stack(name, **cells.MIRRORS[name]).design, path)
    return name, cells.MIRRORS[name], path


def test_every_port_is_labelled_in_the_top_cell(drawn):
    _, params, path = drawn
    assert set(readback.labels(*readback.load(path))) == expected_ports(params)


def test_one_closed_ring_of_the_intended_kind_holds_every_device(drawn):
    name, _, path = drawn
    layout, top = readback.load(path)
    ring = cells.LAYOUT_INTENT[name]["ring"]
    other = "ptap" if ring == "ntap" else "ntap"
    rings = readback.tie_rings(layout, top, ring)
    assert len(rings) == 1 and not readback.tie_rings(layout, top, other)
    assert (readback.device_area(layout, top) - rings[0]).is_empty()


def test_a_pmos_stack_sits_in_one_n_well_and_an_nmos_stack_in_none(drawn):
    _, params, path = drawn
    layout, top = readback.load(path)
    index = layout.find_layer(*tech.layer("NWell"))
    well = kdb.Region(top.begin_shapes_rec(index)).merged() if index is not None else kdb.Region()
    if params["kind"] == "pmos":
        assert well.count() == 1
        assert (readback.device_area(layout, top) - well).is_empty()
    else:
        assert well.is_empty()


def flagged(path, intents=None):
    return [item.name for item in layout_check.check_file(path, intents) if item.flagged]


def test_the_layout_check_finds_the_intended_order_centroids_and_dummies(drawn):
    _, _, path = drawn
    names = [item.name for item in layout_check.check_file(path)]
    assert flagged(path) == []
    assert {"order of group 1", "order of group 2", "centroid of group 1", "centroid of group 2"} <= set(names)


def test_each_cascode_unit_stands_over_its_own_source_unit(drawn):
    _, params, path = drawn
    rail = "vdd" if params["kind"] == "pmos" else "vss"
    sources, cascodes = readback.rows(readback.read(path))
    assert len(sources) == len(cascodes)
    for start in range(2, len(sources) - 2, 2):
        below, above = sources[start:start + 2], cascodes[start:start + 2]
        assert sum(f.x for f in below) / 2 == pytest.approx(sum(f.x for f in above) / 2, abs=0.001)
        middle = ({below[0].source, below[0].drain} - {rail}).pop()
        assert {above[0].source, above[0].drain} == {middle, "d" + middle[1:]}
        assert [finger.length for finger in above] == pytest.approx([params["cascode_length"]] * 2, abs=1e-4)
        assert [finger.length for finger in below] == pytest.approx([params["source_length"]] * 2, abs=1e-4)


def test_the_dummies_of_both_rows_have_every_terminal_on_the_rail(drawn):
    _, params, path = drawn
    rail = "vdd" if params["kind"] == "pmos" else "vss"
    for row in readback.rows(readback.read(path)):
        assert all(readback.is_dummy(finger, rail) for finger in row[:2] + row[-2:])
        assert not any(readback.is_dummy(finger, rail) for finger in row[2:-2])


def test_identical_input_gives_an_identical_gds(tmp_path):
    params = cells.MIRRORS["mirror_ota"]
    first = export.write_gds(mirror_stack("mirror_ota", **params).design, tmp_path / "first.gds")
    second = export.write_gds(mirror_stack("mirror_ota", **params).design, tmp_path / "second.gds")
    assert first.read_bytes() == second.read_bytes()


def test_an_nmos_stack_with_a_long_cascode_widens_the_source_pitch_and_keeps_its_order(tmp_path):
    plan = module.check(**NMOS)
    # the cascode's gate pitch of 680 nm plus 255 nm, rounded up to keep the gates centred
    assert module.source_pitch(plan) == 940
    path = export.write_gds(mirror_stack("nmos_stack", **NMOS).design, tmp_path / "nmos_stack.gds")
    layout, top = readback.load(path)
    assert len(readback.tie_rings(layout, top, "ptap")) == 1 and not readback.tie_rings(layout, top, "ntap")
    assert set(readback.labels(layout, top)) == expected_ports(NMOS)
    intent = {"ring": "ptap", "rail": "vss", "groups": [
        {"terminal": "drain", "letters": {"m_ref": "R", "m1": "A", "m2": "B"}, "rows": ["DABRBAD"], "columns": False},
        {"terminal": "drain", "letters": {"d_ref": "R", "d1": "A", "d2": "B"}, "rows": ["DABRBAD"], "columns": False}]}
    assert flagged(path, {"nmos_stack": intent}) == []
    sources, cascodes = readback.rows(readback.read(path))
    assert [finger.gate for finger in sources[2:-2:2]] == ["gs", "cmfb", "gs", "cmfb", "gs"]
    assert [finger.gate for finger in cascodes[2:-2:2]] == ["gc1", "gc2", "gc", "gc2", "gc1"]


def test_the_schematic_holds_each_device_with_all_its_fingers():
    text = netlist.mirror_netlist("mirror_small", **SMALL)
    assert ".subckt mirror_small gs gc m_ref m1 d_ref d1 vdd" in text
    assert "XMSREF m_ref gs vdd vdd sg13_lv_pmos w=48u l=1u ng=8" in text
    assert "XMC1 d1 gc m1 vdd sg13_lv_pmos w=48u l=0.3u ng=8" in text


def test_the_ota_size_carries_the_architectures_load():
    params = cells.MIRRORS["mirror_ota"]
    assert params["kind"] == "pmos" and params["outputs"] == 2 and params["ratio"] == 11
    fingers = 2 * params["reference_units"] * params["ratio"]
    assert fingers * params["source_width"] == pytest.approx(70, abs=1) and params["source_length"] == 0.5
    assert 0.13 <= params["cascode_length"] <= 0.3


REFUSED = [
    ({"ratio": 0}, "ratio N must be a whole number from 1 to 100, not 0"),
    ({"reference_units": 0}, "reference units must be a whole number from 1 to 100, not 0"),
    ({"reference_units": 1}, r"units per branch \(1 first output, 1 reference\) cannot form a common-centroid row"),
    ({"reference_units": 1, "ratio": 11, "outputs": 2}, "at most one branch with an odd unit count"),
    ({"outputs": 3}, "outputs must be a whole number from 1 to 2, not 3"),
    ({"outputs": 0}, "outputs must be a whole number from 1 to 2, not 0"),
    ({"outputs": True}, "outputs must be a whole number from 1 to 2, not True"),
    ({"kind": "resistor"}, "device kind must be nmos or pmos, not 'resistor'"),
    ({"reference_units": 2, "ratio": 50}, r"fingers per row \(reference and outputs\) must be .* from 1 to 200, not 204"),
    ({"kit": "nokit"}, "unknown process kit 'nokit'"),
    ({"cascode_length": 0.12}, "below the kit's minimum of 0.13 um"),
    ({"source_width": 10.005}, "above the kit's maximum of 10 um"),
    ({"cascode_gates": ("gc", "d1")}, "cascode gate net 'd1' is already a port of the stack"),
    ({"source_gates": ("gs", "gs", "gs")}, "source gate nets must be one name or 2 names"),
    ({"source_gates": "g s"}, "source gate net 'g s' is not a plain net name"),
    ({"source_gates": "g", "cascode_gates": ("gc", "g")}, "gate net 'g' cannot drive both a source and a cascode row"),
]


@pytest.mark.parametrize("params, message", REFUSED)
def test_bad_input_is_refused_in_one_line_and_no_file_is_written(tmp_path, params, message):
    arguments = {**SMALL, **params}
    with pytest.raises(ValueError, match=message) as refusal:
        export.write_gds(mirror_stack("refused", **arguments).design, tmp_path / "refused.gds")
    assert "\n" not in str(refusal.value)
    with pytest.raises(ValueError, match=message):
        netlist.mirror_netlist("refused", **arguments)
    assert files_in(tmp_path) == []


def test_the_longest_row_within_the_bound_is_drawn(tmp_path):
    arguments = {**SMALL, "reference_units": 2, "ratio": 49}
    path = export.write_gds(mirror_stack("longest", **arguments).design, tmp_path / "longest.gds")
    assert [len(row) for row in readback.rows(readback.read(path))] == [200 + 4, 200 + 4]


def test_a_reference_moved_to_the_end_fails_the_intent_and_the_centroid(tmp_path, monkeypatch):
    moved = ["first output"] * 4 + ["reference"] * 4
    monkeypatch.setattr(module.common, "centroid_order", lambda counts: moved)
    path = export.write_gds(mirror_stack("moved", **SMALL).design, tmp_path / "moved.gds")
    intents = {"moved": cells.LAYOUT_INTENT["mirror_small"]}
    assert flagged(path, intents) == ["centroid of group 1", "order of group 1", "centroid of group 2",
                                      "order of group 2"]
