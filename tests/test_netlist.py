"""Schematic netlists come from the catalogue and refuse what the layout refuses."""

import tomllib
from math import sqrt
from pathlib import Path

import pytest

from russet import cells, netlist

ROOT = Path(__file__).resolve().parents[1]


def test_each_device_holds_all_fingers_of_both_rows():
    text = netlist.pair_netlist("pair_ota", 5.0, 0.3, 8)
    assert "XMA da ga s vss sg13_lv_nmos w=160u l=0.3u ng=32" in text
    assert text.splitlines()[2] == ".subckt pair_ota ga gb da db s vss"


def test_committed_schematics_equal_the_generated_ones():
    for name, text in netlist.all_netlists().items():
        assert (ROOT / "cells" / f"{name}.spice").read_text() == text


@pytest.mark.parametrize("params", [
    {"width": 1.0, "length": 0.5, "units": 0},
    {"width": 1.0, "length": 0.302, "units": 2},
    {"width": 1.0, "length": 0.5, "units": 2, "kit": "nokit"},
])
def test_bad_parameters_are_refused(params):
    with pytest.raises(ValueError):
        netlist.pair_netlist("refused", **params)


def test_sigma_rows_are_the_pelgrom_figure_of_each_pair():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    rows = {row["name"]: row for row in config["spec"]}
    for name, prefix in (("pair_small", "pair_small"), ("pair_ota", "pair_ota")):
        params = cells.PAIRS[name]
        area = params["width"] * params["length"] * 2 * 2 * params["units"]
        pelgrom = sqrt(2) * 3.9 / sqrt(area)
        assert rows[f"{prefix}_vos_sigma"]["max"] == pytest.approx(1.2 * pelgrom, abs=0.01)
        assert rows[f"{prefix}_vos_sigma"]["max"] <= 1.2 * pelgrom
