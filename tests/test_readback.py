"""The GDS reader refuses what it cannot read and labels what it can."""

import pytest

from russet.checks import readback
from russet.checks.readback import Finger, ReadError


def finger(x, gate, source="s", drain="d"):
    return Finger("nmos", x, 0.0, 1.0, 0.5, gate, source, drain)


def test_a_missing_layout_is_refused(tmp_path):
    with pytest.raises(ReadError, match="no such layout"):
        readback.read(tmp_path / "absent.gds")


def test_a_garbled_layout_is_refused(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a stream file")
    with pytest.raises(ReadError):
        readback.read(path)


def test_a_unit_with_mixed_gates_reads_as_unknown():
    row = [finger(0, "ga"), finger(1, "gb"), finger(2, "vss", "vss", "vss"), finger(3, "vss", "vss", "vss")]
    assert readback.unit_pattern(row, {"ga": "A", "gb": "B"}) == "?D"


def test_an_unlettered_gate_reads_as_unknown():
    assert readback.unit_pattern([finger(0, "gc"), finger(1, "gc")], {"ga": "A"}) == "?"


def test_a_row_of_odd_length_is_refused():
    with pytest.raises(ReadError, match="not made of 2-finger units"):
        readback.unit_pattern([finger(0, "ga")], {"ga": "A"})


def test_a_centroid_of_no_fingers_is_refused():
    with pytest.raises(ReadError, match="no finger"):
        readback.centroid([finger(0, "ga")], "gb")


def test_the_centroid_weights_by_width():
    wide = Finger("nmos", 3.0, 0.0, 3.0, 0.5, "ga", "s", "d")
    assert readback.centroid([finger(0, "ga"), wide], "ga") == (2.25, 0.0)


def test_a_tie_ring_with_a_bar_across_encloses_two_regions():
    import klayout.db as kdb
    from russet import tech

    layout = kdb.Layout()
    top = layout.create_cell("ring")
    activ, psd = (layout.layer(*tech.layer(name)) for name in ("Activ", "pSD"))
    ring = kdb.Region(kdb.Box(0, 0, 10000, 5000)) - kdb.Region(kdb.Box(500, 500, 9500, 4500))
    ring += kdb.Region(kdb.Box(4750, 0, 5250, 5000))
    top.shapes(activ).insert(ring.merged())
    top.shapes(psd).insert(kdb.Box(-200, -200, 10200, 5200))
    enclosed = readback.tie_rings(layout, top, "ptap")
    assert sorted(region.bbox().left for region in enclosed) == [500, 5250]
    assert readback.tie_rings(layout, top, "ntap") == []


def diffusion_finger(x, source, drain, width=1.0):
    return Finger("nmos", x, 0.0, width, 0.5, "g", source, drain)


def test_drain_lettering_takes_whichever_diffusion_has_a_letter():
    row = [diffusion_finger(0, "vss", "d_ref"), diffusion_finger(1, "d_ref", "vss"),
           diffusion_finger(2, "d_tail", "vss"), diffusion_finger(3, "vss", "d_tail")]
    assert readback.unit_pattern(row, {"d_ref": "R", "d_tail": "A"}, terminal="drain") == "RA"


def test_a_finger_with_both_diffusions_lettered_reads_as_unknown():
    row = [diffusion_finger(0, "m1", "d1"), diffusion_finger(1, "d1", "m1")]
    assert readback.unit_pattern(row, {"m1": "A", "d1": "B"}, terminal="drain") == "?"


def test_a_unit_whose_drains_disagree_reads_as_unknown():
    row = [diffusion_finger(0, "vss", "d_ref"), diffusion_finger(1, "d_tail", "vss")]
    assert readback.unit_pattern(row, {"d_ref": "R", "d_tail": "A"}, terminal="drain") == "?"


def test_an_unknown_terminal_is_refused():
    with pytest.raises(ReadError, match="gate or drain"):
        readback.unit_pattern([finger(0, "ga"), finger(1, "ga")], {"ga": "A"}, terminal="bulk")


def test_the_centroid_by_drain_weights_by_width_and_takes_either_diffusion():
    found = [diffusion_finger(0.0, "vss", "d1"), diffusion_finger(3.0, "d1", "vss", width=3.0),
             diffusion_finger(9.0, "vss", "d2")]
    assert readback.centroid(found, "d1", "drain") == (2.25, 0.0)
    with pytest.raises(ReadError, match="no finger has its drain on d3"):
        readback.centroid(found, "d3", "drain")
