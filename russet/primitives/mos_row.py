"""One device as a row of fingers with a shared gate strap and a tied dummy unit at each end, in its guard ring.

The gate strap runs below the row and its Metal1 piece drops to the gate track on every drain column.
Sources and drains alternate along the row and reach two Metal2 tracks above it (d, then s). An NMOS
row sits in a ptap ring on vss, a PMOS row in an ntap ring on vdd whose NWell covers the row.
"""

from .. import tech, templates
from ..units import device_size, whole_number
from . import common

ROW_Y = 2000
RAIL = {"nmos": ("ptap", "vss"), "pmos": ("ntap", "vdd")}


def mos_row(name, kind, width, length, fingers, kit=tech.KIT):
    """Draw the row; width and length in um."""
    if kind not in RAIL:
        raise ValueError(f"device kind must be nmos or pmos, not {kind!r}")
    width_nm, length_nm = device_size(width, length, kit)
    whole_number(fingers, "fingers", tech.MAX_ROW_FINGERS)
    geometry = templates.RowGeometry(kind, width_nm, length_nm, fingers, ["g"], strap="bottom")
    pitch, count = geometry.pitch, geometry.count

    design, m1, tracks, index = common.single_row(name, geometry, ROW_Y, ["d", "s"])

    # drains and sources to their tracks, the gate piece down to the gate track
    for column in range(count + 1):
        track = "s" if column % 2 == 0 else "d"
        design.route(grid=m1, mn=[[column, index["row"]], [column, index[track]]])
        design.via(grid=m1, mn=[column, index[track]])
    for column in range(1, count + 1, 2):
        design.route(grid=m1, mn=[[column, index["strap"]], [column, index["g"]]])
        design.via(grid=m1, mn=[column, index["g"]])

    left, right = common.left_dummy(pitch), common.right_dummy(pitch, count) + common.DUMMY_FINGERS
    for track in ("g", "d", "s"):
        design.route(grid=m1, mn=[[left, index[track]], [right, index[track]]])
        design.pin(name=track, grid=m1, mn=[[left, index[track]], [right, index[track]]], netname=track)

    ring, rail = RAIL[kind]
    inner = common.ring_inner(geometry, tracks["g"], tracks["s"])
    common.add_ring(design, ring, inner, rail)
    common.tie_dummies(design, geometry, ROW_Y, inner)
    return design
