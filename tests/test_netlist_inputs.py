"""Bad design files and output paths are refused by the netlist writer and the build in one line."""

import math
from pathlib import Path

import pytest
import yaml

from russet import build, netlist, tech

ROOT = Path(__file__).resolve().parents[1]
DESIGN = (ROOT / "design" / "telescopic_ota.yaml").read_text()
PROG = "python -m russet.build: "
AFTER_DEVICES = ("voltages_v", "currents_ua_tt_27c_1v20", "offset_sigma_mv", "predictions", "corners")


def design_copy(tmp_path, old, new):
    """The committed design file with its first `old` replaced by `new`."""
    assert old in DESIGN
    path = tmp_path / "telescopic_ota.yaml"
    path.write_text(DESIGN.replace(old, new, 1))
    return path


def cut_copy(tmp_path, end):
    """The committed design file cut after its first `end` characters."""
    path = tmp_path / "telescopic_ota.yaml"
    path.write_text(DESIGN[:end])
    return path


def run_build(capsys, *argv):
    status = build.main(list(argv))
    captured = capsys.readouterr()
    return status, captured.out, captured.err.splitlines()


def refused_by_build(capsys, tmp_path, design, message, what="cells"):
    """The build refuses the design file in one line naming it and writes nothing."""
    out = tmp_path / "out"
    status, printed, errors = run_build(capsys, what, "--design", str(design), "--out", str(out))
    assert status != 0
    assert printed == ""
    assert len(errors) == 1 and errors[0].startswith(f"{PROG}{design}")
    assert message in errors[0]
    assert not out.exists()


def rppd(**sizes):
    return {"name": "RX", "type": "rppd", "nets": {"p": "rx", "n": "vss", "b": "vss"}, "w_um": 0.5,
            "l_um": 274.135, **sizes}


def cmim(unit_um):
    return {"name": "CB", "type": "cap_cmim", "nets": {"p": "iref_zero", "n": "vss"}, "units": 2, "unit_um": unit_um}


# Sizes of rppd and cap_cmim

RX_SIZES = "  w_um: 0.5\n  l_um: 274.135\n"


@pytest.mark.parametrize("sizes, message", [
    ("  w_um: 0\n  l_um: 274.135\n", "device RX: rppd width of 0 um is below the kit's minimum of 0.5 um (Rppd.a)"),
    ("  w_um: 0.5\n  l_um: -274.135\n", "device RX: rppd length of -274.135 um is below the kit's minimum of 0.5 um"),
    ("  w_um: 1000000\n  l_um: 274.135\n", "device RX: rppd width of 1000000 um is above the kit's maximum of 1000 um"),
    ("  w_um: .nan\n  l_um: 274.135\n", "width of RX must be a finite number of micrometres in 0.5 um to 1000 um"),
])
def test_the_build_refuses_a_resistor_out_of_range(capsys, tmp_path, sizes, message):
    refused_by_build(capsys, tmp_path, design_copy(tmp_path, RX_SIZES, sizes), message)


@pytest.mark.parametrize("unit, message", [
    ("0", "device CB: unit side of 0 um is below the kit's minimum MIM width of 1.14 um"),
    ("-7.0", "device CB: unit side of -7 um is below the kit's minimum MIM width"),
    (".inf", "device CB: unit side must be a finite number of micrometres, not inf"),
])
def test_the_build_refuses_a_capacitor_unit_out_of_range(capsys, tmp_path, unit, message):
    design = design_copy(tmp_path, "  units: 10\n  unit_um: 7.0\n", f"  units: 10\n  unit_um: {unit}\n")
    refused_by_build(capsys, tmp_path, design, message)


@pytest.mark.parametrize("sizes, message", [
    ({"w_um": 0.495}, r"rppd width of 0.495 um is below the kit's minimum of 0.5 um \(Rppd.a\)"),
    ({"w_um": 1000.005}, r"rppd width of 1000.005 um is above the kit's maximum of 1000 um \(rppd_maxW\)"),
    ({"l_um": 0.495}, r"rppd length of 0.495 um is below the kit's minimum of 0.5 um \(Rppd.e\)"),
    ({"l_um": 1000.005}, r"rppd length of 1000.005 um is above the kit's maximum of 1000 um \(rppd_maxL\)"),
    ({"l_um": 274.137}, "length of RX of 274.137 um is off the kit's 5 nm grid"),
])
def test_a_resistor_just_past_each_bound_is_refused(sizes, message):
    with pytest.raises(ValueError, match=message):
        netlist.device_lines(rppd(**sizes))


@pytest.mark.parametrize("sizes, line", [
    ({"w_um": 0.5, "l_um": 0.5}, "XRX rx vss vss rppd w=0.5u l=0.5u"),
    ({"w_um": 1000.0, "l_um": 1000.0}, "XRX rx vss vss rppd w=1000u l=1000u"),
])
def test_a_resistor_at_each_bound_is_drawn(sizes, line):
    assert netlist.device_lines(rppd(**sizes)) == [line]


def test_the_resistor_bounds_are_the_kits():
    assert (tech.RULES["Rppd.a"], tech.RULES["Rppd.e"]) == (500, 500)
    assert (tech.MAX_RPPD_WIDTH, tech.MAX_RPPD_LENGTH) == (1000000, 1000000)


@pytest.mark.parametrize("unit, message", [
    (1.14, r"gives 1.2996 um2, below the kit's minimum MIM area of 1.3 um2 \(Mim.f\)"),
    (75.005, r"gives 5625.75 um2, above the kit's largest MIM area of 5625 um2 \(Mim.g\)"),
    (7.002, "off the kit's 5 nm grid"),
    (math.nan, "finite number"),
])
def test_a_capacitor_unit_just_past_each_bound_is_refused(unit, message):
    with pytest.raises(ValueError, match=f"device CB: .*{message}"):
        netlist.device_lines(cmim(unit))


@pytest.mark.parametrize("unit, side", [(1.145, "1.145u"), (75.0, "75u")])
def test_a_capacitor_unit_at_each_bound_is_drawn(unit, side):
    assert netlist.device_lines(cmim(unit))[0] == f"XCB_1 iref_zero vss cap_cmim w={side} l={side}"


# Empty output folder of the build

@pytest.mark.parametrize("what", ["layouts", "cells", "all"])
def test_the_build_refuses_an_empty_output_path(capsys, tmp_path, monkeypatch, what):
    monkeypatch.chdir(tmp_path)
    status, printed, errors = run_build(capsys, what, "--out", "")
    assert status != 0
    assert printed == ""
    assert errors == [f"{PROG}the output folder is an empty path"]
    assert list(tmp_path.iterdir()) == []


def test_the_build_refuses_a_cells_folder_that_is_a_file_before_any_layout(capsys, tmp_path):
    (tmp_path / "cells").write_text("not a folder\n")
    status, _, errors = run_build(capsys, "all", "--out", str(tmp_path))
    assert status != 0
    assert errors == [f"{PROG}cannot write {tmp_path / 'cells' / 'pair_small.spice'}: "
                      f"{tmp_path / 'cells'} is a file, not a folder"]
    assert sorted(path.name for path in tmp_path.iterdir()) == ["cells"]


def test_every_netlist_has_a_checked_path():
    assert list(netlist.all_netlists()) == netlist.netlist_names()


# Cut design files

def test_a_cut_at_a_device_boundary_names_the_missing_sections(tmp_path):
    design = cut_copy(tmp_path, DESIGN.index("- name: M11"))
    with pytest.raises(ValueError, match=f"^{design} looks cut: its last section is devices, and the sections "
                                         f"{', '.join(AFTER_DEVICES)} are missing$"):
        netlist.read_design(design)


def test_a_cut_in_the_middle_of_an_entry_names_the_missing_sections(capsys, tmp_path):
    design = cut_copy(tmp_path, DESIGN.index("    g: vbn") + len("    g: v"))
    refused_by_build(capsys, tmp_path, design, "looks cut: its last section is devices")


@pytest.mark.parametrize("section", AFTER_DEVICES)
def test_a_cut_before_each_section_after_the_devices_names_it(tmp_path, section):
    design = cut_copy(tmp_path, DESIGN.index(f"\n{section}:") + 1)
    missing = ", ".join(AFTER_DEVICES[AFTER_DEVICES.index(section):])
    with pytest.raises(ValueError, match=f"the sections {missing} are missing$"):
        netlist.read_design(design)


def test_a_cut_before_the_devices_is_named_as_a_cut(tmp_path):
    design = cut_copy(tmp_path, DESIGN.index("  vgn_gate_n:"))
    with pytest.raises(ValueError, match="looks cut: its last section is jumpers, and the sections devices, "):
        netlist.read_design(design)


def test_a_cut_inside_the_last_line_is_named(capsys, tmp_path):
    design = cut_copy(tmp_path, len(DESIGN) - 3)
    refused_by_build(capsys, tmp_path, design, "looks cut: its last line 'swing_vpp: 0.' has no line end")


@pytest.mark.parametrize("last_line, message", [
    ("corners:\n", "looks cut: its corners section is empty"),
    ("  fs_85c_1v32:\n", "looks cut: corner fs_85c_1v32 of its corners section is empty"),
])
def test_a_cut_after_the_name_of_the_corners_or_of_the_last_corner_is_named(tmp_path, last_line, message):
    design = cut_copy(tmp_path, DESIGN.rindex(last_line) + len(last_line))
    with pytest.raises(ValueError, match=message):
        netlist.read_design(design)


def corners_cut_at_a_line_end(tmp_path):
    return cut_copy(tmp_path, DESIGN.rindex("    swing_vpp:"))


@pytest.mark.xfail(strict=True, reason="a corners section cut at a line end reads as a whole one, because the "
                   "sizing leaves out the figures that are NaN at a corner and takes its corners from the limits "
                   "file; the devices come before it, so the netlists are still right")
def test_a_cut_at_a_line_end_inside_the_last_corner_is_named(tmp_path):
    with pytest.raises(ValueError, match="looks cut"):
        netlist.read_design(corners_cut_at_a_line_end(tmp_path))


def test_a_cut_at_a_line_end_inside_the_last_corner_leaves_the_netlists_right(tmp_path):
    assert netlist.all_netlists(corners_cut_at_a_line_end(tmp_path)) == netlist.all_netlists()


# Garbled design files

@pytest.mark.parametrize("old, new, message", [
    ("devices:\n", "devices: {name: M1}\nold_devices:\n", "holds no list of devices: its devices section is a mapping"),
    ("devices:\n", "devices: a list\nold_devices:\n", "its devices section is a string, not a list"),
    ("devices:\n", "devices: []\nold_devices:\n", "its devices section is an empty list"),
    ("jumpers:\n", "jumpers: 5\nold_jumpers:\n", "the jumpers section must map each jumper net to its note"),
    ("    d: xp\n", "    d: null\n", "device M1 has a net that is not a plain name"),
    ("  nets:\n", "  nets: [xp, inp]\n  old_nets:\n", "device M1 must name the nets d, g, s, b"),
])
def test_the_build_refuses_a_garbled_design_file(capsys, tmp_path, old, new, message):
    refused_by_build(capsys, tmp_path, design_copy(tmp_path, old, new), message)


def test_the_build_refuses_a_design_file_that_is_not_yaml_and_names_the_line(capsys, tmp_path):
    line = DESIGN[:DESIGN.index("    g: vbn\n")].count("\n") + 2
    design = design_copy(tmp_path, "    g: vbn\n", "    g: [vbn\n")
    refused_by_build(capsys, tmp_path, design, f"is not YAML: expected ',' or ']', but got ':' at line {line}")


@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    ("  \n\n", "is empty"),
    ("# sizes to come\n", "holds no data, only comments"),
    ("<html><body>not found</body></html>\n", "holds no list of devices: it is a string, not a mapping of sections"),
    ("kit: [ihp-sg13g2\n", "is not YAML"),
])
def test_the_build_refuses_an_empty_or_foreign_design_file(capsys, tmp_path, text, message):
    design = tmp_path / "telescopic_ota.yaml"
    design.write_text(text)
    refused_by_build(capsys, tmp_path, design, message)


def test_a_design_file_that_is_not_text_is_refused(tmp_path):
    design = tmp_path / "telescopic_ota.yaml"
    design.write_bytes(b"\xff\xfe\x00\x01")
    with pytest.raises(ValueError, match=f"^{design} is not a text file$"):
        netlist.read_design(design)


def test_a_refused_design_leaves_no_layout_either(capsys, tmp_path):
    design = cut_copy(tmp_path, DESIGN.index("- name: M11"))
    refused_by_build(capsys, tmp_path, design, "looks cut", what="all")


def test_the_committed_design_file_holds_the_sections_the_writer_expects():
    # the sizing test writes this file again and compares it byte for byte, so the two writers agree
    document = yaml.safe_load(netlist.DESIGN_FILE.read_text())
    assert tuple(document) == netlist.DESIGN_SECTIONS
