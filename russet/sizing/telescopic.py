"""Sizing of the gain-boosted telescopic cascode OTA from the gm/Id tables.

The procedure follows the {P, V_EB} style: the current budget of each branch and the inversion level
(gm/Id) of each device are chosen, and the widths follow from the tables' current density. The
quarter-circuit equations of the architecture (section Sizing) then predict each row of the
specification at every corner of the limits file, and `check` refuses a design that breaks one of
the sizing rules. `python -m russet.sizing.telescopic` writes the sizes and predictions to
design/telescopic_ota.yaml.
"""

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

import yaml

from .. import export, tech
from . import gmid

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "telescopic_ota.limits.toml"
DESIGN_FILE = ROOT / "design" / "telescopic_ota.yaml"

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"

# Operating conditions of the benches
IREF_UA = 10.0
TAIL_RATIO = 22
LOAD_PF = 2.0             # each output sees the 1 pF load twice in differential mode
FEEDBACK_PF = 1.0         # loop bench feedback capacitor
CLOCK_NS = 10.0
SWING_HALF_V = 0.125      # 0.5 Vpp differential is 0.125 V each way at each output
SETTLE_CS_PF = 0.5        # settle bench: gain of two, sampling and feedback capacitor per side
SETTLE_CF_PF = 0.5
SETTLE_STEP_V = 0.5       # differential output step
SETTLE_ACCURACY = 1e-3
YIELD_OFFSET_MV = 6.0     # a mismatch sample passes with |offset| at most this

# Sizing rules
MOST_CURRENT_UA = 296.0
LEAST_PAIR_GM_ID = 20.0
LEAST_GM1_MS = 2.2
VCM_RANGE_V = (0.5, 0.6)
PMOS_CASCODE_L = (0.13, 0.3)
LEAST_NMOS_CASCODE_L = 0.3
GATE_MARGIN_V = 0.05
MOST_STARTUP_DRIVE_V = 0.25  # iref above vcmi, which the start-up follower sees as its gate drive
AUX_WINDOW = (0.8, 0.4)   # f_aux above 0.8 x ugbw, below 0.4 x the sensed node pole
MOST_LEAK_SHIFT_MV = 5.0
LEAST_GAIN_DB = 60.0
LEAST_CM_MARGIN_DEG = 60.0
LEAST_REFERENCE_MARGIN_DEG = 50.0

# Mismatch coefficients of the kit's models, per device
AVT_MV_UM = {NMOS: 3.9, PMOS: 2.2}

# The tables hold devices with source on bulk. A source above its bulk raises |Vgs| at a fixed current
# by about these fractions of Vsb (diode-connected devices of the OTA's sizes at 110 uA and tt_27c,
# Vsb of 0 V to 0.3 V); tests/test_sizing.py compares a cascode at its bias with ngspice.
BODY = {NMOS: 0.11, PMOS: 0.14}

# Parasitics that the tables do not hold, per um of width: the drain junction of a single finger and
# the gate-drain overlap, read from the kit's models in one-device runs at tt_27c.
JUNCTION_FF_UM = {NMOS: 0.36, PMOS: 0.33}
OVERLAP_FF_UM = {NMOS: 0.45, PMOS: 0.45}
WIRING_FF = 5.0           # each small internal node
OUTPUT_WIRING_FF = 30.0   # each output, to the capacitor array

# Grid of the tables
VDS_GRID = (0.1, 0.5)
FINGER_UM = 10.0
MIM_FF_UM2 = 1.5
MIM_FF_UM = 0.04

# rppd at 0.5 um width, from one-resistor runs of the kit's model at tt_27c: the sheet, and both heads
# together, which the model adds to every resistor whatever its length
RPPD_WIDTH_UM = 0.5
RPPD_OHM_SQ = 254.0
RPPD_HEADS_OHM = 140.0

# Area: each row with two dummies, a height of the finger plus straps and ring, and a factor for
# routing and guard rings between groups.
ROW_OVERHEAD_UM = 2.4
ROUTING_FACTOR = 2.0
CAP_ARRAY_FACTOR = 1.6    # dummy ring and spacing around the capacitor units


class SizingError(ValueError):
    """A design that breaks one or more sizing rules; the message lists each."""


# Specification

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: int

    @property
    def key(self):
        return gmid.corner_key(self.name)


# The corners that the predictions read by name
NAMED_CORNERS = ("tt_27c_1v20", "ff_85c_1v32")

# Rows predicted beside those of ROWS
OTHER_ROWS = ("offset.vos_mv", "yield.pass", "telescopic_ota.area_um2")

_SUPPLY = re.compile(r"_(\d)v(\d\d)$")


def _finite(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def _read_corner(path, entry):
    """One [[corner]] entry, refused unless its name agrees with its process, temperature and supply."""
    try:
        name, process, vdd, temp = (entry[key] for key in ("name", "process", "vdd", "temp"))
    except (KeyError, TypeError):
        raise SizingError(f"{path}: a corner without name, process, vdd and temp: {entry}") from None
    try:
        key = gmid.corner_key(name)
    except ValueError as error:
        raise SizingError(f"{path}: {error}") from None
    if not _finite(vdd) or vdd <= 0:
        raise SizingError(f"{path}: corner {name} has vdd = {vdd!r}, not a supply in volts above zero")
    if not _finite(temp) or not float(temp).is_integer():
        raise SizingError(f"{path}: corner {name} has temp = {temp!r}, not a whole number of degrees")
    temp = int(temp)
    if key != f"{process}_{'m' if temp < 0 else ''}{abs(temp)}c":
        raise SizingError(f"{path}: corner {name} has process {process!r} and temp {temp}, "
                          "which its name does not match")
    supply = _SUPPLY.search(name)
    if supply and not math.isclose(vdd, int(supply[1]) + int(supply[2]) / 100):
        raise SizingError(f"{path}: corner {name} has vdd = {vdd!r}, which its name does not match")
    return Corner(name, process, float(vdd), temp)


def _read_row(path, position, entry):
    """One [[spec]] row, refused unless it names its figure and holds one finite limit."""
    figure = entry.get("figure") if isinstance(entry, dict) else None
    if not isinstance(figure, str) or not figure:
        raise SizingError(f"{path}: [[spec]] row {position} names no figure")
    limits = [key for key in ("min", "max") if key in entry]
    if not limits:
        raise SizingError(f"{path}: the row of {figure} has no limit, neither min nor max")
    if len(limits) > 1:
        raise SizingError(f"{path}: the row of {figure} has both min and max, "
                          "but its prediction is held against one limit")
    value = entry[limits[0]]
    if not _finite(value):
        raise SizingError(f"{path}: the row of {figure} has {limits[0]} = {value!r}, not a finite number")
    return figure, entry


def read_spec(path=LIMITS):
    """The corners and rows of the limits file, refused whole before any sizing work.

    Every corner agrees with its name, every [[spec]] row holds one finite limit, each row that the
    sizing predicts is present, and the corners that the predictions read by name are there.
    """
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no limits file {path}")
    try:
        spec = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None
    except UnicodeDecodeError:
        raise SizingError(f"{path}: not UTF-8 text") from None
    except OSError as error:
        raise SizingError(f"{path}: cannot be read ({error.strerror})") from None

    # corners
    corners = []
    for entry in spec.get("corner", []):
        corner = _read_corner(path, entry)
        if any(known.name == corner.name for known in corners):
            raise SizingError(f"{path}: two corners named {corner.name}")
        corners.append(corner)
    if not corners:
        raise SizingError(f"{path}: no corners")
    names = [corner.name for corner in corners]
    missing = [name for name in NAMED_CORNERS if name not in names]
    if missing:
        raise SizingError(f"{path}: no corner {' or '.join(missing)}, which the predictions read by name")

    # rows
    entries = spec.get("spec", [])
    if not isinstance(entries, list):
        raise SizingError(f"{path}: spec is not a list of [[spec]] rows")
    rows = {}
    for position, entry in enumerate(entries, 1):
        figure, row = _read_row(path, position, entry)
        if figure in rows:
            raise SizingError(f"{path}: two [[spec]] rows of {figure}")
        rows[figure] = row
    missing = [figure for figure in (*(figure for figure, _, _ in ROWS), *OTHER_ROWS) if figure not in rows]
    if missing:
        raise SizingError(f"{path}: no [[spec]] row of {', '.join(missing)}, which the sizing predicts")

    # the corner of the mismatch samples
    row = rows["yield.pass"]
    named = row.get("corners", [])
    at = row.get("at", {})
    if not isinstance(named, list) or not all(isinstance(name, str) for name in named):
        raise SizingError(f"{path}: the row of yield.pass has corners = {named!r}, not a list of corner names")
    if not isinstance(at, dict) or not _finite(at.get("vdd", 0.0)):
        raise SizingError(f"{path}: the row of yield.pass has at = {at!r}, not a table with a vdd in volts")
    try:
        yield_corner(row, corners)
    except SizingError as error:
        raise SizingError(f"{path}: {error}") from None
    return corners, rows


# Devices

@dataclass
class Device:
    """One device of the schematic; resistors and capacitors use value instead of fingers."""
    name: str
    kind: str
    nets: dict
    role: str
    length: float = 0.0
    fingers: int = 0
    finger_width: float = 0.0
    current_ua: float = 0.0
    value: float = 0.0

    @property
    def width(self):
        return self.fingers * self.finger_width

    @property
    def area_um2(self):
        return self.width * self.length


@dataclass
class Choices:
    """The free parameters of the design: currents, inversion levels and lengths."""
    vcm: float = 0.58
    # input pair: length and gm/Id at the worst 85 C corner, in fingers of 10 um
    pair_length: float = 0.2
    pair_gm_id_85c: float = 21.0
    # tail: its unit finger carries 2.5 uA; 10 uA in the reference and 22 times that in the tail
    tail_length: float = 0.5
    tail_finger: float = 4.0
    # cascodes and sources: length and gm/Id at tt_27c
    nmos_cascode_length: float = 0.3
    nmos_cascode_gm_id: float = 15.0
    pmos_cascode_length: float = 0.13
    pmos_cascode_gm_id: float = 13.0
    source_length: float = 0.5
    source_finger: float = 2.0
    source_fingers_on_cmfb: int = 22
    # auxiliary amplifiers: tail units and device sizes
    aux_n_units: int = 3
    aux_p_units: int = 2
    aux_n_cmfb_units: int = 2
    aux_p_cmfb_units: float = 0.5
    aux_mirror_ratio: int = 1
    aux_n_input: tuple = (0.2, 3.0, 1)
    aux_p_input: tuple = (0.2, 2.0, 1)
    aux_nmos_mirror: tuple = (0.5, 1.0)
    aux_pmos_mirror: tuple = (0.2, 2.0)
    aux_load: tuple = (0.5, 2.0)
    aux_sense: tuple = (2.0, 0.5)
    # start-up follower of the bias: length and width of its one finger
    startup: tuple = (1.0, 0.5)
    # diode load of the follower to vbn, as a finger width at the tail's length
    follower_load_finger: float = 6.0
    # refresh reference of the CMFB: copies of the vbp branch, the units of the capacitor that couples
    # vbr onto their sinks, and the length and width of the switch that resets the sinks' gate
    refresh_copies: int = 3
    refresh_coupling_units: int = 2
    refresh_reset: tuple = (0.13, 0.5)
    # references
    replica_units: int = 1
    pair_replica_fingers: int = 1
    replica_finger_n: float = 2.0
    replica_finger_p: float = 1.0
    vt_target: float = 0.18
    x_target: float = 0.3
    y_drop_target: float = 0.21
    # damping of the reference loop: a resistor and cap_cmim units in series from iref to vss
    damping_units: int = 10
    damping_ohm: float = 37500.0
    # CMFB capacitors, in units of cap_cmim
    cap_unit_um: float = 7.0
    cc_units: int = 1
    cs_units: int = 2
    # transmission gates of each phase: length, fingers and finger width of each of their two devices
    switch_phase1: tuple = (0.13, 2, 8.0)
    switch_phase2: tuple = (0.13, 1, 6.0)


# Operating points from the tables

def _in_grid(vds, what):
    if vds < VDS_GRID[0]:
        raise SizingError(f"{what}: Vds of {vds * 1000:.0f} mV is below the tables' {VDS_GRID[0]} V, "
                          "so the device is out of saturation")
    return min(vds, VDS_GRID[1])


def at_density(tables, device, corner, length, vds, density, vsb=0.0, what="device"):
    """Figures of a device at a current density: gm_id, gm_gds, vdsat_mv, cgg_wl, ig_wl, vgs.

    Above the tables' top Vds the gate voltage is carried on along the table's own gm/gds, and vgs
    includes the rise from a source above the bulk.
    """
    grid_vds = _in_grid(vds, what)
    try:
        figures = {name: tables.lookup(device, corner, length, grid_vds, name, id_w=density)
                   for name in ("gm_id", "gm_gds", "vdsat_mv", "cgg_wl", "ig_wl", "vgs")}
    except ValueError as error:
        raise SizingError(f"{what}: {error}") from None
    figures["vgs"] -= (vds - grid_vds) / figures["gm_gds"]
    figures["vgs"] += BODY[device] * vsb
    figures["id_w"] = density
    return figures


def density_at(tables, device, corner, length, vds, vgs, vsb=0.0, what="device"):
    """Current density of a device at a gate voltage, carried on above the top Vds along gm/gds."""
    grid_vds = _in_grid(vds, what)
    gate = vgs - BODY[device] * vsb
    try:
        density = tables.lookup(device, corner, length, grid_vds, "id_w", vgs=gate)
        ratio = tables.lookup(device, corner, length, grid_vds, "gm_id", vgs=gate) / \
            tables.lookup(device, corner, length, grid_vds, "gm_gds", vgs=gate)
    except ValueError as error:
        raise SizingError(f"{what}: {error}") from None
    return density * (1 + ratio * (vds - grid_vds))


def diode(tables, device, corner, length, density, vsb=0.0, what="diode"):
    """A diode-connected device, whose Vds is its own Vgs."""
    vgs = 0.4
    for _ in range(30):
        figures = at_density(tables, device, corner, length, max(vgs, VDS_GRID[0]), density, vsb, what)
        if abs(figures["vgs"] - vgs) < 1e-6:
            break
        vgs = figures["vgs"]
    return figures


def fingers_for(current_ua, density, finger, multiple=1):
    """Whole fingers of a given width that carry a current at a density, rounded to a multiple."""
    count = current_ua / (density * finger)
    return max(multiple, multiple * round(count / multiple))


# The design

@dataclass
class Design:
    choices: Choices
    devices: dict = field(default_factory=dict)
    aux_style: str = ""
    aux_costs_ua: dict = field(default_factory=dict)
    resistor_ohm: float = 0.0
    cap_unit_ff: float = 0.0
    output_vds: dict = field(default_factory=dict)

    def add(self, device):
        self.devices[device.name] = device
        return device

    def __getitem__(self, name):
        return self.devices[name]


def unit_current(choices):
    """The current of one finger of the tail mirror (and of the PMOS mirrors matched to it)."""
    return IREF_UA / 4


def design(tables, choices=None):
    """Size every device of the OTA at tt_27c from the choices."""
    choices = choices or Choices()
    result = Design(choices)
    unit = unit_current(choices)
    nominal = "tt_27c"
    half = TAIL_RATIO * IREF_UA / 2

    # input pair: width from the lowest density at gm/Id = target over the 85 C corners
    hot = [f"{process}_85c" for process in gmid.PROCESSES]
    density, _ = min((tables.lookup(NMOS, corner, choices.pair_length, 0.15, "id_w",
                                    gm_id=choices.pair_gm_id_85c), corner) for corner in hot)
    pair_fingers = math.ceil(half / (density * FINGER_UM) / 4) * 4
    for name, gate, drain in (("M1", "inp", "xp"), ("M2", "inn", "xn")):
        result.add(Device(name, NMOS, {"d": drain, "g": gate, "s": "tail", "b": "vss"}, "input pair",
                          choices.pair_length, pair_fingers, FINGER_UM, half))

    # tail and its reference, 2.5 uA per finger
    tail_fingers = round(TAIL_RATIO * IREF_UA / unit)
    result.add(Device("M11", NMOS, {"d": "tail", "g": "vbn", "s": "vss", "b": "vss"}, "tail source",
                      choices.tail_length, tail_fingers, choices.tail_finger, TAIL_RATIO * IREF_UA))

    # cascodes and sources from their gm/Id at tt_27c
    d3 = tables.lookup(NMOS, nominal, choices.nmos_cascode_length, 0.2, "id_w", gm_id=choices.nmos_cascode_gm_id)
    n3 = fingers_for(half, d3, FINGER_UM)
    d7 = tables.lookup(PMOS, nominal, choices.pmos_cascode_length, 0.2, "id_w", gm_id=choices.pmos_cascode_gm_id)
    n7 = fingers_for(half, d7, FINGER_UM)
    # cascode gates on the cascode side of their jumpers, so that the boost probes break each loop
    for name, gate, source, drain in (("M3", "vgn_gate_p", "xp", "outn"), ("M4", "vgn_gate_n", "xn", "outp")):
        result.add(Device(name, NMOS, {"d": drain, "g": gate, "s": source, "b": "vss"}, "NMOS cascode",
                          choices.nmos_cascode_length, n3, FINGER_UM, half))
    for name, gate, source, drain in (("M7", "vgp_gate_p", "yp", "outn"), ("M8", "vgp_gate_n", "yn", "outp")):
        result.add(Device(name, PMOS, {"d": drain, "g": gate, "s": source, "b": "vdd"}, "PMOS cascode",
                          choices.pmos_cascode_length, n7, FINGER_UM, half))

    # PMOS sources in fingers that each carry the unit current, a share of them on cmfb
    source_fingers = round(half / unit)
    on_cmfb = choices.source_fingers_on_cmfb
    if not 1 <= on_cmfb <= source_fingers:
        raise SizingError(f"the PMOS sources hold {source_fingers} fingers each, so 1 to {source_fingers} "
                          f"can sit on cmfb, not {on_cmfb}")
    for name, fixed, node in (("M5", "M9", "yp"), ("M6", "M10", "yn")):
        result.add(Device(name, PMOS, {"d": node, "g": "cmfb", "s": "vdd", "b": "vdd"},
                          "PMOS source, share on cmfb", choices.source_length, on_cmfb,
                          choices.source_finger, unit * on_cmfb))
        if on_cmfb < source_fingers:
            result.add(Device(fixed, PMOS, {"d": node, "g": "vbp", "s": "vdd", "b": "vdd"},
                              "PMOS source, fixed share on vbp", choices.source_length,
                              source_fingers - on_cmfb, choices.source_finger, unit * (source_fingers - on_cmfb)))

    _size_bias(tables, result)
    _size_aux(tables, result)
    _size_damping(tables, result)
    _size_capacitors(result)
    return result


def _size_bias(tables, result):
    """The reference branch from iref, the replica that makes vcmi, and the X and Y references."""
    choices = result.choices
    unit = unit_current(choices)
    nominal = "tt_27c"
    m1, m3, m7 = result["M1"], result["M3"], result["M7"]
    nf = choices.tail_finger
    tail = {"length": choices.tail_length, "finger_width": nf}
    source = {"length": choices.source_length, "finger_width": choices.source_finger}

    # iref branch: pair replica over the tail reference, a follower from iref to vbn
    result.add(Device("MB2", NMOS, {"d": "iref", "g": "vcmi", "s": "tr", "b": "vss"},
                      "input pair replica, holds the tail reference at the tail's Vds", m1.length,
                      choices.pair_replica_fingers, FINGER_UM, IREF_UA))
    result.add(Device("MB1", NMOS, {"d": "tr", "g": "vbn", "s": "vss", "b": "vss"},
                      "tail reference", fingers=round(IREF_UA / unit), current_ua=IREF_UA, **tail))
    result.add(Device("MBF", NMOS, {"d": "vdd", "g": "iref", "s": "vbn", "b": "vss"},
                      "follower from iref to vbn", m1.length, 1, FINGER_UM, unit / 2))
    result.add(Device("MBS", NMOS, {"d": "vbn", "g": "vbn", "s": "vss", "b": "vss"},
                      "follower load", choices.tail_length, 1, choices.follower_load_finger,
                      unit * choices.follower_load_finger / choices.tail_finger))

    # vbp branch: PMOS source replica, PMOS cascode replica (its drain is vbp), cascoded NMOS sink
    result.add(Device("MPB", PMOS, {"d": "yr", "g": "vbp", "s": "vdd", "b": "vdd"},
                      "PMOS source replica; its drain is the Y reference", fingers=1, current_ua=unit, **source))
    # The cascode replica hangs on the PMOS cascode gates, half on each side, so that yr follows Y;
    # the sink's cascode runs at the pair's density, so that nb sits at the tail's voltage.
    for name, gate in (("MPCP", "vgp_gate_p"), ("MPCN", "vgp_gate_n")):
        result.add(Device(name, PMOS, {"d": "vbp", "g": gate, "s": "yr", "b": "vdd"},
                          "PMOS cascode replica, half on each cascode gate", m7.length, 1,
                          _finger(m7.width * unit / m7.current_ua / 2), unit / 2))
    result.add(Device("MNC", NMOS, {"d": "vbp", "g": "vcmi", "s": "nb", "b": "vss"},
                      "cascode of the vbp sink, at the pair's density", m1.length, 1,
                      _finger(m1.width * unit / m1.current_ua), unit))
    result.add(Device("MNB", NMOS, {"d": "nb", "g": "vbn", "s": "vss", "b": "vss"},
                      "vbp sink", fingers=1, current_ua=unit, **tail))
    _size_refresh(result)

    # cascode gate references: a cascode replica on a resistor, so that X and Y keep their distance
    # from the rails at every temperature; the resistors are set at tt_27c
    vdd = 1.2
    p3 = at_density(tables, NMOS, nominal, m3.length, choices.vcm - choices.x_target, m3.current_ua / m3.width,
                    vsb=choices.x_target, what="M3")
    p7 = at_density(tables, PMOS, nominal, m7.length, vdd - choices.y_drop_target - choices.vcm,
                    m7.current_ua / m7.width, vsb=choices.y_drop_target, what="M7")
    mnd = Device("MND", NMOS, {"d": "vgn_ref", "g": "vgn_ref", "s": "rx", "b": "vss"},
                 "NMOS cascode replica, makes the cascode gate reference", m3.length, 1,
                 choices.replica_finger_n, unit)
    mpd = Device("MPD", PMOS, {"d": "vpc_ref", "g": "vpc_ref", "s": "ry", "b": "vdd"},
                 "PMOS cascode replica, makes the cascode gate reference", m7.length, 1,
                 choices.replica_finger_p, unit)
    result.output_vds = {"n": choices.x_target + p3["vgs"], "p": choices.y_drop_target + p7["vgs"]}
    drop_x = _resistor_drop(tables, mnd, choices.x_target + p3["vgs"] - BODY[NMOS] * choices.x_target)
    drop_y = _resistor_drop(tables, mpd, choices.y_drop_target + p7["vgs"] - BODY[PMOS] * choices.y_drop_target)
    result.add(Device("MPN", PMOS, {"d": "vgn_ref", "g": "vbp", "s": "vdd", "b": "vdd"},
                      "source of the NMOS cascode gate reference", fingers=1, current_ua=unit, **source))
    result.add(mnd)
    result.add(Device("RX", "rppd", {"p": "rx", "n": "vss", "b": "vss"}, "sets X through the cascode replica",
                      value=round(drop_x / (unit * 1e-6), -2), current_ua=unit))
    result.add(Device("RY", "rppd", {"p": "vdd", "n": "ry", "b": "vss"}, "sets Y through the cascode replica",
                      value=round(drop_y / (unit * 1e-6), -2), current_ua=unit))
    result.add(mpd)
    result.add(Device("MNPC", NMOS, {"d": "vpc_ref", "g": "vcmi", "s": "np", "b": "vss"},
                      "cascode of the PMOS gate reference sink", m1.length, 1, FINGER_UM, unit))
    result.add(Device("MNP", NMOS, {"d": "np", "g": "vbn", "s": "vss", "b": "vss"},
                      "PMOS gate reference sink", fingers=1, current_ua=unit, **tail))

    # replica that makes vcmi: a pair replica on a resistor, fed from a PMOS source
    replica = unit * choices.replica_units
    result.add(Device("MPR", PMOS, {"d": "vcmi", "g": "vbp", "s": "vdd", "b": "vdd"},
                      "replica source", fingers=choices.replica_units, current_ua=replica, **source))
    result.add(Device("MR1", NMOS, {"d": "vcmi", "g": "vcmi", "s": "rt", "b": "vss"},
                      "input pair replica, makes vcmi", m1.length, 1, FINGER_UM, replica))
    result.resistor_ohm = choices.vt_target / (replica * 1e-6)
    result.add(Device("RT", "rppd", {"p": "rt", "n": "vss", "b": "vss"},
                      "sets the tail's Vds through the replica", value=round(result.resistor_ohm, -2),
                      current_ua=replica))

    # MNC's gate on vcmi and MPR's on vbp close a loop with a second state, in which vbp sits near vdd,
    # vcmi near vss and no branch conducts. There MB2 lets iref rise, and this follower then lifts vcmi.
    # In operation iref lies below vcmi plus a threshold at every corner, so the follower stays off.
    length, finger = choices.startup
    result.add(Device("MSU", NMOS, {"d": "vdd", "g": "iref", "s": "vcmi", "b": "vss"},
                      "start-up follower of the bias", length, 1, finger, 0.0))


def _size_refresh(result):
    """The refresh reference vbr of the CMFB: copies of the vbp branch, whose sinks a capacitor couples to vbr.

    The refresh capacitors take their charge from vbr in phase 1, so that their kick at start-up stays off
    vbp and the bias that hangs on it. Each copy is a separate instance of the vbp branch's devices, so
    that vbr sits at vbp. The sinks' gate vbg is reset to vbn in phase 2 and follows vbr through the
    coupling capacitor in phase 1, so a kick that lifts vbr turns the sinks harder on.
    """
    choices = result.choices
    if choices.refresh_copies < 1:
        raise SizingError(f"the refresh reference needs at least one copy of the vbp branch, "
                          f"not {choices.refresh_copies}")
    for index in range(1, choices.refresh_copies + 1):
        for name, nets in (("MPB", {"d": "yrr", "g": "vbr", "s": "vdd", "b": "vdd"}),
                           ("MPCP", {"d": "vbr", "g": "vgp_gate_p", "s": "yrr", "b": "vdd"}),
                           ("MPCN", {"d": "vbr", "g": "vgp_gate_n", "s": "yrr", "b": "vdd"}),
                           ("MNC", {"d": "vbr", "g": "vcmi", "s": "nbr", "b": "vss"}),
                           ("MNB", {"d": "nbr", "g": "vbg", "s": "vss", "b": "vss"})):
            original = result[name]
            result.add(Device(f"{name}R{index}", original.kind, nets, f"copy {index} of {name} for the refresh "
                              "reference", original.length, original.fingers, original.finger_width,
                              original.current_ua))
    length, finger = choices.refresh_reset
    result.add(Device("SRN", NMOS, {"d": "vbg", "g": "phi2", "s": "vbn", "b": "vss"},
                      "resets the refresh sinks' gate to vbn in phase 2", length, 1, finger, 0.0))


def _size_damping(tables, result):
    """The series resistor and capacitor that damp the reference loop from iref through MBF and MB1.

    MB1 answers a rise at iref through MB2, and MBF drives the tail's large gate on vbn, so the loop
    has an integrator at iref and a slow pole at vbn. The branch puts a zero near that pole.
    """
    choices = result.choices
    side = choices.cap_unit_um
    unit_ff = MIM_FF_UM2 * side * side + MIM_FF_UM * 4 * side

    # The zero sits at 5.7 MHz, where loop runs of the schematic at tt_27c_1v20 put the pole of vbn.
    # The tables put that pole at 11 MHz, and a zero there leaves the schematic 46 deg at ff_85c_1v32.
    result.add(Device("RB", "rppd", {"p": "iref", "n": "iref_zero", "b": "vss"},
                      "damping resistor of the reference loop", value=choices.damping_ohm))
    capacitor = Device("CB", "cap_cmim", {"p": "iref_zero", "n": "vss"}, "damping capacitor of the reference loop",
                       fingers=choices.damping_units, finger_width=side,
                       value=round(choices.damping_units * unit_ff, 1))
    result.add(capacitor)


def _resistor_drop(tables, device, gate):
    """The drop across a resistor under a diode-connected device whose gate must sit at a height."""
    drop = 0.0
    for _ in range(20):
        vgs = diode(tables, device.kind, "tt_27c", device.length, device.current_ua / device.width,
                    vsb=drop, what=device.name)["vgs"]
        drop = gate - vgs
    if drop <= 0:
        raise SizingError(f"{device.name} alone lifts its gate above {gate:.3f} V, so no resistor fits under it")
    return drop


def _finger(width):
    """A finger of at most 10 um on the 0.05 um grid, at least 0.5 um."""
    return min(FINGER_UM, max(0.5, round(width * 20) / 20))


def _size_aux(tables, result):
    """The auxiliary amplifiers, single-ended or fully differential, whichever costs less current."""
    choices = result.choices
    unit = unit_current(choices)
    ratio = choices.aux_mirror_ratio

    # current of each style for the same gm per output
    costs = {}
    for side, units in (("n", choices.aux_n_units), ("p", choices.aux_p_units)):
        tail = units * unit
        single = 2 * tail * (1 + ratio)
        cmfb_units = choices.aux_n_cmfb_units if side == "n" else choices.aux_p_cmfb_units
        differential = tail * (1 + ratio) + 2 * cmfb_units * unit
        costs[side] = {"single_ended": single, "fully_differential": differential}
    total_single = sum(cost["single_ended"] for cost in costs.values())
    total_differential = sum(cost["fully_differential"] for cost in costs.values())
    result.aux_costs_ua = {"four_single_ended": total_single, "two_fully_differential": total_differential}
    result.aux_style = "fully_differential" if total_differential < total_single else "single_ended"
    if result.aux_style != "fully_differential":
        raise SizingError("the single-ended auxiliary amplifiers cost less current with these choices; "
                          "the sizing writes only the fully differential style, so choose a mirror ratio "
                          "and CMFB current where it costs less")

    source = {"length": choices.source_length, "finger_width": choices.source_finger}
    tail_n = {"length": choices.tail_length, "finger_width": choices.tail_finger}
    sense = dict(zip(("length", "finger_width"), choices.aux_sense), fingers=1)
    cascode = {"length": result["M1"].length, "fingers": 1, "finger_width": FINGER_UM}
    add = result.add

    # mirrors and loads in fingers of half a unit, so that every ratio is a ratio of finger counts
    step = unit / 2

    def mirror(kind, current):
        length, finger = choices.aux_nmos_mirror if kind == NMOS else choices.aux_pmos_mirror
        return {"length": length, "finger_width": finger, "fingers": round(current / step), "current_ua": current}

    def load(current):
        length, finger = choices.aux_load
        return {"length": length, "finger_width": finger, "fingers": round(current / step), "current_ua": current}

    def output(kind, current, diode_current, vds):
        """An output mirror that carries its current at the cascode gate's height, with fewer fingers
        than its diode where that Vds makes each finger carry more."""
        sized = mirror(kind, current)
        length, finger = sized["length"], sized["finger_width"]
        density = diode_current / (round(diode_current / step) * finger)
        vgs = diode(tables, kind, "tt_27c", length, density, what=f"diode of the {kind} mirror")["vgs"]
        excess = density_at(tables, kind, "tt_27c", length, vds, vgs) / density_at(tables, kind, "tt_27c", length,
                                                                                  vgs, vgs)
        return dict(sized, fingers=max(1, round(current / step / excess)))

    for side, first, second, other in (("n", PMOS, NMOS, PMOS), ("p", NMOS, PMOS, NMOS)):
        prefix = "AN" if side == "n" else "AP"
        units = choices.aux_n_units if side == "n" else choices.aux_p_units
        cmfb_units = choices.aux_n_cmfb_units if side == "n" else choices.aux_p_cmfb_units
        tail, cmfb = units * unit, cmfb_units * unit
        out = ratio * tail / 2
        rail, ground = ("vdd", "vss") if side == "n" else ("vss", "vdd")
        sensed = ("xp", "xn") if side == "n" else ("yp", "yn")
        gates = ("vgn_n", "vgn_p") if side == "n" else ("vgp_n", "vgp_p")
        probe = ("vgn_gate_p", "vgn_gate_n") if side == "n" else ("vgp_gate_p", "vgp_gate_n")
        reference = "vgn_ref" if side == "n" else "vpc_ref"
        pair = dict(zip(("length", "finger_width", "fingers"), choices.aux_n_input if side == "n" else choices.aux_p_input))
        s_, a_, b_, cm = f"a{side}_s", f"a{side}_a", f"a{side}_b", f"a{side}_cm"

        # tail: a PMOS unit from vbp, or a cascoded NMOS unit from vbn
        if side == "n":
            add(Device("AN0", PMOS, {"d": s_, "g": "vbp", "s": "vdd", "b": "vdd"}, "tail",
                       fingers=units, current_ua=tail, **source))
        else:
            add(Device("AP0", NMOS, {"d": "ap_k", "g": "vbn", "s": "vss", "b": "vss"}, "tail",
                       fingers=units, current_ua=tail, **tail_n))
            add(Device("AP0C", NMOS, {"d": s_, "g": "vcmi", "s": "ap_k", "b": "vss"}, "cascode of the tail",
                       current_ua=tail, **cascode))
        body = (lambda node: node) if first == PMOS else (lambda node: "vss")
        add(Device(f"{prefix}1", first, {"d": a_, "g": sensed[0], "s": s_, "b": body(s_)},
                   f"input, senses {sensed[0]}", current_ua=tail / 2, **pair))
        add(Device(f"{prefix}2", first, {"d": b_, "g": sensed[1], "s": s_, "b": body(s_)},
                   f"input, senses {sensed[1]}", current_ua=tail / 2, **pair))
        add(Device(f"{prefix}3", second, {"d": a_, "g": a_, "s": ground, "b": ground}, "mirror diode",
                   **mirror(second, tail / 2)))
        add(Device(f"{prefix}4", second, {"d": b_, "g": b_, "s": ground, "b": ground}, "mirror diode",
                   **mirror(second, tail / 2)))
        direction = "up" if side == "n" else "down"
        sized = output(second, out, tail / 2, result.output_vds[side])
        add(Device(f"{prefix}5", second, {"d": gates[0], "g": a_, "s": ground, "b": ground},
                   f"output; {sensed[0]} rising pulls the other cascode gate {direction}", **sized))
        add(Device(f"{prefix}6", second, {"d": gates[1], "g": b_, "s": ground, "b": ground},
                   f"output; {sensed[1]} rising pulls the other cascode gate {direction}", **sized))
        add(Device(f"{prefix}7", other, {"d": gates[0], "g": cm, "s": rail, "b": rail}, "output load on the CMFB",
                   **load(out)))
        add(Device(f"{prefix}8", other, {"d": gates[1], "g": cm, "s": rail, "b": rail}, "output load on the CMFB",
                   **load(out)))

        # CMFB: two pairs compare each gate net, on the cascode side of its jumper, with the reference;
        # the reference halves feed the diode that biases the loads
        for name, gate, drain, node in ((f"{prefix}9", probe[0], rail, f"a{side}_c1"),
                                        (f"{prefix}10", reference, cm, f"a{side}_c1"),
                                        (f"{prefix}11", probe[1], rail, f"a{side}_c2"),
                                        (f"{prefix}12", reference, cm, f"a{side}_c2")):
            bulk = node if second == PMOS else "vss"
            add(Device(name, second, {"d": drain, "g": gate, "s": node, "b": bulk}, "CMFB sense",
                       current_ua=cmfb / 2, **sense))
        for name, node in ((f"{prefix}13", f"a{side}_c1"), (f"{prefix}14", f"a{side}_c2")):
            if side == "n":
                add(Device(name, NMOS, {"d": node + "_k", "g": "vbn", "s": "vss", "b": "vss"}, "CMFB tail",
                           fingers=cmfb_units, current_ua=cmfb, **tail_n))
                add(Device(name + "C", NMOS, {"d": node, "g": "vcmi", "s": node + "_k", "b": "vss"},
                           "cascode of the CMFB tail", current_ua=cmfb, **cascode))
            else:
                fingers, finger = _units(cmfb_units, choices.source_finger)
                add(Device(name, PMOS, {"d": node, "g": "vbp", "s": "vdd", "b": "vdd"}, "CMFB tail",
                           length=choices.source_length, fingers=fingers, finger_width=finger, current_ua=cmfb))
        add(Device(f"{prefix}15", other, {"d": cm, "g": cm, "s": rail, "b": rail}, "CMFB diode", **load(cmfb)))


def _units(units, finger):
    """Fingers and finger width of a mirror output of so many unit currents; below one unit the
    finger narrows, which the tables do not follow exactly."""
    if units >= 1:
        if units != int(units):
            raise SizingError(f"a mirror output of {units} units is neither whole nor below one unit")
        return int(units), finger
    return 1, _finger(units * finger)


def _size_capacitors(result):
    choices = result.choices
    side = choices.cap_unit_um
    result.cap_unit_ff = MIM_FF_UM2 * side * side + MIM_FF_UM * 4 * side
    roles = {"CC": "CMFB sense capacitor", "CS": "CMFB refresh capacitor: vcm and vbr in phase 1, across its Cc "
             "in phase 2", "CQ": "couples vbr onto the refresh sinks' gate"}
    for name, units, nets in (("CCP", choices.cc_units, {"p": "outp", "n": "cmfb"}),
                              ("CCN", choices.cc_units, {"p": "outn", "n": "cmfb"}),
                              ("CSP", choices.cs_units, {"p": "csp_top", "n": "csp_bottom"}),
                              ("CSN", choices.cs_units, {"p": "csn_top", "n": "csn_bottom"}),
                              ("CQ", choices.refresh_coupling_units, {"p": "vbr", "n": "vbg"})):
        result.add(Device(name, "cap_cmim", nets, roles[name[:2]], fingers=units, finger_width=side,
                          value=round(units * result.cap_unit_ff, 1)))

    # transmission gates: phase 1 charges Cs to vcm and vbr, phase 2 puts it across Cc
    for side, out in (("p", "outp"), ("n", "outn")):
        top, bottom = f"cs{side}_top", f"cs{side}_bottom"
        for phase, pairs in (("1", ((top, "vcm"), (bottom, "vbr"))), ("2", ((top, out), (bottom, "cmfb")))):
            length, fingers, finger = choices.switch_phase1 if phase == "1" else choices.switch_phase2
            for index, (first, second) in enumerate(pairs):
                name = f"S{side.upper()}{phase}{'TB'[index]}"
                result.add(Device(name + "N", NMOS, {"d": first, "g": f"phi{phase}", "s": second, "b": "vss"},
                                  f"switch of phase {phase}", length, fingers, finger, 0.0))
                result.add(Device(name + "P", PMOS, {"d": first, "g": f"phi{phase}_b", "s": second, "b": "vdd"},
                                  f"switch of phase {phase}", length, fingers, finger, 0.0))


# Predictions at one corner

def quarter_circuit_gain(gm1, go1, gm3, go3, aux_n, go5, gm7, go7, aux_p):
    """A0 = Gm / G with G = go1 go3 / (gm3 (1 + Aaux,n)) + go5 go7 / (gm7 (1 + Aaux,p)), in V/V."""
    conductance = go1 * go3 / (gm3 * (1 + aux_n)) + go5 * go7 / (gm7 * (1 + aux_p))
    return gm1 / conductance


def unity_gain_frequency(gm1, ceff):
    """GB = gm1 / (2 pi Ceff), in Hz."""
    return gm1 / (2 * math.pi * ceff)


def _positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise SizingError(f"{name} must be a finite number above zero, not {value!r}")


def cm_loop_margin(gm, couple, control, output, node_pole):
    """Phase margin in degrees and crossover in Hz of the CMFB loop in phase 2, one side of it.

    The sources on cmfb (gm) drive the output through the PMOS cascode, whose pole at Y is node_pole.
    The output holds the capacitance output to ground and returns to cmfb through Cc and Cs in
    parallel (couple), and control is this side's share of the capacitance on cmfb. The loop is taken
    as an integrator, since the output resistance puts its pole far below the crossover.
    """
    if gm == 0:
        raise SizingError("the CMFB loop has no gain on cmfb, so it never crosses 0 dB and has no margin")
    _positive(gm=gm, couple=couple, control=control, output=output, node_pole=node_pole)
    divider = couple / (couple + control)
    load = output + couple * control / (couple + control)
    unity = gm * divider / (2 * math.pi * load)

    # crossover with the pole at Y, from f^2 (1 + f^2 / fp^2) = unity^2
    crossover = node_pole * math.sqrt((math.sqrt(1 + 4 * (unity / node_pole) ** 2) - 1) / 2)
    return 90 - math.degrees(math.atan(crossover / node_pole)), crossover


CM_CASES = ("with the feedback network", "without the feedback network")


def lower_cm_margin(margins):
    """The lower of the CMFB margins of the two loop runs, and the run that sets it."""
    if set(margins) != set(CM_CASES):
        raise SizingError(f"the CMFB margin needs the two runs {', '.join(CM_CASES)}, "
                          f"not {', '.join(margins) or 'none'}")
    for case, value in margins.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise SizingError(f"the CMFB margin {case} is {value!r}, not a number")
    return worst(margins)


def settling_time(tau, step, slew_rate, accuracy=SETTLE_ACCURACY):
    """Time for an output step to settle within a fraction accuracy of itself, in seconds.

    The output slews until its error has fallen to slew_rate tau, where the one-pole slope no longer
    exceeds the slew rate, and settles on one pole with time constant tau from there. A step that
    never slews takes tau ln(1 / accuracy).
    """
    _positive(tau=tau, step=step, slew_rate=slew_rate, accuracy=accuracy)
    if accuracy >= 1:
        raise SizingError(f"the settling accuracy must be below 1, not {accuracy}")
    linear = slew_rate * tau
    if step <= linear:
        return tau * math.log(1 / accuracy)
    return (step - linear) / slew_rate + tau * math.log(linear / (accuracy * step))


def offset_yield(sigma_mv, mean_mv=0.0, bound_mv=YIELD_OFFSET_MV):
    """The share of a normal offset of a mean and sigma that lies within plus and minus the bound."""
    _positive(sigma_mv=sigma_mv, bound_mv=bound_mv)
    if not (isinstance(mean_mv, (int, float)) and math.isfinite(mean_mv)):
        raise SizingError(f"the mean offset must be a finite number, not {mean_mv!r}")

    def below(value):
        return 0.5 * (1 + math.erf((value - mean_mv) / (sigma_mv * math.sqrt(2))))

    return below(bound_mv) - below(-bound_mv)


@dataclass
class CornerResult:
    corner: Corner
    nodes: dict
    currents: dict
    figures: dict
    errors: list = field(default_factory=list)


def evaluate(tables, result, corner, vout_offset=0.0):
    """Node voltages, branch currents and small-signal figures of the sized design at one corner."""
    c, vdd = corner.key, corner.vdd
    ch = result.choices
    dev = result.devices
    unit = unit_current(ch)
    nodes, currents, figures = {}, {}, {}

    # references, solved by a few passes since each depends weakly on the others
    vcm = ch.vcm + vout_offset
    m1, m3, m7 = dev["M1"], dev["M3"], dev["M7"]
    mb1, mb2, mbf = dev["MB1"], dev["MB2"], dev["MBF"]
    mpb, mpd, mnd, mr1, mpr = dev["MPB"], dev["MPD"], dev["MND"], dev["MR1"], dev["MPR"]
    mpc_length = dev["MPCP"].length
    mpc_width = dev["MPCP"].width + dev["MPCN"].width
    v_t, x, y, tr, yr, vcmi, vbp = 0.15, 0.31, vdd - 0.2, 0.18, vdd - 0.2, 0.5, vdd - 0.45
    vgn_ref, v_iref = 0.75, 0.8
    shift_n = shift_p = 0.0
    half = TAIL_RATIO * IREF_UA / 2
    for _ in range(8):
        # tail reference and vbn
        vbn = at_density(tables, NMOS, c, mb1.length, tr, IREF_UA / mb1.width, what="MB1")["vgs"]

        def nmos_mirror(vds, name):
            return density_at(tables, NMOS, c, mb1.length, vds, vbn, what=name) / \
                density_at(tables, NMOS, c, mb1.length, tr, vbn, what="MB1")

        # PMOS reference: MPB carries the cascoded unit sink's current at the Vsd of the sources
        i_b = unit * nmos_mirror(tr, "MNB")
        vbp = vdd - at_density(tables, PMOS, c, mpb.length, vdd - yr, i_b / mpb.width, what="MPB")["vgs"]

        def pmos_mirror(vsd, name):
            return density_at(tables, PMOS, c, mpb.length, vsd, vdd - vbp, what=name) / \
                density_at(tables, PMOS, c, mpb.length, vdd - yr, vdd - vbp, what="MPB")

        # cascode gate references and the X and Y that the cascodes give under them
        i_p = unit * nmos_mirror(tr, "MNP")
        v_ry = i_p * 1e-6 * dev["RY"].value
        vpc_ref = vdd - v_ry - diode(tables, PMOS, c, mpd.length, i_p / mpd.width, vsb=v_ry, what="MPD")["vgs"]
        yr = vpc_ref + shift_p + at_density(tables, PMOS, c, mpc_length, yr - vbp, i_b / mpc_width,
                                            vsb=vdd - yr, what="MPCP")["vgs"]
        y = vpc_ref + shift_p + at_density(tables, PMOS, c, m7.length, y - vcm, half / m7.width,
                                 vsb=vdd - y, what="M7")["vgs"]
        i_n = unit * pmos_mirror(vdd - vgn_ref, "MPN")
        v_rx = i_n * 1e-6 * dev["RX"].value
        vgn_ref = v_rx + diode(tables, NMOS, c, mnd.length, i_n / mnd.width, vsb=v_rx, what="MND")["vgs"]
        x = vgn_ref + shift_n - at_density(tables, NMOS, c, m3.length, vcm - x, half / m3.width, vsb=x,
                                           what="M3")["vgs"]

        # replica: vcmi sits one pair Vgs above the resistor
        i_r = mpr.current_ua * pmos_mirror(vdd - vcmi, "MPR")
        v_rt = i_r * 1e-6 * dev["RT"].value
        vcmi = v_rt + diode(tables, NMOS, c, mr1.length, i_r / mr1.width, vsb=v_rt, what="MR1")["vgs"]

        # iref branch: follower to vbn, pair replica, tail reference
        i_f = dev["MBS"].current_ua * nmos_mirror(vbn, "MBS")
        v_iref = vbn + at_density(tables, NMOS, c, mbf.length, vdd - v_iref, i_f / mbf.width,
                                  vsb=vbn, what="MBF")["vgs"]
        tr = vcmi - at_density(tables, NMOS, c, mb2.length, v_iref - tr, IREF_UA / mb2.width,
                               vsb=tr, what="MB2")["vgs"]

        # main branch: the tail at the pair's source voltage
        i_tail = TAIL_RATIO * IREF_UA * nmos_mirror(v_t, "M11")
        half = i_tail / 2
        v_t = vcmi - at_density(tables, NMOS, c, m1.length, x - v_t, half / m1.width, vsb=v_t, what="M1")["vgs"]

        # the auxiliary amplifiers hold the cascode gates where their CMFB balances the output mirrors
        balance_n = _aux_balance(tables, corner, dev, "AN", vgn_ref,
                                 _aux_n_tail(tables, corner, dev, x, pmos_mirror)[0])
        balance_p = _aux_balance(tables, corner, dev, "AP", vpc_ref,
                                 _aux_p_tail(tables, corner, dev, y, nmos_mirror, tr)[0])
        shift_n, shift_p = balance_n["offset"], balance_p["offset"]

    nodes.update(vbn=vbn, vbp=vbp, vpc_ref=vpc_ref, yr=yr, vcmi=vcmi, rt=v_rt, vgn_ref=vgn_ref,
                 iref=v_iref, tr=tr, tail=v_t, x=x, y=y)

    # main devices at balance
    p1 = at_density(tables, NMOS, c, m1.length, x - v_t, half / m1.width, vsb=v_t, what="M1")
    gm1 = p1["gm_id"] * half * 1e-6
    go1 = gm1 / p1["gm_gds"]

    def cascodes(vout):
        p3 = at_density(tables, NMOS, c, m3.length, vout - x, half / m3.width, vsb=x, what="M3")
        p7 = at_density(tables, PMOS, c, m7.length, y - vout, half / m7.width, vsb=vdd - y, what="M7")
        return p3, p7

    # PMOS sources: the gate that carries half the tail at Y, against vbp
    m5 = [d for d in (dev.get("M5"), dev.get("M9")) if d]
    w5 = sum(d.width for d in m5)
    p5 = at_density(tables, PMOS, c, m5[0].length, vdd - y, half / w5, what="M5")
    go5 = p5["gm_id"] * half * 1e-6 / p5["gm_gds"]
    gm5 = p5["gm_id"] * half * 1e-6
    delta = (vdd - p5["vgs"]) - vbp
    share = dev["M5"].width / w5
    figures["cm_offset_mv"] = delta / share * 1000

    # auxiliary amplifiers at balance
    p3, p7 = cascodes(vcm)
    gate3 = x + p3["vgs"]
    gate7 = y - p7["vgs"]
    nodes.update(vgn=gate3, vgp=gate7)
    aux_n = _aux_n(tables, result, corner, x, gate3, balance_n, pmos_mirror, m3, p3, half)
    aux_p = _aux_p(tables, result, corner, y, gate7, balance_p, nmos_mirror, tr, m7, p7, half)
    figures.update({f"aux_n_{k}": v for k, v in aux_n.items()})
    figures.update({f"aux_p_{k}": v for k, v in aux_p.items()})

    def half_gain(offset):
        """The gain of one half with its output at vcm + offset, its aux gains held."""
        q3, q7 = cascodes(ch.vcm + offset)
        gm3 = q3["gm_id"] * half * 1e-6
        gm7 = q7["gm_id"] * half * 1e-6
        return quarter_circuit_gain(gm1, go1, gm3, gm3 / q3["gm_gds"], aux_n["gain"],
                                    go5, gm7, gm7 / q7["gm_gds"], aux_p["gain"])

    figures["gm1_ms"] = gm1 * 1e3
    figures["pair_gm_id"] = p1["gm_id"]
    figures["a0_db"] = 20 * math.log10(half_gain(vout_offset))

    # output and cascode node capacitances
    m3w, m7w = m3.width, m7.width
    cpar = (dev["CCP"].value + dev["CSP"].value + JUNCTION_FF_UM[NMOS] / 2 * m3w + JUNCTION_FF_UM[PMOS] / 2 * m7w
            + OVERLAP_FF_UM[NMOS] * m3w + OVERLAP_FF_UM[PMOS] * m7w + OUTPUT_WIRING_FF)
    figures["cpar_ff"] = cpar
    ceff = LOAD_PF * 1e-12 + cpar * 1e-15
    ugbw = unity_gain_frequency(gm1, ceff)
    figures["ugbw_mhz"] = ugbw / 1e6
    cgg1 = p1["cgg_wl"] * m1.width * m1.length * 1e-15
    beta = FEEDBACK_PF * 1e-12 / (FEEDBACK_PF * 1e-12 + cgg1)
    loop = beta * gm1 / (2 * math.pi * (ceff + (1 - beta) * FEEDBACK_PF * 1e-12))
    figures["loop_crossover_mhz"] = loop / 1e6
    figures["fp_x_mhz"] = aux_n["node_pole"] / 1e6
    figures["fp_y_mhz"] = aux_p["node_pole"] / 1e6
    figures["pm_deg"] = 90 - math.degrees(math.atan(loop / aux_n["node_pole"]))
    figures["f_aux_mhz"] = min(aux_n["f_unity"], aux_p["f_unity"]) / 1e6
    figures["boost_pm_deg"] = min(aux_n["pm_dm"], aux_n["pm_cm"], aux_p["pm_dm"], aux_p["pm_cm"])
    figures["aux_low_mhz"] = AUX_WINDOW[0] * ugbw / 1e6

    # CMFB loop in phase 2: the outputs see Cc and Cs in series with cmfb, and in one of the two runs
    # the feedback network too (1 pF to the opposite input, in series with that input's gate)
    couple = (dev["CCP"].value + dev["CSP"].value) * 1e-15
    fixed = cpar * 1e-15 - couple
    figures["cmfb_ff"] = _cmfb_capacitance(result, p5)
    control = figures["cmfb_ff"] * 1e-15 / 2
    network = FEEDBACK_PF * 1e-12 * cgg1 / (FEEDBACK_PF * 1e-12 + cgg1)
    gm_cmfb = gm5 * share
    loops = {case: cm_loop_margin(gm_cmfb, couple, control, fixed + extra, aux_p["node_pole"])
             for case, extra in zip(CM_CASES, (network, 0.0))}
    figures["cm_pm_with_network_deg"] = loops[CM_CASES[0]][0]
    figures["cm_pm_without_network_deg"] = loops[CM_CASES[1]][0]
    figures["cm_pm_deg"], case = lower_cm_margin({case: loop[0] for case, loop in loops.items()})
    figures["cm_crossover_mhz"] = loops[case][1] / 1e6

    # settle bench: gain of two; fully steered, the tail moves the differential output at I / C
    sample, feedback = SETTLE_CS_PF * 1e-12, SETTLE_CF_PF * 1e-12
    beta_settle = feedback / (sample + feedback + cgg1)
    c_settle = LOAD_PF * 1e-12 + cpar * 1e-15 + feedback * (sample + cgg1) / (sample + feedback + cgg1)
    tau = c_settle / (beta_settle * gm1)
    figures["settle_tau_ns"] = tau * 1e9
    figures["settle_ns"] = settling_time(tau, SETTLE_STEP_V, i_tail * 1e-6 / c_settle) * 1e9

    # currents drawn from vdd
    currents["iref"] = IREF_UA
    currents["tail"] = i_tail
    currents["follower"] = i_f
    currents["vbp_branch"] = i_b
    currents["refresh_branch"] = ch.refresh_copies * i_b
    currents["vgn_ref_branch"] = i_n
    currents["vpc_ref_branch"] = i_p
    currents["replica"] = i_r
    currents["aux_n"] = aux_n["current"]
    currents["aux_p"] = aux_p["current"]
    figures["total_current_ua"] = sum(currents.values())

    # gate leakage into cmfb
    m5c = dev["M5"]
    leak = 2 * p5["ig_wl"] * m5c.width * m5c.length * 1e-12
    figures["leak_pa"] = leak * 1e12
    figures["leak_shift_mv"] = leak * CLOCK_NS * 1e-9 / (2 * dev["CSP"].value * 1e-15) * 1000
    figures["cm_error_mv"] = abs(figures["cm_offset_mv"]) + figures["leak_shift_mv"]
    figures["gm5_ms"] = gm5 * 1e3

    reference = reference_loop_figures(tables, result, c)
    figures["reference_pm_deg"] = reference["margin_deg"]
    figures["reference_crossover_mhz"] = reference["crossover"] / 1e6

    def gates(offset):
        q3, q7 = cascodes(ch.vcm + offset)
        return x + q3["vgs"], y - q7["vgs"]

    result_corner = CornerResult(corner, nodes, currents, figures)
    result_corner.half_gain = half_gain
    result_corner.gates = gates
    return result_corner


def _aux_n_tail(tables, corner, dev, x, pmos_mirror):
    """Tail current of the X amplifier and its pair's source; the tail depends on that source."""
    c, vdd = corner.key, corner.vdd
    a0, a1 = dev["AN0"], dev["AN1"]
    tail = a0.current_ua
    for _ in range(4):
        p_in = at_density(tables, PMOS, c, a1.length, 0.3, tail / 2 / a1.width, what="AN1")
        source = x + p_in["vgs"]
        tail = a0.current_ua * pmos_mirror(vdd - source, "AN0")
    return tail, source


def _aux_p_tail(tables, corner, dev, y, nmos_mirror, tr):
    """Tail current of the Y amplifier and its pair's source."""
    c = corner.key
    a0, a1 = dev["AP0"], dev["AP1"]
    tail = a0.current_ua * nmos_mirror(tr, "AP0")
    p_in = at_density(tables, NMOS, c, a1.length, 0.3, tail / 2 / a1.width, vsb=0.4, what="AP1")
    source = y - p_in["vgs"]
    p_in = at_density(tables, NMOS, c, a1.length, 0.3, tail / 2 / a1.width, vsb=source, what="AP1")
    return tail, y - p_in["vgs"]


def _aux_balance(tables, corner, dev, prefix, reference, tail):
    """Where the CMFB of an auxiliary amplifier holds its output gates, and the output current there.

    The output mirror works at the gate's height rather than at its diode's Vds, and the load works
    at its own Vds rather than at that of the CMFB diode. The CMFB diode makes up what the two
    disagree by, which steers the sense pairs and moves the gates off the reference. The pairs are
    taken as exponential in their input difference, at their own gm/Id.
    """
    c, vdd = corner.key, corner.vdd
    diode_dev, out_dev, load, cm_diode, sense = (dev[f"{prefix}{index}"] for index in (3, 5, 7, 15, 9))
    mirror_kind, load_kind = diode_dev.kind, load.kind
    # a busier CMFB diode pulls the gates of the X amplifier down and those of the Y amplifier up
    below = prefix == "AN"
    p_d = diode(tables, mirror_kind, c, diode_dev.length, tail / 2 / diode_dev.width, what=diode_dev.name)
    at_diode = density_at(tables, mirror_kind, c, diode_dev.length, p_d["vgs"], p_d["vgs"], what=diode_dev.name)
    sense_tail = 2 * dev[f"{prefix}13"].current_ua
    p_s = at_density(tables, sense.kind, c, sense.length, 0.3, sense.current_ua / sense.width, what=sense.name)

    def state(gate):
        mirror_vds, load_vds = (gate, vdd - gate) if below else (vdd - gate, gate)
        out = tail / 2 * out_dev.width / diode_dev.width * density_at(
            tables, mirror_kind, c, out_dev.length, mirror_vds, p_d["vgs"], what=out_dev.name) / at_diode
        held = out * cm_diode.width / load.width
        for _ in range(3):
            vgs = diode(tables, load_kind, c, cm_diode.length, held / cm_diode.width, what=cm_diode.name)["vgs"]
            carried = load.width * density_at(tables, load_kind, c, load.length, load_vds, vgs, what=load.name)
            held *= out / carried
        return out, held / sense_tail

    def excess(gate):
        """Gate minus where the sense pairs put it; rises with the gate on either side."""
        _, share = state(gate)
        if share >= 1:
            return math.inf if below else -math.inf
        if share <= 0:
            return -math.inf if below else math.inf
        offset = math.log(share / (1 - share)) / p_s["gm_id"]
        return gate - (reference - offset if below else reference + offset)

    # the gates sit within a few hundred millivolts of the reference, and the grid ends 0.1 V from each rail
    low = max(VDS_GRID[0] + 0.001, reference - 0.3)
    high = min(vdd - VDS_GRID[0] - 0.001, reference + 0.3)
    if not excess(low) < 0 < excess(high):
        raise SizingError(f"the CMFB of {prefix} cannot hold its output gates within 0.3 V of {reference:.3f} V")
    for _ in range(15):
        middle = (low + high) / 2
        if excess(middle) > 0:
            high = middle
        else:
            low = middle
    gate = (low + high) / 2
    out, share = state(gate)
    return {"gate": gate, "offset": gate - reference, "out": out, "share": share, "diode": p_d}


def _aux_n(tables, result, corner, x, gate, balance, pmos_mirror, m3, p3, half):
    """The auxiliary amplifier of the NMOS cascodes: PMOS input at X, output on the cascode gates."""
    c, vdd = corner.key, corner.vdd
    dev = result.devices
    a1, a3, a5, a7 = dev["AN1"], dev["AN3"], dev["AN5"], dev["AN7"]

    tail, source = _aux_n_tail(tables, corner, dev, x, pmos_mirror)
    p3d = balance["diode"]
    p_in = at_density(tables, PMOS, c, a1.length, source - p3d["vgs"], tail / 2 / a1.width, what="AN1")
    gm_in = p_in["gm_id"] * tail / 2 * 1e-6
    out = balance["out"]
    ratio = out / (tail / 2)
    p5 = at_density(tables, NMOS, c, a5.length, gate, out / a5.width, what="AN5")
    p7 = at_density(tables, PMOS, c, a7.length, vdd - gate, out / a7.width, what="AN7")
    gds_out = out * 1e-6 * (p5["gm_id"] / p5["gm_gds"] + p7["gm_id"] / p7["gm_gds"])
    gain = ratio * gm_in / gds_out

    # load on the output and the sensed node
    c_out = (p3["cgg_wl"] * m3.width * m3.length + JUNCTION_FF_UM[NMOS] * a5.width
             + JUNCTION_FF_UM[PMOS] * a7.width + _cgg(tables, NMOS, c, dev["AN9"]) + WIRING_FF) * 1e-15
    f_unity = ratio * gm_in / (2 * math.pi * c_out)
    m1 = dev["M1"]
    c_x = (p3["cgg_wl"] * m3.width * m3.length + JUNCTION_FF_UM[NMOS] / 2 * (m1.width + m3.width)
           + OVERLAP_FF_UM[NMOS] * m1.width + _cgg(tables, PMOS, c, a1) + WIRING_FF) * 1e-15
    gm3 = p3["gm_id"] * half * 1e-6
    node_pole = gm3 / (2 * math.pi * c_x)
    gm_m = p3d["gm_id"] * tail / 2 * 1e-6
    c_m = (p3d["cgg_wl"] * (a3.width + a5.width) * a3.length + JUNCTION_FF_UM[PMOS] * a1.width
           + JUNCTION_FF_UM[NMOS] * a3.width + WIRING_FF) * 1e-15
    mirror_pole = gm_m / (2 * math.pi * c_m)
    pm_dm = 90 - math.degrees(math.atan(f_unity / node_pole) + math.atan(f_unity / mirror_pole))

    # common mode through the CMFB sense pairs and the diode
    cm = _aux_cm(tables, c, dev, "AN", NMOS, PMOS, c_out, node_pole)
    low = p5["vdsat_mv"] / 1000
    high = vdd - p7["vdsat_mv"] / 1000
    current = tail + 2 * out + 2 * dev["AN13"].current_ua
    return {"gain": gain, "f_unity": f_unity, "node_pole": node_pole, "mirror_pole": mirror_pole,
            "pm_dm": pm_dm, "pm_cm": cm["pm"], "f_cm": cm["f"], "range_low": low, "range_high": high,
            "current": current, "tail_ua": tail, "gm_in_us": gm_in * 1e6}


def _aux_p(tables, result, corner, y, gate, balance, nmos_mirror, tr, m7, p7, half):
    """The auxiliary amplifier of the PMOS cascodes: NMOS input at Y, output on the cascode gates."""
    c, vdd = corner.key, corner.vdd
    dev = result.devices
    a1, a3, a5, a7 = dev["AP1"], dev["AP3"], dev["AP5"], dev["AP7"]

    tail, source = _aux_p_tail(tables, corner, dev, y, nmos_mirror, tr)
    p3d = balance["diode"]
    p_in = at_density(tables, NMOS, c, a1.length, vdd - p3d["vgs"] - source, tail / 2 / a1.width,
                      vsb=source, what="AP1")
    gm_in = p_in["gm_id"] * tail / 2 * 1e-6
    out = balance["out"]
    ratio = out / (tail / 2)
    p5 = at_density(tables, PMOS, c, a5.length, vdd - gate, out / a5.width, what="AP5")
    p7o = at_density(tables, NMOS, c, a7.length, gate, out / a7.width, what="AP7")
    gds_out = out * 1e-6 * (p5["gm_id"] / p5["gm_gds"] + p7o["gm_id"] / p7o["gm_gds"])
    gain = ratio * gm_in / gds_out

    c_out = (p7["cgg_wl"] * m7.width * m7.length + JUNCTION_FF_UM[PMOS] * a5.width
             + JUNCTION_FF_UM[NMOS] * a7.width + _cgg(tables, PMOS, c, dev["AP9"]) + WIRING_FF) * 1e-15
    f_unity = ratio * gm_in / (2 * math.pi * c_out)
    w5 = sum(d.width for d in (dev.get("M5"), dev.get("M9")) if d)
    c_y = (p7["cgg_wl"] * m7.width * m7.length + JUNCTION_FF_UM[PMOS] / 2 * (w5 + m7.width)
           + OVERLAP_FF_UM[PMOS] * w5 + _cgg(tables, NMOS, c, a1) + WIRING_FF) * 1e-15
    gm7 = p7["gm_id"] * half * 1e-6
    node_pole = gm7 / (2 * math.pi * c_y)
    gm_m = p3d["gm_id"] * tail / 2 * 1e-6
    c_m = (p3d["cgg_wl"] * (a3.width + a5.width) * a3.length + JUNCTION_FF_UM[NMOS] * a1.width
           + JUNCTION_FF_UM[PMOS] * a3.width + WIRING_FF) * 1e-15
    mirror_pole = gm_m / (2 * math.pi * c_m)
    pm_dm = 90 - math.degrees(math.atan(f_unity / node_pole) + math.atan(f_unity / mirror_pole))

    cm = _aux_cm(tables, c, dev, "AP", PMOS, NMOS, c_out, node_pole)
    low = p7o["vdsat_mv"] / 1000
    high = vdd - p5["vdsat_mv"] / 1000
    current = tail + 2 * out + 2 * dev["AP13"].current_ua
    return {"gain": gain, "f_unity": f_unity, "node_pole": node_pole, "mirror_pole": mirror_pole,
            "pm_dm": pm_dm, "pm_cm": cm["pm"], "f_cm": cm["f"], "range_low": low, "range_high": high,
            "current": current, "tail_ua": tail, "gm_in_us": gm_in * 1e6}


def _aux_cm(tables, c, dev, prefix, sense_kind, diode_kind, c_out, node_pole):
    """The common-mode loop of a fully differential auxiliary amplifier through its CMFB."""
    sense, cm_diode, load = dev[f"{prefix}9"], dev[f"{prefix}15"], dev[f"{prefix}7"]
    p_s = at_density(tables, sense_kind, c, sense.length, 0.3, sense.current_ua / sense.width, what=sense.name)
    gm_s = p_s["gm_id"] * sense.current_ua * 1e-6
    ratio = load.current_ua / cm_diode.current_ua
    f = 2 * gm_s * ratio / (2 * math.pi * c_out)
    p_d = diode(tables, diode_kind, c, cm_diode.length, cm_diode.current_ua / cm_diode.width, what=cm_diode.name)
    gm_d = p_d["gm_id"] * cm_diode.current_ua * 1e-6
    c_d = (p_d["cgg_wl"] * (cm_diode.width + 2 * load.width) * cm_diode.length
           + JUNCTION_FF_UM[sense_kind] * 2 * sense.width + WIRING_FF) * 1e-15
    pole = gm_d / (2 * math.pi * c_d)
    pm = 90 - math.degrees(math.atan(f / node_pole) + math.atan(f / pole))
    return {"f": f, "pm": pm}


def _cgg(tables, kind, corner, device):
    figures = at_density(tables, kind, corner, device.length, 0.3, device.current_ua / device.width,
                         what=device.name)
    return figures["cgg_wl"] * device.width * device.length


def reference_loop_figures(tables, result, corner):
    """The reference loop at a corner: the pole at vbn, the crossover (both in Hz) and the margin in degrees.

    A rise at iref lifts vbn through the follower MBF, which its diode load MBS shares, and MB1 then
    draws more through the cascode MB2 out of iref. Nothing but the damping branch loads iref, so
    the loop is an integrator there with the pole of vbn behind it.
    """
    dev = result.devices
    mb1, mb2, mbf, mbs = dev["MB1"], dev["MB2"], dev["MBF"], dev["MBS"]

    def gm(device, current, vds=0.3):
        figures = at_density(tables, device.kind, corner, device.length, vds, current / device.width, what=device.name)
        return figures["gm_id"] * current * 1e-6

    g_reference = gm(mb1, IREF_UA, 0.18)
    g_cascode = gm(mb2, IREF_UA)
    g_follower = gm(mbf, mbf.current_ua)
    g_load = diode(tables, NMOS, corner, mbs.length, mbs.current_ua / mbs.width, what="MBS")["gm_id"] \
        * mbs.current_ua * 1e-6
    c_vbn = (sum(_cgg(tables, d.kind, corner, d) for d in dev.values() if d.nets.get("g") == "vbn")
             + JUNCTION_FF_UM[NMOS] * (mbf.width + mbs.width) + WIRING_FF) * 1e-15
    c_tr = (JUNCTION_FF_UM[NMOS] * (mb1.width + mb2.width) + WIRING_FF) * 1e-15
    c_iref = (OVERLAP_FF_UM[NMOS] * (mbf.width + mb2.width) + JUNCTION_FF_UM[NMOS] * mb2.width
              + WIRING_FF) * 1e-15
    resistor, capacitor = dev["RB"].value, dev["CB"].value * 1e-15

    def loop(frequency):
        s = 2j * math.pi * frequency
        iref = 1 / (s * c_iref + 1 / (resistor + 1 / (s * capacitor)))
        return g_reference * g_follower / (g_follower + g_load + s * c_vbn) * iref / (1 + s * c_tr / g_cascode)

    crossover = reference_crossover(loop)
    gain = loop(crossover)
    return {"vbn_pole": (g_follower + g_load) / (2 * math.pi * c_vbn), "crossover": crossover,
            "margin_deg": 180 + math.degrees(math.atan2(gain.imag, gain.real))}


def reference_crossover(loop, low=1e4, high=1e11):
    """Where the gain of a loop, given as a function of frequency, last falls through 1."""
    points = [low * (high / low) ** (index / 400) for index in range(401)]
    falls = [index for index in range(400) if abs(loop(points[index])) >= 1 > abs(loop(points[index + 1]))]
    if not falls:
        raise SizingError("the reference loop never crosses unity gain, so it has no margin")
    below, above = points[falls[-1]], points[falls[-1] + 1]
    for _ in range(40):
        middle = math.sqrt(below * above)
        if abs(loop(middle)) >= 1:
            below = middle
        else:
            above = middle
    return math.sqrt(below * above)


# Nets that form cmfb in phase 2: the control node and the bottom plates of the two Cs
CMFB_NETS = ("cmfb", "csp_bottom", "csn_bottom")


def _cmfb_capacitance(result, sources):
    """The capacitance on cmfb in phase 2 in fF: the gates of the PMOS sources at their bias (sources),
    any capacitor from cmfb to a rail, the switch junctions and the wiring of each side."""
    total = 2 * WIRING_FF
    for device in result.devices.values():
        if device.nets.get("g") == "cmfb":
            total += sources["cgg_wl"] * device.width * device.length
        if device.kind in (NMOS, PMOS):
            total += JUNCTION_FF_UM[device.kind] * device.width * sum(
                device.nets[end] in CMFB_NETS for end in ("d", "s"))
        elif device.kind == "cap_cmim" and "cmfb" in device.nets.values() and \
                set(device.nets.values()) & {"vdd", "vss"}:
            total += device.value
    return total


# Swing at one corner

def swing(result_corner, step=0.005, most=0.3):
    """The differential gain at each output offset and the span where it stays at or above 60 dB.

    The CMFB holds the outputs opposite, so at an offset d one half sits at vcm + d and the other at
    vcm - d, and the differential gain is 2 Aa Ab / (Aa + Ab) of the two halves' gains. The span ends
    where the gain falls below the bound or a cascode leaves the tables' Vds grid.
    """
    gain = result_corner.half_gain
    limit = 10 ** (LEAST_GAIN_DB / 20)
    reached = 0.0
    for index in range(1, round(most / step) + 1):
        offset = index * step
        try:
            high, low = gain(offset), gain(-offset)
        except SizingError:
            break
        if harmonic(high, low) < limit:
            break
        reached = offset
    return 4 * reached


def harmonic(first, second):
    """The differential gain of two halves held opposite: 2 Aa Ab / (Aa + Ab)."""
    if first <= 0 or second <= 0:
        raise SizingError(f"half-circuit gains must be above zero, not {first} and {second}")
    return 2 * first * second / (first + second)


def edge_gain_db(result_corner, offset=SWING_HALF_V):
    """The differential gain in dB with the outputs at vcm + offset and vcm - offset, both ways round."""
    gain = result_corner.half_gain
    up = harmonic(gain(offset), gain(-offset))
    down = harmonic(gain(-offset), gain(offset))
    return 20 * math.log10(min(up, down))


# Rules and predictions over the corners

def worst(values, pick=min):
    """The least (or greatest) value of {corner: value} and its corner; the earlier corner wins a tie."""
    if not values:
        raise SizingError("no corners to compare")
    best = pick(values.values())
    return best, next(corner for corner, value in values.items() if value == best)


def rule_errors(choices, results):
    """Every sizing rule that the design breaks, one message each; results map corner name to CornerResult."""
    errors = [error for r in results.values() for error in r.errors]

    # inputs of the design
    if not VCM_RANGE_V[0] <= choices.vcm <= VCM_RANGE_V[1]:
        errors.append(f"vcm of {choices.vcm} V is outside {VCM_RANGE_V[0]} V to {VCM_RANGE_V[1]} V")
    if not PMOS_CASCODE_L[0] <= choices.pmos_cascode_length <= PMOS_CASCODE_L[1]:
        errors.append(f"PMOS cascode L of {choices.pmos_cascode_length} um is outside "
                      f"{PMOS_CASCODE_L[0]} um to {PMOS_CASCODE_L[1]} um")
    if choices.nmos_cascode_length < LEAST_NMOS_CASCODE_L:
        errors.append(f"NMOS cascode L of {choices.nmos_cascode_length} um is below {LEAST_NMOS_CASCODE_L} um")

    # current budget at the fast hot high corner
    budget = [r for r in results.values() if r.corner.name == "ff_85c_1v32"]
    if not budget:
        errors.append("the corner ff_85c_1v32, where the current budget closes, was not evaluated")
    for r in budget:
        if r.figures["total_current_ua"] > MOST_CURRENT_UA:
            errors.append(f"total current of {r.figures['total_current_ua']:.1f} uA at ff_85c_1v32 is above "
                          f"{MOST_CURRENT_UA:g} uA")

    # the pair at every 85 C corner with that corner's tail current
    hot = {name: r for name, r in results.items() if r.corner.temp == 85}
    if not hot:
        errors.append("no 85 C corner was evaluated")
    for name, r in hot.items():
        if r.figures["pair_gm_id"] < LEAST_PAIR_GM_ID:
            errors.append(f"pair gm/Id of {r.figures['pair_gm_id']:.2f} at {name} is below {LEAST_PAIR_GM_ID:g}")
        if r.figures["gm1_ms"] < LEAST_GM1_MS:
            errors.append(f"gm1 of {r.figures['gm1_ms']:.3f} mS at {name} is below {LEAST_GM1_MS:g} mS")

    # cascode gates inside the auxiliary amplifiers' output range at 1.08 V
    low_supply = {name: r for name, r in results.items() if math.isclose(r.corner.vdd, 1.08)}
    if not low_supply:
        errors.append("no 1.08 V corner was evaluated")
    for name, r in low_supply.items():
        for side, gate in (("n", "vgn"), ("p", "vgp")):
            for key in (gate, gate + "_high", gate + "_low"):
                if key not in r.nodes:
                    continue
                value = r.nodes[key]
                low = r.figures[f"aux_{side}_range_low"] + GATE_MARGIN_V
                high = r.figures[f"aux_{side}_range_high"] - GATE_MARGIN_V
                if not low <= value <= high:
                    errors.append(f"cascode gate {key} at {value:.3f} V at {name} is not {GATE_MARGIN_V * 1000:.0f} mV "
                                  f"inside its amplifier's range ({low - GATE_MARGIN_V:.3f} V to "
                                  f"{high + GATE_MARGIN_V:.3f} V)")

    # each auxiliary amplifier's unity-gain frequency inside its window
    for name, r in results.items():
        f = r.figures
        for side, node in (("n", "X"), ("p", "Y")):
            unity = f[f"aux_{side}_f_unity"]
            low = AUX_WINDOW[0] * f["ugbw_mhz"] * 1e6
            high = AUX_WINDOW[1] * f[f"aux_{side}_node_pole"]
            if unity <= low:
                errors.append(f"f_aux of the {node} amplifier, {unity / 1e6:.1f} MHz at {name}, is not above "
                              f"0.8 x ugbw = {low / 1e6:.1f} MHz")
            if unity >= high:
                errors.append(f"f_aux of the {node} amplifier, {unity / 1e6:.1f} MHz at {name}, is not below "
                              f"0.4 x the {node} pole = {high / 1e6:.1f} MHz")

    # CMFB loop margin at every corner, the lower of the two loop runs
    for name, r in results.items():
        margin = r.figures["cm_pm_deg"]
        if not margin >= LEAST_CM_MARGIN_DEG:
            errors.append(f"CMFB loop margin of {margin:.2f} deg at {name} is below {LEAST_CM_MARGIN_DEG:g} deg")

    # the reference loop from iref through MBF and MB1 at every corner
    for name, r in results.items():
        margin = r.figures["reference_pm_deg"]
        if not margin >= LEAST_REFERENCE_MARGIN_DEG:
            errors.append(f"reference loop margin of {margin:.2f} deg at {name} is below "
                          f"{LEAST_REFERENCE_MARGIN_DEG:g} deg")

    # the start-up follower of the bias stays off at every corner
    for name, r in results.items():
        drive = r.nodes["iref"] - r.nodes["vcmi"]
        if not drive <= MOST_STARTUP_DRIVE_V:
            errors.append(f"iref lies {drive * 1000:.0f} mV above vcmi at {name}, more than "
                          f"{MOST_STARTUP_DRIVE_V * 1000:.0f} mV, so the start-up follower conducts")

    # leakage shift of the CMFB at the fast hot high corner
    for r in budget:
        if r.figures["leak_shift_mv"] >= MOST_LEAK_SHIFT_MV:
            errors.append(f"CMFB shift from gate leakage of {r.figures['leak_shift_mv']:.3f} mV at ff_85c_1v32 "
                          f"is not under {MOST_LEAK_SHIFT_MV:g} mV")
    return errors


def check(choices, results):
    """Refuse a design that breaks a sizing rule, naming every rule it breaks."""
    errors = rule_errors(choices, results)
    if errors:
        raise SizingError("the design breaks the sizing rules:\n  " + "\n  ".join(errors))


def evaluate_all(tables, result, corners):
    """Each corner's operating point, with the gates at both swing edges and the swing."""
    results = {}
    for corner in corners:
        r = evaluate(tables, result, corner)
        for suffix, offset in (("_high", SWING_HALF_V), ("_low", -SWING_HALF_V)):
            try:
                r.nodes["vgn" + suffix], r.nodes["vgp" + suffix] = r.gates(offset)
            except SizingError as error:
                r.errors.append(f"at {corner.name} with the output at vcm {offset:+.3f} V: {error}")
        r.figures["swing_vpp"] = swing(r)
        r.figures["edge_gain_db"] = math.nan
        if math.isclose(corner.vdd, 1.08):
            try:
                r.figures["edge_gain_db"] = edge_gain_db(r)
            except SizingError as error:
                r.errors.append(f"at {corner.name} at the swing edges: {error}")
        results[corner.name] = r
    return results


def offset_sigma_mv(tables, result):
    """Input-referred offset sigma at tt_27c from the kit's mismatch coefficients, device by device."""
    dev = result.devices
    corner = "tt_27c"
    m1 = dev["M1"]
    half = m1.current_ua
    p1 = at_density(tables, NMOS, corner, m1.length, 0.15, half / m1.width, what="M1")
    gm1 = p1["gm_id"] * half
    terms = {}

    def pair_sigma(device):
        return math.sqrt(2) * AVT_MV_UM[device.kind] / math.sqrt(device.width * device.length)

    terms["input pair"] = pair_sigma(m1)
    w5 = sum(d.width for d in (dev.get("M5"), dev.get("M9")) if d)
    sources = replace(dev["M5"], fingers=1, finger_width=w5)
    p5 = at_density(tables, PMOS, corner, sources.length, 0.2, half / w5, what="M5")
    terms["PMOS sources"] = pair_sigma(sources) * p5["gm_id"] * half / gm1
    # an auxiliary offset moves X or Y, which moves the current through the pair's or the source's gds
    terms["X amplifier"] = pair_sigma(dev["AN1"]) / p1["gm_gds"]
    terms["Y amplifier"] = pair_sigma(dev["AP1"]) * p5["gm_id"] * half / p5["gm_gds"] / gm1
    total = math.sqrt(sum(value ** 2 for value in terms.values()))
    return total, terms


def area_um2(result):
    """Layout area estimate: rows with dummies, routing and rings, the capacitor array, the resistors."""
    rows = 0.0
    for device in result.devices.values():
        if device.kind in (NMOS, PMOS):
            pitch = tech.gate_pitch(device.length * 1000) / 1000
            rows += (device.fingers + 2) * pitch * (device.finger_width + ROW_OVERHEAD_UM)
    caps = sum(d.fingers * (d.finger_width + 1.0) ** 2 for d in result.devices.values() if d.kind == "cap_cmim")
    resistors = sum(resistor_squares(d.value) * RPPD_WIDTH_UM ** 2 * 3
                    for d in result.devices.values() if d.kind == "rppd")
    return ROUTING_FACTOR * rows + CAP_ARRAY_FACTOR * caps + resistors


def resistor_squares(ohm):
    """Squares of an rppd resistor of RPPD_WIDTH_UM that has the given resistance with its heads."""
    if ohm <= RPPD_HEADS_OHM:
        raise SizingError(f"an rppd resistor of {ohm:g} Ohm is no longer than its heads of {RPPD_HEADS_OHM:g} Ohm")
    return (ohm - RPPD_HEADS_OHM) / RPPD_OHM_SQ


# Predictions of the specification's rows

ROWS = (
    # figure of the limits file, our figure, pick, corners it holds at
    ("op.total_current_ua", "total_current_ua", max),
    ("ac.dc_gain_db", "a0_db", min),
    ("ac.ugbw_mhz", "ugbw_mhz", min),
    ("loop.pm_deg", "pm_deg", min),
    ("loop.cm_pm_deg", "cm_pm_deg", min),
    ("boost.boost_pm_deg", "boost_pm_deg", min),
    ("swing.swing_vpp", "swing_vpp", min),
    ("cmfb.cm_error_mv", "cm_error_mv", max),
    ("settle.settle_ns", "settle_ns", max),
)


def yield_corner(row, corners):
    """The corner where a mismatch row runs: its named corner, at the supply that the row sets."""
    named = (row or {}).get("corners") or []
    if len(named) != 1:
        raise SizingError(f"the yield row names {len(named)} corners, not one")
    base = next((corner for corner in corners if corner.name == named[0]), None)
    if base is None:
        raise SizingError(f"the yield row runs at {named[0]}, which is not a corner of the limits")
    vdd = (row.get("at") or {}).get("vdd", base.vdd)
    found = [corner for corner in corners if corner.process == base.process and corner.temp == base.temp
             and math.isclose(corner.vdd, vdd)]
    if not found:
        raise SizingError(f"no corner of the limits holds {named[0]} at {vdd} V")
    return found[0]


def binding_rows_met(figures, rows):
    """Each binding row with a prediction at one corner, as {row: (figure, meets)}."""
    met = {}
    for figure, ours, _ in ROWS:
        row = rows.get(figure)
        if not row or row.get("stretch") or not ("min" in row or "max" in row):
            continue
        value = figures.get(ours, math.nan)
        if not math.isfinite(value):
            raise SizingError(f"no prediction of {figure} at the yield corner")
        met[figure] = (value, value >= row["min"] if "min" in row else value <= row["max"])
    return met


def mc_yield(sigma_mv, figures, rows, mean_mv=0.0):
    """The share of mismatch samples that pass: P(|offset| <= 6 mV), or none when a binding row
    misses at the yield corner, where the other figures are taken as unmoved by mismatch."""
    share = offset_yield(sigma_mv, mean_mv)
    met = binding_rows_met(figures, rows)
    return (share if all(meets for _, meets in met.values()) else 0.0), met


def predictions(tables, result, results, rows):
    """Each row's predicted worst figure, its corner and its limit, with the figures of our own."""
    table = []
    for figure, ours, pick in ROWS:
        value, corner = worst({name: r.figures[ours] for name, r in results.items()}, pick)
        table.append(_row(figure, value, corner, rows.get(figure)))
        if ours == "cm_pm_deg":
            f = results[corner].figures
            _, case = lower_cm_margin({CM_CASES[0]: f["cm_pm_with_network_deg"],
                                       CM_CASES[1]: f["cm_pm_without_network_deg"]})
            table[-1]["case"] = case
    low = {name: r.figures["edge_gain_db"] for name, r in results.items() if not math.isnan(r.figures["edge_gain_db"])}
    value, corner = worst(low)
    table.append(_row("dc_gain at the swing edges, 1.08 V", value, corner, {"min": LEAST_GAIN_DB, "unit": "dB"}))
    sigma, _ = offset_sigma_mv(tables, result)
    table.append(_row("offset.vos_mv", sigma, "tt_27c_1v20", rows.get("offset.vos_mv"), statistic="sigma"))
    corner = yield_corner(rows.get("yield.pass"), [r.corner for r in results.values()])
    # the two halves are alike, so the offset has no systematic part
    share, _ = mc_yield(sigma, results[corner.name].figures, rows)
    table.append(_row("yield.pass", share, corner.name, rows.get("yield.pass"), statistic="mean"))
    table.append(_row("telescopic_ota.area_um2", area_um2(result), "layout", rows.get("telescopic_ota.area_um2")))
    value, corner = worst({name: r.figures["reference_pm_deg"] for name, r in results.items()})
    table.append(_row("reference loop margin", value, corner, {"min": LEAST_REFERENCE_MARGIN_DEG, "unit": "deg"}))
    leak = results["ff_85c_1v32"].figures["leak_shift_mv"]
    table.append(_row("CMFB shift from gate leakage", leak, "ff_85c_1v32", {"max": MOST_LEAK_SHIFT_MV, "unit": "mV"}))
    aux = {name: min(r.figures["aux_n_f_unity"] / (AUX_WINDOW[0] * r.figures["ugbw_mhz"] * 1e6),
                     r.figures["aux_p_f_unity"] / (AUX_WINDOW[0] * r.figures["ugbw_mhz"] * 1e6))
           for name, r in results.items()}
    value, corner = worst(aux)
    table.append(_row("f_aux over 0.8 x ugbw", value, corner, {"min": 1.0, "unit": ""}))
    aux = {name: max(r.figures["aux_n_f_unity"] / (AUX_WINDOW[1] * r.figures["aux_n_node_pole"]),
                     r.figures["aux_p_f_unity"] / (AUX_WINDOW[1] * r.figures["aux_p_node_pole"]))
           for name, r in results.items()}
    value, corner = worst(aux, max)
    table.append(_row("f_aux over 0.4 x sensed node pole", value, corner, {"max": 1.0, "unit": ""}))
    return table


def _row(figure, value, corner, row, statistic=None):
    row = row or {}
    limit = row.get("min", row.get("max"))
    kind = "min" if "min" in row else "max" if "max" in row else None
    meets = None if kind is None else (value >= limit if kind == "min" else value <= limit)
    entry = {"row": figure, "predicted": round(float(value), 3), "corner": corner, "unit": row.get("unit", "")}
    if kind:
        entry[kind] = limit
        entry["meets"] = bool(meets)
    if row.get("stretch"):
        entry["stretch"] = True
    if statistic:
        entry["statistic"] = statistic
    return entry


# The design file

HEADER = ("# Generated by russet/sizing/telescopic.py with 'make sizing' from the gm/Id tables in data/gmid "
          "and signoff/telescopic_ota.limits.toml; edit the choices in the code, not this file.\n")


def design_document(tables, result, results, rows):
    """Sizes, nets, bias voltages and predictions as plain data for the design file."""
    nominal = results["tt_27c_1v20"]
    devices = []
    for device in result.devices.values():
        entry = {"name": device.name, "type": device.kind, "role": device.role, "nets": dict(device.nets)}
        if device.kind in (NMOS, PMOS):
            entry.update(w_um=round(device.width, 3), l_um=device.length, fingers=device.fingers,
                         finger_um=device.finger_width, current_ua=round(device.current_ua, 3))
        elif device.kind == "rppd":
            squares = resistor_squares(device.value)
            entry.update(ohm=device.value, squares=round(squares, 1), w_um=RPPD_WIDTH_UM,
                         l_um=round(round(squares * RPPD_WIDTH_UM / 0.005) * 0.005, 3),
                         current_ua=round(device.current_ua, 3))
        else:
            entry.update(units=device.fingers, unit_um=device.finger_width, ff=device.value)
        devices.append(entry)

    voltages = {}
    for node in nominal.nodes:
        values = {name: r.nodes[node] for name, r in results.items() if node in r.nodes}
        low, low_corner = worst(values)
        high, high_corner = worst(values, max)
        voltages[node] = {"tt_27c_1v20": round(nominal.nodes[node], 3),
                          "lowest": [round(low, 3), low_corner], "highest": [round(high, 3), high_corner]}
    sigma, terms = offset_sigma_mv(tables, result)
    return {
        "design": "telescopic_ota",
        "kit": "ihp-sg13g2",
        "conditions": {"iref_ua": IREF_UA, "tail_ratio": TAIL_RATIO, "vcm_v": result.choices.vcm,
                       "clock_ns": CLOCK_NS, "load": "1 pF between outp and outn"},
        "auxiliary_amplifiers": {"style": result.aux_style,
                                 "current_ua": {key: round(value, 2) for key, value in result.aux_costs_ua.items()}},
        "jumpers": {f"{gate}_gate_{side}": f"the cascode side of {gate}_{side}; the block joins the two, the probe "
                    "variant brings both out" for gate in ("vgn", "vgp") for side in ("p", "n")},
        "devices": devices,
        "voltages_v": voltages,
        "currents_ua_tt_27c_1v20": {key: round(value, 2) for key, value in nominal.currents.items()},
        "offset_sigma_mv": {key: round(value, 3) for key, value in terms.items()} | {"total": round(sigma, 3)},
        "predictions": predictions(tables, result, results, rows),
        "corners": {name: {key: round(value, 3) for key, value in r.figures.items()
                           if key in ("total_current_ua", "a0_db", "edge_gain_db", "ugbw_mhz", "pm_deg",
                                      "cm_pm_deg", "cm_crossover_mhz", "cmfb_ff", "boost_pm_deg", "swing_vpp",
                                      "cm_error_mv", "settle_ns", "settle_tau_ns", "gm1_ms", "pair_gm_id",
                                      "f_aux_mhz", "reference_pm_deg") and not math.isnan(value)}
                    for name, r in results.items()},
    }


def sweep(tables, corners, pair_lengths=(0.13, 0.2), pair_gm_ids=(20.0, 21.0, 22.0), cascode_lengths=(0.3, 0.5)):
    """The design space around the design point: pair L and gm/Id at 85 C against NMOS cascode L."""
    rows = []
    for pair_length in pair_lengths:
        for gm_id in pair_gm_ids:
            for cascode_length in cascode_lengths:
                choices = replace(Choices(), pair_length=pair_length, pair_gm_id_85c=gm_id,
                                  nmos_cascode_length=cascode_length)
                entry = {"pair_l": pair_length, "pair_gm_id_85c": gm_id, "cascode_l": cascode_length}
                try:
                    result = design(tables, choices)
                    results = evaluate_all(tables, result, corners)
                except SizingError as error:
                    entry["refused"] = str(error).splitlines()[0]
                    rows.append(entry)
                    continue
                figures = {key: {name: r.figures[key] for name, r in results.items()
                                 if not math.isnan(r.figures[key])}
                           for key in ("total_current_ua", "a0_db", "edge_gain_db", "ugbw_mhz")}
                entry.update(pair_w=result["M1"].width, cascode_w=result["M3"].width,
                             current=worst(figures["total_current_ua"], max), gain=worst(figures["a0_db"]),
                             edge=worst(figures["edge_gain_db"]), ugbw=worst(figures["ugbw_mhz"]),
                             broken=_rule_names(rule_errors(choices, results)))
                rows.append(entry)
    return rows


def _rule_names(errors):
    """The kinds of rule that errors break, in a few words each."""
    kinds = {"total current": "current budget", "pair gm/Id": "pair gm/Id", "gm1 of": "gm1",
             "vcm of": "vcm", "cascode L": "cascode length", "cascode gate": "gate range",
             "f_aux": "f_aux window", "CMFB loop margin": "CMFB margin",
             "reference loop margin": "reference margin", "CMFB shift": "leakage shift"}
    found = [name for key, name in kinds.items() if any(key in error for error in errors)]
    if any(not any(key in error for key in kinds) for error in errors):
        found.append("device out of the tables")
    return ", ".join(found) or "none"


def sweep_table(rows):
    """The sweep as a reStructuredText list table."""
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - pair L (um)", "     - pair gm/Id at 85 C", "     - pair W (um)", "     - NMOS cascode L (um)",
             "     - total current (uA)", "     - gain at balance (dB)", "     - gain at the swing edges (dB)",
             "     - ugbw (MHz)", "     - rules broken"]
    for row in rows:
        head = [f"{row['pair_l']:g}", f"{row['pair_gm_id_85c']:g}", f"{row.get('pair_w', 0):g}",
                f"{row['cascode_l']:g}"]
        if "refused" in row:
            cells = head[:2] + ["", head[3], f"refused: {row['refused']}", "", "", "", ""]
        else:
            cells = head + [f"{row['current'][0]:.1f} at {row['current'][1]}", f"{row['gain'][0]:.1f} at {row['gain'][1]}",
                            f"{row['edge'][0]:.1f} at {row['edge'][1]}", f"{row['ugbw'][0]:.0f} at {row['ugbw'][1]}",
                            row["broken"]]
        lines.append("   * - " + cells[0])
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the telescopic OTA and write its design file.")
    parser.add_argument("--kit", default="ihp-sg13g2")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--out", default=str(DESIGN_FILE))
    parser.add_argument("--sweep", action="store_true", help="print the design-space table and write nothing")
    args = parser.parse_args(argv)
    try:
        out = None if args.sweep else export.check_output_file(args.out)
        tables = gmid.load(args.kit)
        corners, rows = read_spec(args.limits)

        # every table that the corners need, read before the work
        for corner in corners:
            for device in gmid.DEVICES:
                tables.table(device, corner.name)

        if args.sweep:
            print(sweep_table(sweep(tables, corners)))
            return 0
        result = design(tables)
        results = evaluate_all(tables, result, corners)
        check(result.choices, results)
        document = design_document(tables, result, results, rows)
        export.write_output(out, HEADER + yaml.safe_dump(document, sort_keys=False, width=110))
    except (SizingError, ValueError, OSError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    for entry in document["predictions"]:
        case = f", {entry['case']}" if "case" in entry else ""
        print(f"{entry['row']:<40} {entry['predicted']:>10} {entry['unit']:<4} {entry['corner']}{case}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
