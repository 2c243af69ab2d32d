"""The cap_cmim array as drawn and as netted: ports, centroids, the dummy ring, repeatability, refusals."""

import json
import os
from pathlib import Path

import pytest

from russet import cells, export, netlist, tech
from russet.checks import readback
from russet.primitives.cap_array import cap_array, placement

KIT_JSON = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"


def nets_of(caps, dummy_net="vss"):
    return {f"{cap}_{plate}" for cap in caps for plate in ("top", "bot")} | {dummy_net}


@pytest.fixture(scope="module", params=sorted(cells.CAPS))
def drawn(request, tmp_path_factory):
    name = request.param
    path = tmp_path_factory.mktemp(name) / f"{name}.gds"
    export.write_gds(cap_array(name, **cells.CAPS[name]).design, path)
    layout, top = readback.load(path)
    return name, cells.CAPS[name], layout, top


def sites(units):
    """The units as a dict from (column, row) to unit, both counted from the lower left."""
    xs, ys = sorted({unit.x for unit in units}), sorted({unit.y for unit in units})
    return {(xs.index(unit.x), ys.index(unit.y)): unit for unit in units}, len(xs), len(ys)


def test_every_port_is_labelled_on_metal_in_the_top_cell(drawn):
    _, params, layout, top = drawn
    found = readback.labels(layout, top)
    assert set(found) == nets_of(params["caps"])
    assert all(metals <= set(tech.METALS) for metals in found.values())


def test_every_unit_has_the_drawn_size_and_its_own_plate_nets(drawn):
    _, params, layout, top = drawn
    units = readback.mim_units(layout, top)
    assert {(unit.width, unit.height) for unit in units} == {(params["unit"], params["unit"])}
    counted = {}
    for unit in units:
        if unit.top != "vss":
            cap = unit.top.removesuffix("_top")
            assert unit.bottom == f"{cap}_bot"
            counted[cap] = counted.get(cap, 0) + 1
    assert counted == params["caps"]


def test_the_dummy_ring_is_complete_and_tied_to_vss(drawn):
    _, params, layout, top = drawn
    found, columns, rows = sites(readback.mim_units(layout, top))
    assert len(found) == columns * rows
    for (column, row), unit in found.items():
        on_ring = column in (0, columns - 1) or row in (0, rows - 1)
        assert (unit.top == unit.bottom == "vss") == on_ring, (column, row, unit)


def test_centroid_of_each_capacitor_is_the_array_centre_within_10_nm(drawn):
    _, params, layout, top = drawn
    units = readback.mim_units(layout, top)
    centre_x = (min(unit.x for unit in units) + max(unit.x for unit in units)) / 2
    centre_y = (min(unit.y for unit in units) + max(unit.y for unit in units)) / 2
    for cap in params["caps"]:
        chosen = [unit for unit in units if unit.top == f"{cap}_top"]
        x = sum(unit.x for unit in chosen) / len(chosen)
        y = sum(unit.y for unit in chosen) / len(chosen)
        assert abs(x - centre_x) <= 0.010 and abs(y - centre_y) <= 0.010, cap


def test_the_read_pattern_is_the_placement(drawn):
    _, params, layout, top = drawn
    found, columns, rows = sites(readback.mim_units(layout, top))
    read = [[found[(column, row)].top.removesuffix("_top") for column in range(1, columns - 1)]
            for row in range(1, rows - 1)]
    assert read == placement(params["caps"])


@pytest.mark.parametrize("caps, pattern", [
    ({"ca": 1, "cb": 2}, [["cb", "ca", "cb"]]),
    ({"cc_p": 2, "cc_n": 2, "cs_p": 2, "cs_n": 2}, [["cc_p", "cc_n", "cs_p", "cs_n"], ["cs_n", "cs_p", "cc_n", "cc_p"]]),
    ({"a": 3, "b": 4, "c": 2}, [["a", "b", "c"], ["b", "a", "b"], ["c", "b", "a"]]),
    ({"a": 4}, [["a", "a"], ["a", "a"]]),
])
def test_placement_mirrors_every_pair_through_the_centre(caps, pattern):
    assert placement(caps) == pattern


def test_a_shifted_unit_moves_the_read_centroid(tmp_path, monkeypatch):
    from russet.primitives import cap_array as module

    def shifted(caps):
        pattern = placement(caps)
        pattern[0][0], pattern[0][1] = pattern[0][1], pattern[0][0]
        return pattern

    monkeypatch.setattr(module, "placement", shifted)
    path = export.write_gds(module.cap_array("shifted", {"ca": 2, "cb": 2}, 4.0).design, tmp_path / "shifted.gds")
    units = readback.mim_units(*readback.load(path))
    xs = [unit.x for unit in units if unit.top == "ca_top"]
    middle = (min(unit.x for unit in units) + max(unit.x for unit in units)) / 2
    assert abs(sum(xs) / len(xs) - middle) > 0.010


def test_identical_input_gives_an_identical_gds(tmp_path):
    params = cells.CAPS["cap_ota"]
    first = export.write_gds(cap_array("cap_ota", **params).design, tmp_path / "first.gds")
    second = export.write_gds(cap_array("cap_ota", **params).design, tmp_path / "second.gds")
    assert first.read_bytes() == second.read_bytes()


@pytest.mark.parametrize("params, message", [
    ({"caps": {"ca": 1, "cb": 2}, "unit": 1.135}, r"below the kit's minimum MIM width of 1.14 um \(Mim.a"),
    ({"caps": {"ca": 1, "cb": 2}, "unit": 1.14}, r"below the kit's minimum MIM area of 1.3 um2 \(Mim.f\)"),
    ({"caps": {"ca": 1, "cb": 2}, "unit": 75.005}, r"above the kit's largest MIM area of 5625 um2 \(Mim.g\)"),
    ({"caps": {"ca": 1, "cb": 2}, "unit": 4.002}, "off the kit's 5 nm grid"),
    ({"caps": {"ca": 1, "cb": 1}, "unit": 4.0}, "cannot be placed in common centroid: ca, cb have odd counts"),
    ({"caps": {"ca": 2, "cb": 3, "cc": 1}, "unit": 4.0}, "cannot be placed in common centroid"),
    ({"caps": {"ca": 0, "cb": 2}, "unit": 4.0}, "unit count of ca must be a whole number of at least 1, not 0"),
    ({"caps": {"ca": -2, "cb": 2}, "unit": 4.0}, "unit count of ca must be a whole number of at least 1, not -2"),
    ({"caps": {"ca": 1.5, "cb": 2}, "unit": 4.0}, "unit count of ca must be a whole number"),
    ({"caps": {}, "unit": 4.0}, "non-empty dict"),
    ({"caps": {"Ca": 2}, "unit": 4.0}, "capacitor name must be lower case"),
    ({"caps": {"ca": 2}, "unit": 4.0, "dummy_net": "ca_top"}, "repeat a name"),
    ({"caps": {"ca": 1, "cb": 2}, "unit": 4.0, "kit": "nokit"}, "unknown process kit 'nokit'"),
])
def test_bad_input_is_refused_and_no_file_is_written(tmp_path, params, message):
    path = tmp_path / "refused.gds"
    with pytest.raises(ValueError, match=message):
        export.write_gds(cap_array("refused", **params).design, path)
    with pytest.raises(ValueError, match=message):
        netlist.cap_array_netlist("refused", **params)
    assert not path.exists()


@pytest.mark.parametrize("caps, unit", [
    ({"ca": 1, "cb": 2}, 1.145),
    ({"ca": 2, "cb": 2}, 75.0),
    ({"ca": 1}, 4.0),
])
def test_input_just_inside_the_limits_is_drawn(tmp_path, caps, unit):
    path = export.write_gds(cap_array("inside", caps, unit).design, tmp_path / "inside.gds")
    units = readback.mim_units(*readback.load(path))
    assert sum(unit.top != "vss" for unit in units) == sum(caps.values())


def test_the_schematic_has_one_cap_cmim_per_unit_top_plate_first():
    text = netlist.cap_array_netlist("cap_small", {"ca": 1, "cb": 2}, 4.0)
    lines = text.splitlines()
    assert lines[2] == ".subckt cap_small ca_top ca_bot cb_top cb_bot vss"
    assert lines[3:6] == ["XC_ca_0 ca_top ca_bot cap_cmim w=4u l=4u",
                          "XC_cb_0 cb_top cb_bot cap_cmim w=4u l=4u",
                          "XC_cb_1 cb_top cb_bot cap_cmim w=4u l=4u"]
    assert "m=" not in text


def test_the_mim_rules_are_the_kits():
    assert KIT_JSON.is_file(), f"no technology file of the kit at {KIT_JSON}"
    kit = json.loads(KIT_JSON.read_text())["drc_rules"]
    for name in ("Mim.a", "Mim.b", "Mim.c", "Mim.d", "Mim.e", "TV1.a", "TV1.c", "TV1.d", "TM1.a", "TM1.b", "Mn.f"):
        assert tech.RULES[name] == round(kit[name.replace(".", "_")] * 1000), name
    for name in ("Mim.f", "Mim.g"):
        assert tech.RULES[name] == round(kit[name.replace(".", "_")] * 1e6), name
