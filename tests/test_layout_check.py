"""The layout check on finger lists, on drawn cells with parts removed, and on unreadable files."""

from dataclasses import replace

import klayout.db as kdb
import pytest

from russet import cells, export, tech
from russet.checks import layout as check
from russet.checks import readback
from russet.checks.readback import Finger
from russet.primitives.cap_array import cap_array
from russet.primitives.diff_pair import diff_pair
from russet.primitives.mos_row import mos_row

PAIR_NETS = {"A": "ga", "B": "gb"}
ROW_HEIGHT = 10.0


def pair_intent(*rows, columns=True):
    return {"ring": "ptap", "rail": "vss",
            "groups": [{"terminal": "gate", "letters": {"ga": "A", "gb": "B"}, "rows": list(rows),
                        "columns": columns}]}


def gate_unit(net):
    return net, "s", "d" + net


def draw(rows, nets=PAIR_NETS, terminals=gate_unit, rail="vss", first_y=0.0):
    """Fingers of rows of two-finger units, with source and drain swapped on every other finger as extracted."""
    found = []
    for number, text in enumerate(rows):
        y = first_y + number * ROW_HEIGHT
        for unit, letter in enumerate(text):
            for finger in range(2):
                x = float(2 * unit + finger)
                if letter == "D":
                    found.append(Finger("nmos", x, y, 1.0, 0.5, rail, rail, rail))
                    continue
                gate, source, drain = terminals(nets[letter])
                if finger % 2:
                    source, drain = drain, source
                found.append(Finger("nmos", x, y, 1.0, 0.5, gate, source, drain))
    return found


def flagged(items):
    return {item.name for item in items if item.flagged}


def shifted(found, net, dx):
    """The fingers with every non-dummy one on net moved along x by dx um."""
    return [replace(finger, x=finger.x + dx)
            if net in (finger.gate, finger.source, finger.drain) and finger.gate != "vss" else finger
            for finger in found]


# Unit patterns of the pair
@pytest.mark.parametrize("rows, expected", [
    (["DABABD", "DBABAD"], set()),
    (["DABABD", "DABABD"], {"centroid", "columns", "order"}),
    (["DABBAD", "DABBAD"], {"columns", "order"}),
    (["DAABBD", "DAABBD"], {"centroid", "columns", "order"}),
])
def test_pair_patterns_against_abab_over_baba(rows, expected):
    items = check.check_fingers("pair", draw(rows), pair_intent("DABABD", "DBABAD"))
    assert flagged(items) == expected


@pytest.mark.parametrize("rows, expected", [
    (["DABABD", "DABABD"], {"centroid", "columns"}),
    (["DABBAD", "DABBAD"], {"columns"}),
    (["DAABBD", "DAABBD"], {"centroid", "columns"}),
])
def test_a_bad_pattern_is_flagged_even_when_the_intent_names_it(rows, expected):
    assert flagged(check.check_fingers("pair", draw(rows), pair_intent(*rows))) == expected


def test_the_mirrored_pair_names_both_centroids_and_the_columns():
    items = {item.name: item for item in check.check_fingers("pair", draw(["DABABD", "DABABD"]),
                                                             pair_intent("DABABD", "DBABAD"))}
    assert "A at (4.5000, 5.0000) um and B at (6.5000, 5.0000) um lie 2000.00 nm apart" in items["centroid"].text
    assert "4 of 4 unit columns do not hold one A and one B" in items["columns"].text
    assert "row 2 at y = 10.000 um reads DABABD, intended DBABAD" in items["order"].text


# Centroid limit
@pytest.mark.parametrize("shift_nm, flags", [(9.9, False), (10.0, False), (10.1, True),
                                             (-9.9, False), (-10.0, False), (-10.1, True)])
def test_the_centroid_limit_is_10_nm_either_way(shift_nm, flags):
    found = shifted(draw(["DABABD", "DBABAD"]), "gb", shift_nm / 1000)
    items = {item.name: item for item in check.check_fingers("pair", found, pair_intent("DABABD", "DBABAD"))}
    assert items["centroid"].flagged is flags
    assert f"{abs(shift_nm):.2f} nm apart" in items["centroid"].text


TAIL_NETS = {"R": "ref", "A": "tail_a", "B": "tail_b"}


def tail_unit(net):
    return "bias", "vss", net


def tail_intent(row):
    return {"ring": "ptap", "rail": "vss",
            "groups": [{"terminal": "drain", "letters": {"ref": "R", "tail_a": "A", "tail_b": "B"},
                        "rows": [row], "columns": False}]}


@pytest.mark.parametrize("shifts, pair, apart", [
    ({"tail_a": 11, "tail_b": 5}, "R at", 11.0),
    ({"tail_a": 5, "tail_b": 11}, "R at", 11.0),
    ({"tail_a": 6, "tail_b": -6}, "A at", 12.0),
    ({"tail_a": -6, "tail_b": 6}, "A at", 12.0),
])
def test_three_letters_are_judged_by_the_pair_farthest_apart(shifts, pair, apart):
    found = draw(["DABRRBAD"], TAIL_NETS, tail_unit)
    for net, shift_nm in shifts.items():
        found = shifted(found, net, shift_nm / 1000)
    item = next(item for item in check.check_fingers("tail", found, tail_intent("DABRRBAD"))
                if item.name == "centroid")
    assert item.flagged
    assert item.text.startswith(pair) and f"{apart:.2f} nm apart" in item.text


def test_three_letters_within_the_limit_pass():
    found = shifted(shifted(draw(["DABRRBAD"], TAIL_NETS, tail_unit), "tail_a", 0.004), "tail_b", -0.004)
    assert flagged(check.check_fingers("tail", found, tail_intent("DABRRBAD"))) == set()


# Groups told apart by their drains, stacked in one cell
def stack_intent(lower, upper):
    return {"ring": "ptap", "rail": "vss", "groups": [
        {"terminal": "drain", "letters": {"xa": "A", "xb": "B"}, "rows": [lower], "columns": False},
        {"terminal": "drain", "letters": {"oa": "A", "ob": "B"}, "rows": [upper], "columns": False},
    ]}


def stack(lower, upper):
    sources = draw([lower], {"A": "xa", "B": "xb"}, lambda net: ("bias", "vss", net))
    cascodes = draw([upper], {"A": "a", "B": "b"}, lambda net: ("cascode", "x" + net, "o" + net), first_y=ROW_HEIGHT)
    return sources + cascodes


def test_stacked_groups_told_apart_by_their_drains_pass():
    assert flagged(check.check_fingers("stack", stack("DABBAD", "DABBAD"), stack_intent("DABBAD", "DABBAD"))) == set()


def test_a_fault_in_the_upper_group_is_flagged_there_only():
    items = check.check_fingers("stack", stack("DABBAD", "DAABBD"), stack_intent("DABBAD", "DABBAD"))
    assert flagged(items) == {"centroid of group 2", "order of group 2"}


# Dummies
def test_a_pair_without_dummies_is_flagged():
    items = check.check_fingers("pair", draw(["ABAB", "BABA"]), pair_intent("ABAB", "BABA"))
    assert flagged(items) == {"dummies"}
    assert "with no dummy unit at its left and right end" in next(item.text for item in items if item.name == "dummies")


def test_a_row_with_one_dummy_is_flagged_at_the_open_end():
    intent = {"ring": "ptap", "rail": "vss",
              "groups": [{"terminal": "gate", "letters": {"g": "A"}, "rows": ["DAAD"], "columns": False}]}
    items = check.check_fingers("row", draw(["DAA"], {"A": "g"}), intent)
    assert flagged(items) == {"order", "dummies"}
    assert "no dummy unit at its right end" in next(item.text for item in items if item.name == "dummies")


def test_a_dummy_off_the_rail_is_no_dummy():
    found = [finger if finger.x != 0.0 else replace(finger, gate="vdd", source="vdd", drain="vdd")
             for finger in draw(["DABABD", "DBABAD"])]
    items = check.check_fingers("pair", found, pair_intent("DABABD", "DBABAD"))
    assert flagged(items) == {"columns", "order", "dummies"}


# Rows that cannot be placed or read
def test_a_row_on_no_group_is_flagged():
    found = draw(["DABABD", "DBABAD"]) + draw(["DAAD"], {"A": "gc"}, first_y=2 * ROW_HEIGHT)
    assert "rows" in flagged(check.check_fingers("pair", found, pair_intent("DABABD", "DBABAD")))


def test_a_row_of_odd_length_is_flagged():
    found = draw(["DABABD", "DBABAD"])[:-1]
    items = check.check_fingers("pair", found, pair_intent("DABABD", "DBABAD"))
    assert "not made of 2-finger units" in next(item.text for item in items if item.name == "order" and item.flagged)


# Intent entries
def test_a_layout_without_an_intent_entry_is_flagged():
    layout, _ = export.to_layout(mos_row("row_unknown", "nmos", 0.5, 0.13, 4))
    items = check.check_layout(layout, layout.top_cell())
    assert [(item.name, item.flagged) for item in items] == [("intent", True)]


@pytest.mark.parametrize("change, message", [
    ({"ring": "ring"}, "ring must be ptap or ntap"),
    ({"rail": ""}, "rail must name a net"),
    ({"extra": 1}, "exactly the keys"),
    ({"groups": [{"terminal": "source", "letters": {"g": "A"}, "rows": ["DAD"], "columns": False}]}, "gate or drain"),
    ({"groups": [{"terminal": "gate", "letters": {"g": "D"}, "rows": ["DAD"], "columns": False}]}, "other than D"),
    ({"groups": [{"terminal": "gate", "letters": {"g": "A"}, "rows": ["DBD"], "columns": False}]}, "outside AD"),
    ({"groups": [{"terminal": "gate", "letters": {"g": "A"}, "rows": [], "columns": False}]}, "unit patterns"),
    ({"groups": [{"terminal": "gate", "letters": {"g": "A"}, "rows": ["DAD"], "columns": "no"}]}, "true or false"),
    ({"groups": [{"terminal": "gate", "letters": {"g": "A", "h": "A"}, "rows": ["DAD"], "columns": False}]},
     "share one letter"),
    ({"groups": [{"terminal": "gate", "letters": {"g": "A"}, "rows": ["DAD"], "columns": False},
                 {"terminal": "gate", "letters": {"g": "B"}, "rows": ["DBD"], "columns": False}]}, "groups 1 and 2"),
])
def test_a_malformed_intent_is_flagged(change, message):
    intent = {**cells.LAYOUT_INTENT["row_nmos"], **change}
    layout, _ = export.to_layout(mos_row("row_nmos", **cells.ROWS["row_nmos"]))
    items = check.check_layout(layout, layout.top_cell(), {"row_nmos": intent})
    assert [(item.name, item.flagged) for item in items] == [("intent", True)]
    assert message in items[0].text


def test_every_cell_of_the_catalogue_has_an_intent_entry():
    assert set(cells.PAIRS) | set(cells.ROWS) <= set(cells.LAYOUT_INTENT)


# Drawn cells
def drawn(name):
    if name in cells.PAIRS:
        return diff_pair(name, **cells.PAIRS[name]).design
    return mos_row(name, **cells.ROWS[name])


@pytest.mark.parametrize("name", sorted(set(cells.PAIRS) | set(cells.ROWS)))
def test_every_drawn_cell_passes(name):
    layout, _ = export.to_layout(drawn(name))
    items = check.check_layout(layout, layout.top_cell())
    assert [item.line() for item in items if item.flagged] == []
    assert {"guard ring", "order", "dummies"} <= {item.name for item in items}


def test_the_pair_without_its_guard_ring_is_flagged():
    design = drawn("pair_small")
    del design.elements["ring"]
    layout, _ = export.to_layout(design)
    items = check.check_layout(layout, layout.top_cell())
    ring = [item for item in items if item.name == "guard ring"]
    assert [item.flagged for item in ring] == [True]
    assert "24 of 24 nmos fingers" in ring[0].text and "0 closed ptap rings found" in ring[0].text


def test_a_gap_in_the_ring_is_flagged_and_nothing_else():
    layout, _ = export.to_layout(drawn("pair_small"))
    top = layout.top_cell()
    hole = readback.tie_rings(layout, top, "ptap")[0].bbox()
    middle = hole.center().y
    activ = top.shapes(layout.find_layer(*tech.layer("Activ")))
    cut = kdb.Region(activ) - kdb.Region(kdb.Box(hole.right - 10, middle - 200, hole.right + tech.TIE_WIDTH + 10,
                                                  middle + 200))
    activ.clear()
    activ.insert(cut)
    assert flagged(check.check_layout(layout, top)) == {"guard ring"}


def test_a_ring_of_the_wrong_kind_is_flagged():
    layout, _ = export.to_layout(drawn("row_pmos"))
    intent = {**cells.LAYOUT_INTENT["row_pmos"], "ring": "ptap"}
    items = check.check_layout(layout, layout.top_cell(), {"row_pmos": intent})
    assert "intent names ptap" in next(item.text for item in items if item.flagged)


def test_a_drawn_row_without_dummies_is_flagged():
    design = drawn("row_nmos")
    for side in ("left", "right"):
        del design.elements[f"row_dummy_{side}"]
    layout, _ = export.to_layout(design)
    assert flagged(check.check_layout(layout, layout.top_cell())) == {"order", "dummies"}


# Files
def test_clean_layouts_exit_zero(tmp_path, capsys):
    path = export.write_gds(drawn("row_nmos"), tmp_path / "row_nmos.gds")
    assert check.main([str(path)]) == 0
    assert "layout check: 0 items flagged in 1 layout" in capsys.readouterr().out


def test_a_missing_layout_fails(tmp_path, capsys):
    assert check.main([str(tmp_path / "absent.gds")]) == 1
    assert "FLAG" in capsys.readouterr().out


def test_a_garbled_layout_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a stream file")
    assert check.main([str(path)]) == 1
    assert "not a readable GDS" in capsys.readouterr().out


def test_no_layout_at_all_fails():
    with pytest.raises(SystemExit) as stop:
        check.main([])
    assert stop.value.code != 0


# capacitor arrays

@pytest.fixture(scope="module")
def cap_small(tmp_path_factory):
    path = tmp_path_factory.mktemp("cap_small") / "cap_small.gds"
    export.write_gds(cap_array("cap_small", **cells.CAPS["cap_small"]).design, path)
    return path


def array_flags(path, **intent):
    entry = {**cells.LAYOUT_INTENT["cap_small"], **intent}
    return [item.name for item in check.check_file(path, {"cap_small": entry}) if item.flagged]


def test_the_built_array_matches_its_intent(cap_small):
    items = check.check_file(cap_small)
    assert [item.name for item in items] == ["units", "centroid", "centroid", "dummies"]
    assert flagged(items) == set()


@pytest.mark.parametrize("counts", [{"ca": 2, "cb": 1}, {"ca": 1, "cb": 2, "cc": 1}, {"ca": 1}])
def test_other_unit_counts_are_flagged(cap_small, counts):
    assert array_flags(cap_small, capacitors=counts) == ["units"]


def test_dummies_on_another_net_are_flagged(cap_small):
    assert "dummies" in array_flags(cap_small, dummy="vdd")


def test_a_capacitor_moved_off_the_centre_is_flagged(tmp_path, monkeypatch):
    from russet.primitives import cap_array as module
    # cb on the left and ca at the right end: no longer mirrored through the centre
    monkeypatch.setattr(module, "placement", lambda caps: [["cb", "cb", "ca"]])
    path = export.write_gds(module.cap_array("cap_small", **cells.CAPS["cap_small"]).design, tmp_path / "moved.gds")
    items = check.check_file(path)
    moved = [item for item in items if item.flagged]
    assert [item.name for item in moved] == ["centroid", "centroid"]
    assert "more than 10 nm" in moved[0].text


@pytest.mark.parametrize("entry, message", [
    ({"capacitors": {}, "dummy": "vss"}, "unit count of at least 1"),
    ({"capacitors": {"ca": 0}, "dummy": "vss"}, "unit count of at least 1"),
    ({"capacitors": {"ca": True}, "dummy": "vss"}, "unit count of at least 1"),
    ({"capacitors": {"ca": 1}, "dummy": ""}, "dummy must name a net"),
    ({"capacitors": {"ca": 1}}, "exactly the keys"),
])
def test_a_malformed_array_entry_is_flagged(cap_small, entry, message):
    (item,) = check.check_file(cap_small, {"cap_small": entry})
    assert item.flagged and item.name == "intent" and message in item.text


def test_an_oasis_file_named_gds_is_refused_as_unread(cap_small, tmp_path):
    layout = kdb.Layout()
    layout.read(str(cap_small))
    options = kdb.SaveLayoutOptions()
    options.format = "OASIS"
    path = tmp_path / "cap_small.gds"
    layout.write(str(path), options)
    (item,) = check.check_file(path)
    assert item.flagged and item.name == "read" and "not a GDS stream file" in item.text
