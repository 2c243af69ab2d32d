"""The row and ring templates refuse what they cannot draw and share straps where nets agree."""

import pytest

from russet import templates


def test_consecutive_units_on_one_net_share_a_strap():
    geometry = templates.RowGeometry("nmos", 1000, 130, 2, ["a", "a", "b", "a"])
    assert geometry.strap_groups() == [("a", 0, 1), ("b", 2, 2), ("a", 3, 3)]


def test_contacts_are_centred_and_spaced_at_the_pitch():
    assert templates.contact_row(70, 930) == [160, 500, 840]


def test_a_span_too_short_for_a_contact_is_refused():
    with pytest.raises(ValueError, match="no contact fits"):
        templates.contact_row(0, 150)


@pytest.mark.parametrize("kind, strap, message", [
    ("nfet", "bottom", "nmos or pmos"),
    ("nmos", "left", "bottom or the top"),
])
def test_a_row_of_unknown_kind_or_strap_is_refused(kind, strap, message):
    with pytest.raises(ValueError, match=message):
        templates.RowGeometry(kind, 1000, 130, 2, ["a"], strap=strap)


@pytest.mark.parametrize("params, message", [
    ({"kind": "ptub", "inner": [[0, 0], [5000, 5000]]}, "ptap or ntap"),
    ({"kind": "ptap", "inner": [[0, 0], [200, 5000]]}, "at least Act.b"),
])
def test_a_ring_of_unknown_kind_or_too_small_is_refused(params, message):
    with pytest.raises(ValueError, match=message):
        templates.guard_ring.generate(name="ring", params=params)


def test_a_wider_pitch_centres_each_gate_between_its_contact_columns():
    geometry = templates.RowGeometry("nmos", 1000, 200, 2, ["a"], pitch=900)
    for finger in range(2):
        left_gap = geometry.gate_x(finger) - geometry.column_x(finger)
        right_gap = geometry.column_x(finger + 1) - geometry.gate_x(finger) - 200
        assert abs(left_gap - right_gap) <= 10


@pytest.mark.parametrize("pitch", [579, 582])
def test_a_pitch_below_the_gate_pitch_or_off_the_grid_is_refused(pitch):
    with pytest.raises(ValueError, match="least is 580 nm"):
        templates.RowGeometry("nmos", 1000, 200, 2, ["a"], pitch=pitch)
