"""The stand-in of the OTA with one device per finger, its build and its sign-off configuration."""

import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from russet import netlist

ROOT = Path(__file__).resolve().parents[1]
STAND_IN = ROOT / "tests" / "cases" / "telescopic_ota_stand_in.toml"
MAIN = ROOT / "signoff" / "telescopic_ota.toml"
CELLS = ("telescopic_ota", "telescopic_ota_probe")
PROG = "python -m russet.build: "


def device(line):
    """A device line as its name, its nets and model, and its sizes as numbers (w and l in um)."""
    words = line.split()
    sizes = dict(word.split("=") for word in words[1:] if "=" in word)
    numbers = {key: float(value.removesuffix("u")) for key, value in sizes.items()}
    return words[0], [word for word in words[1:] if "=" not in word], numbers


def devices(text):
    return [line for line in text.splitlines() if line.startswith("X")]


# The committed design file

@pytest.mark.parametrize("cell", CELLS)
def test_the_stand_in_splits_every_device_of_several_fingers(cell):
    schematic = (ROOT / "cells" / f"{cell}.spice").read_text()
    stand_in = netlist.stand_in_netlists()[cell]
    assert len(devices(stand_in)) == 359

    # header, ports and end
    ports = netlist.ota_ports(netlist.read_design(), probe=cell.endswith("_probe"))
    assert stand_in.splitlines()[0] == schematic.splitlines()[0]
    assert stand_in.splitlines()[2] == schematic.splitlines()[2] == f".subckt {cell} {' '.join(ports)}"
    assert stand_in.splitlines()[-1] == schematic.splitlines()[-1] == f".ends {cell}"

    # each schematic device in order, as N single-finger lines or unchanged
    split = iter(devices(stand_in))
    for line in devices(schematic):
        name, nets, sizes = device(line)
        fingers = int(sizes.get("ng", 1))
        if fingers == 1:
            assert next(split) == line
            continue
        for finger in range(1, fingers + 1):
            part, part_nets, part_sizes = device(next(split))
            assert (part, part_nets) == (f"{name}_{finger}", nets)
            assert part_sizes == {"w": pytest.approx(sizes["w"] / fingers), "l": sizes["l"], "ng": 1}
    assert next(split, None) is None


# A small design

def small_design(*extra):
    """The given devices with one single-finger device on each port of the block."""
    ties = [{"name": f"T{index}", "type": "sg13_lv_nmos", "nets": {"d": port, "g": port, "s": "vss", "b": "vss"},
             "l_um": 0.13, "fingers": 1, "finger_um": 1.0} for index, port in enumerate(netlist.OTA_PORTS)]
    return {"devices": [*extra, *ties]}


M1 = {"name": "M1", "type": "sg13_lv_nmos", "nets": {"d": "outp", "g": "inp", "s": "vss", "b": "vss"},
      "w_um": 30.0, "l_um": 0.2, "fingers": 3, "finger_um": 10.0}


def test_a_device_of_three_fingers_becomes_three():
    document = small_design(M1)
    lines = devices(netlist.ota_netlist(document, split=True))
    assert lines[:3] == [f"XM1_{finger} outp inp vss vss sg13_lv_nmos w=10u l=0.2u ng=1" for finger in (1, 2, 3)]
    assert lines[3] == "XT0 vdd vdd vss vss sg13_lv_nmos w=1u l=0.13u ng=1"
    assert len(lines) == 3 + len(netlist.OTA_PORTS)
    assert devices(netlist.ota_netlist(document))[0] == "XM1 outp inp vss vss sg13_lv_nmos w=30u l=0.2u ng=3"


def test_a_split_name_that_another_device_holds_is_refused():
    document = small_design(dict(M1, w_um=20.0, fingers=2), dict(M1, name="M1_1", w_um=10.0, fingers=1))
    assert "XM1_1 outp inp vss vss sg13_lv_nmos w=10u l=0.2u ng=1" in netlist.ota_netlist(document)
    with pytest.raises(ValueError, match="device names used twice: XM1_1$"):
        netlist.ota_netlist(document, split=True)


# The build

def build_stand_in(*options):
    return subprocess.run([sys.executable, "-m", "russet.build", "stand-in", *options], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def files_in(folder):
    return sorted(path.relative_to(folder) for path in folder.rglob("*") if path.is_file())


def test_the_build_writes_the_two_stand_in_netlists_and_nothing_else(tmp_path):
    run = build_stand_in("--out", str(tmp_path / "out"))
    assert (run.returncode, run.stdout, run.stderr) == (0, "", "")
    assert files_in(tmp_path / "out") == [Path("stand_in") / f"{cell}.spice" for cell in CELLS]
    for cell, text in netlist.stand_in_netlists().items():
        assert (tmp_path / "out" / "stand_in" / f"{cell}.spice").read_text() == text


@pytest.mark.parametrize("problem, message", [
    ("missing", "no design file {design}; 'make sizing' writes it"),
    ("collision", "{design}: device names used twice: XMB1_1"),
], ids=["missing", "collision"])
def test_the_build_refuses_a_bad_design_file_and_writes_nothing(tmp_path, problem, message):
    design = tmp_path / "telescopic_ota.yaml"
    if problem == "collision":
        # MB2 is of one finger and MB1 of four, so MB2 renamed MB1_1 meets the first finger of MB1
        text = (ROOT / "design" / "telescopic_ota.yaml").read_text()
        assert "- name: MB2\n" in text
        design.write_text(text.replace("- name: MB2\n", "- name: MB1_1\n", 1))
    out = tmp_path / "out"
    run = build_stand_in("--design", str(design), "--out", str(out))
    assert (run.returncode, run.stdout) == (2, "")
    assert run.stderr.splitlines() == [PROG + message.format(design=design)]
    assert not out.exists()


def test_the_build_refuses_an_output_folder_under_a_file(tmp_path):
    blocker = tmp_path / "blocker"
    blocker.write_text("not a folder\n")
    out = blocker / "build"
    run = build_stand_in("--out", str(out))
    assert (run.returncode, run.stdout) == (2, "")
    assert run.stderr.splitlines() == [f"{PROG}cannot write {out}: {blocker} is a file, not a folder"]
    assert files_in(tmp_path) == [Path("blocker")]
    assert blocker.read_text() == "not a folder\n"


# The sign-off configuration

def test_the_stand_in_configuration_runs_the_main_benches_and_rows():
    stand_in = tomllib.loads(STAND_IN.read_text())
    main = tomllib.loads(MAIN.read_text())
    assert stand_in["include"] == main["include"] == "signoff/telescopic_ota.limits.toml"
    assert stand_in["bench"] == main["bench"]
    assert stand_in["spec"] == main["spec"]

    # the same cells, on the netlists that the build writes
    assert [cell["name"] for cell in stand_in["cell"]] == [cell["name"] for cell in main["cell"]] == list(CELLS)
    written = netlist.stand_in_netlists()
    for cell, main_cell in zip(stand_in["cell"], main["cell"]):
        assert cell == dict(main_cell, schematic=f"build/stand_in/{cell['name']}.spice")
        assert written[cell["name"]].splitlines()[2] == f".subckt {cell['name']} {cell['ports']}"


def test_signoff_accepts_the_stand_in_configuration():
    assert shutil.which("signoff"), "signoff is not on PATH"
    run = subprocess.run(["signoff", "validate", str(STAND_IN.relative_to(ROOT))], cwd=ROOT,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "are valid" in run.stdout


# The ac bench on the stand-in against the schematic, at the nominal corner

@pytest.fixture(scope="module")
def stand_in_ac(project, bench_figures):
    subprocess.run([sys.executable, "-m", "russet.build", "stand-in"], cwd=project, check=True, timeout=300)
    names = ["dc_gain_db", "ugbw_mhz"]
    figures = {"stand_in": bench_figures("tests/cases/telescopic_ota_stand_in.toml", "ac", "tt_27c_1v20", names,
                                         "--schematic")}
    log = project / "build/signoff/telescopic_ota.sim.ac/spec/ac/tt_27c_1v20/run.log"
    figures["log"] = log.read_text()
    figures["schematic"] = bench_figures("signoff/telescopic_ota.toml", "ac", "tt_27c_1v20", names, "--schematic")
    return figures


def test_the_stand_in_reaches_its_operating_points_without_stepping_the_sources(stand_in_ac):
    assert "Starting source stepping" not in stand_in_ac["log"]
    assert "Transient op started" not in stand_in_ac["log"]


@pytest.mark.parametrize("name, tolerance", [("dc_gain_db", 0.05), ("ugbw_mhz", 0.01 * 176.9)])
def test_the_stand_in_gives_the_gain_and_ugbw_of_the_schematic(stand_in_ac, name, tolerance):
    # every finger's own source and drain junctions add a little capacitance, so ugbw may fall a little
    assert stand_in_ac["stand_in"][name] == pytest.approx(stand_in_ac["schematic"][name], abs=tolerance)


SWING_MISS = ("on the stand-in at tt_m40c_1v32 the first point of each fine walk of the swing sweep, after the "
              "reset, fails dynamic and true gmin stepping and needs source stepping, although the coarse walks "
              "before it start from the same balance without stepping; an op before each walk or no reset does "
              "not help")


@pytest.mark.xfail(strict=True, reason=SWING_MISS)
def test_the_swing_bench_on_the_stand_in_needs_no_source_stepping_at_tt_m40c_1v32(project, bench_figures):
    subprocess.run([sys.executable, "-m", "russet.build", "stand-in"], cwd=project, check=True, timeout=300)
    bench_figures("tests/cases/telescopic_ota_stand_in.toml", "swing", "tt_m40c_1v32", ["swing_vpp"], "--schematic")
    log = project / "build/signoff/telescopic_ota.sim.swing/spec/swing/tt_m40c_1v32/run.log"
    assert "Starting source stepping" not in log.read_text()
