"""The ngspice runner refuses a missing kit and a failed run, and fills decks."""

import pytest

from russet import spice


def test_fill_writes_floats_to_six_digits_and_leaves_other_text():
    assert spice.fill("V1 a 0 {v} ; {name} {other}", {"v": 0.123456789, "name": "tail"}) == \
        "V1 a 0 0.123457 ; tail {other}"


def test_a_missing_kit_is_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="no ngspice set-up of the kit"):
        spice.run(tmp_path / "run", "title\n.end\n")


def test_a_deck_that_fails_raises_with_its_output(tmp_path):
    deck = "broken deck\nX1 a b no_such_subcircuit\n.control\nset num_threads=1\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="ngspice failed on"):
        spice.run(tmp_path, deck)
    assert (tmp_path / "deck.cir.out").is_file()


def test_a_deck_that_runs_returns_what_it_printed(tmp_path):
    deck = "divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nset num_threads=1\nop\necho \"half = $&v(b)\"\n.endc\n.end\n"
    assert "half = 0.5" in spice.run(tmp_path, deck)
