"""Technology facts that the templates rely on."""

import pytest

from russet import tech
from russet.units import to_nm


def test_every_layer_has_a_drawing_purpose_and_every_metal_a_pin_and_text():
    for name in tech.LAYERS:
        assert tech.layer(name)[1] == 0
    for name in tech.METALS:
        assert tech.layer(name, "pin")[0] == tech.layer(name)[0]
        assert tech.layer(name, "text")[1] == 25


def test_a_missing_purpose_is_refused():
    with pytest.raises(KeyError, match="Cont has no pin purpose"):
        tech.layer("Cont", "pin")


def test_gate_pitch_holds_a_contact_between_two_gates():
    assert tech.gate_pitch(130) - 130 == 2 * tech.RULES["Cnt.f"] + tech.RULES["Cnt.a"]


@pytest.mark.parametrize("value, nm", [(0.13, 130), (5.0, 5000), (0.305, 305)])
def test_lengths_on_the_grid_convert_to_nanometres(value, nm):
    assert to_nm(value, "length") == nm


@pytest.mark.parametrize("value", [0.1301, 0.302, "0.5", None, True])
def test_lengths_off_the_grid_or_not_numbers_are_refused(value):
    with pytest.raises(ValueError):
        to_nm(value, "length")


def test_routing_grids_join_adjacent_metals_only():
    with pytest.raises(ValueError, match="not adjacent"):
        tech.routing_grid("Metal1", "Metal3", (600, [0]), (600, [0]))
    assert set(tech.metal_grids()) == {"Metal1_Metal2", "Metal3_Metal2", "Metal3_Metal4", "Metal5_Metal4"}


def test_the_kit_check_names_the_refused_kit():
    with pytest.raises(ValueError, match="'nokit'"):
        tech.check_kit("nokit")
