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


# The telescopic OTA from its design file

def small_design(**changes):
    """A design file of three devices that touches every port, as plain data."""
    devices = [
        {"name": "M1", "type": "sg13_lv_nmos", "nets": {"d": "outp", "g": "inp", "s": "vss", "b": "vss"},
         "w_um": 20.0, "l_um": 0.2, "fingers": 2, "finger_um": 10.0},
        {"name": "M2", "type": "sg13_lv_pmos", "nets": {"d": "outp", "g": "vgp_gate_p", "s": "vdd", "b": "vdd"},
         "w_um": 4.0, "l_um": 0.13, "fingers": 2, "finger_um": 2.0},
        {"name": "RX", "type": "rppd", "nets": {"p": "vgp_p", "n": "vss", "b": "vss"}, "w_um": 0.5, "l_um": 10.005},
        {"name": "CC", "type": "cap_cmim", "nets": {"p": "outn", "n": "cmfb"}, "units": 2, "unit_um": 7.0},
    ]
    others = [{"name": f"T{index}", "type": "sg13_lv_nmos",
               "nets": {"d": port, "g": port, "s": "vss", "b": "vss"}, "l_um": 0.13, "fingers": 1, "finger_um": 1.0}
              for index, port in enumerate(("inn", "outn", "vcm", "vcmi", "iref", "phi1", "phi1_b", "phi2",
                                            "phi2_b", "cmfb", "vbp"))]
    document = {"jumpers": {"vgp_gate_p": "the cascode side of vgp_p"}, "devices": devices + others}
    document.update(changes)
    return document


def test_the_ota_is_one_line_per_device_and_unit_with_the_jumpers_joined():
    lines = netlist.ota_netlist(small_design()).splitlines()
    assert lines[2] == (".subckt telescopic_ota vdd vss inp inn outp outn vcm vcmi iref "
                        "phi1 phi1_b phi2 phi2_b cmfb vbp")
    assert "XM1 outp inp vss vss sg13_lv_nmos w=20u l=0.2u ng=2" in lines
    assert "XM2 outp vgp_p vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2" in lines
    assert "XRX vgp_p vss vss rppd w=0.5u l=10.005u" in lines
    assert ["XCC_1 outn cmfb cap_cmim w=7u l=7u", "XCC_2 outn cmfb cap_cmim w=7u l=7u"] == \
        [line for line in lines if line.startswith("XCC")]
    assert not any("vgp_gate_p" in line or " m=" in line for line in lines)


def test_the_committed_ota_holds_every_device_of_the_design_file():
    document = netlist.read_design()
    text = (ROOT / "cells" / "telescopic_ota.spice").read_text()
    names = {line.split()[0] for line in text.splitlines() if line.startswith("X")}
    for entry in document["devices"]:
        wanted = {f"X{entry['name']}_{unit}" for unit in range(1, entry["units"] + 1)} \
            if entry["type"] == "cap_cmim" else {f"X{entry['name']}"}
        assert wanted <= names, entry["name"]
    kinds = {[word for word in line.split() if "=" not in word][-1] for line in text.splitlines() if line.startswith("X")}
    assert kinds == {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}


def with_device(index, **changes):
    document = small_design()
    document["devices"][index] = dict(document["devices"][index], **changes)
    return document


@pytest.mark.parametrize("document, message", [
    (with_device(0, type="vsource"), "M1 is a 'vsource'; the cell holds only"),
    (with_device(0, type="capacitor"), "M1 is a 'capacitor'"),
    (with_device(0, nets={"d": "outp", "g": "inp", "s": "vss"}), "M1 must name the nets d, g, s, b"),
    (with_device(0, w_um=30.0), "w_um of 30.0 is not 2 fingers of 10 um"),
    (with_device(0, finger_um=0.2), "finger width of 0.2 um is below"),
    (with_device(0, l_um=0.12), "gate length of 0.12 um is below the kit's minimum"),
    (with_device(0, fingers=0), "fingers of M1 must be a whole number"),
    (with_device(0, fingers=201), "fingers of M1 must be a whole number from 1 to 200"),
    (with_device(0, l_um="0.2"), "M1 has no number l_um"),
    (with_device(2, l_um=10.002), "length of RX of 10.002 um is off the kit's 5 nm grid"),
    (with_device(3, units=0), "units of CC must be a whole number"),
    (with_device(1, name="M1"), "device names used twice: XM1"),
    (with_device(1, name="2M"), "a device needs a plain name"),
    (with_device(4, nets={"d": "inn", "g": "stray", "s": "vss", "b": "vss"}), "nets on one terminal only: stray"),
    (small_design(devices=small_design()["devices"][:-1]), "ports that no device uses: vbp"),
    (small_design(jumpers={"vgp_p2": "a jumper"}), "jumper net 'vgp_p2' is not named GATE_gate_SIDE"),
])
def test_the_ota_refuses_a_design_it_cannot_draw(document, message):
    with pytest.raises(ValueError, match=message):
        netlist.ota_netlist(document)


@pytest.mark.parametrize("text, message", [
    (None, "no design file"),
    ("devices: [unclosed", "is not YAML"),
    ("devices: []\n", "holds no list of devices"),
    ("- just a list\n", "holds no list of devices"),
])
def test_a_missing_or_garbled_design_file_is_refused(tmp_path, text, message):
    path = tmp_path / "telescopic_ota.yaml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ValueError, match=message):
        netlist.read_design(path)


# The probe variant

def test_the_probe_variant_brings_out_both_sides_of_every_jumper():
    lines = netlist.ota_netlist(small_design(), "telescopic_ota_probe", probe=True).splitlines()
    assert lines[2] == (".subckt telescopic_ota_probe vdd vss inp inn outp outn vcm vcmi iref "
                        "phi1 phi1_b phi2 phi2_b cmfb_net cmfb_gate vbp vgp_aux_p vgp_gate_p")
    assert "XM2 outp vgp_gate_p vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2" in lines
    assert "XRX vgp_aux_p vss vss rppd w=0.5u l=10.005u" in lines
    assert "XCC_1 outn cmfb_net cap_cmim w=7u l=7u" in lines
    assert "XT9 cmfb_net cmfb_gate vss vss sg13_lv_nmos w=1u l=0.13u ng=1" in lines


def test_the_probe_variant_differs_from_the_block_only_at_the_jumpers():
    document = netlist.read_design()
    block = netlist.ota_netlist(document).splitlines()[3:]
    probe = netlist.ota_netlist(document, "telescopic_ota_probe", probe=True).splitlines()[3:]
    rename = {"cmfb_net": "cmfb", "cmfb_gate": "cmfb", "vgn_aux_p": "vgn_p", "vgn_gate_p": "vgn_p",
              "vgn_aux_n": "vgn_n", "vgn_gate_n": "vgn_n", "vgp_aux_p": "vgp_p", "vgp_gate_p": "vgp_p",
              "vgp_aux_n": "vgp_n", "vgp_gate_n": "vgp_n"}
    joined = [" ".join(rename.get(word, word) for word in line.split()) for line in probe]
    assert joined == [line.replace("telescopic_ota", "telescopic_ota_probe") if line.startswith(".ends") else line
                      for line in block]
    changed = [line for line, other in zip(probe, block) if line != other and not line.startswith(".ends")]
    assert {line.split()[0] for line in changed} == {
        "XM3", "XM4", "XM7", "XM8", "XM5", "XM6", "XMPCP", "XMPCN", "XAN5", "XAN6", "XAN7", "XAN8", "XAN9", "XAN11",
        "XAP5", "XAP6", "XAP7", "XAP8", "XAP9", "XAP11",
        *(f"XMPC{side}R{copy}" for side in "PN" for copy in (1, 2, 3)),
        "XCCP_1", "XCCN_1", "XSP2BN", "XSP2BP", "XSN2BN", "XSN2BP"}


def test_the_cascode_gates_sit_on_the_cascode_side_of_their_jumpers():
    document = netlist.read_design()
    gates = {entry["name"]: entry["nets"].get("g") for entry in document["devices"]}
    assert [gates[name] for name in ("M3", "M4", "M7", "M8")] == ["vgn_gate_p", "vgn_gate_n", "vgp_gate_p", "vgp_gate_n"]


def test_a_probe_variant_without_a_gate_on_cmfb_is_refused():
    document = small_design()
    document["devices"] = [entry for entry in document["devices"] if entry["name"] != "T9"]
    document["devices"].append({"name": "T99", "type": "sg13_lv_nmos",
                                "nets": {"d": "cmfb", "g": "vss", "s": "vss", "b": "vss"},
                                "l_um": 0.13, "fingers": 1, "finger_um": 1.0})
    with pytest.raises(ValueError, match="ports that no device uses: cmfb_gate"):
        netlist.ota_netlist(document, "telescopic_ota_probe", probe=True)
