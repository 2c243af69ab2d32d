"""Common-centroid NMOS differential pair: ABAB over BABA in two-finger units, inside a ptap ring.

Each row is one Activ strip of 2 x units two-finger units that share their sources. Row 0 has its gate
straps below it and row 1 above it, and the source and drain strips of both rows meet on four Metal2
tracks between the rows (db, s, da, db from the bottom). Two gate tracks run outside each row. Metal3
verticals over the left and right dummies join the ga, gb and db tracks of the two rows. A one-unit
dummy with every terminal on vss sits at both ends of each row, on its own Activ.
"""

import laygo2.object as lo

from .. import tech, templates
from ..units import device_size, whole_number
from . import common

FINGERS = 2
MIDDLE_TRACKS = ["db0", "s", "da", "db1"]
STEP = tech.TRACK_PITCH
ROW0_Y = 3000
PATTERNS = (("a", "b"), ("b", "a"))
MOST_UNITS = tech.MAX_ROW_FINGERS // (2 * FINGERS)


class PairLayout:
    """The drawn pair with the row geometry that tests read back against."""

    def __init__(self, design, geometry, rows_y):
        self.design, self.geometry, self.rows_y = design, geometry, rows_y


def unit_order(units, row):
    """Gate nets of the units of one row: ABAB... in row 0 and BABA... in row 1."""
    first, second = PATTERNS[row]
    return [first if unit % 2 == 0 else second for unit in range(2 * units)]


def diff_pair(name, width, length, units, kit=tech.KIT):
    """Draw the pair; width and length in um, units per device per row."""
    width_nm, length_nm = device_size(width, length, kit)
    whole_number(units, "units per device per row", MOST_UNITS)
    geometry = [templates.RowGeometry("nmos", width_nm, length_nm, FINGERS, unit_order(units, row),
                                      strap="bottom" if row == 0 else "top") for row in range(2)]
    pitch, count = geometry[0].pitch, geometry[0].count
    rows_y = [ROW0_Y, ROW0_Y + width_nm + (len(MIDDLE_TRACKS) + 1) * STEP]

    # track heights, with the row centres and strap lines as grid points without Metal2
    tracks = {
        "gb0": rows_y[0] - 5 * STEP // 2, "ga0": rows_y[0] - 3 * STEP // 2,
        "strap0": rows_y[0] + sum(geometry[0].strap_y()) // 2, "row0": rows_y[0] + width_nm // 2,
        "row1": rows_y[1] + width_nm // 2, "strap1": rows_y[1] + sum(geometry[1].strap_y()) // 2,
        "ga1": rows_y[1] + width_nm + 3 * STEP // 2, "gb1": rows_y[1] + width_nm + 5 * STEP // 2,
    }
    for number, track in enumerate(MIDDLE_TRACKS):
        tracks[track] = rows_y[0] + width_nm + (number + 1) * STEP
    heights = sorted(tracks.values())
    index = {track: heights.index(y) for track, y in tracks.items()}
    total_height = rows_y[1] + width_nm + 10 * STEP

    columns = (pitch, [templates.COLUMN_OFFSET])
    m1 = tech.routing_grid("Metal1", "Metal2", columns, (total_height, heights), name="pair_m1_m2")
    m3 = tech.routing_grid("Metal3", "Metal2", columns, (total_height, heights), name="pair_m3_m2")
    placement = tech.placement_grid(pitch, total_height, rows=rows_y, name="pair_placement")

    design = lo.Design(name=name, libname="russet")
    for row in range(2):
        common.place_row(design, placement, geometry[row], row, f"row{row}")

    # source strips join both rows through the source track
    for column in range(0, count + 1, 2):
        design.route(grid=m1, mn=[[column, index["row0"]], [column, index["row1"]]])
        design.via(grid=m1, mn=[column, index["s"]])

    # drain strips and gate pieces reach the tracks of their own device
    for row in range(2):
        for unit, net in enumerate(geometry[row].gates):
            column = FINGERS * unit + 1
            drain = "da" if net == "a" else f"db{row}"
            design.route(grid=m1, mn=[[column, index[f"row{row}"]], [column, index[drain]]])
            design.via(grid=m1, mn=[column, index[drain]])
            design.route(grid=m1, mn=[[column, index[f"strap{row}"]], [column, index[f"gb{row}"]]])
            design.via(grid=m1, mn=[column, index[f"g{net}{row}"]])

    # horizontal tracks over the whole pair
    left, right = common.left_dummy(pitch), common.right_dummy(pitch, count) + common.DUMMY_FINGERS
    for track in ["gb0", "ga0", *MIDDLE_TRACKS, "ga1", "gb1"]:
        design.route(grid=m1, mn=[[left, index[track]], [right, index[track]]])

    # Metal3 verticals join the tracks of the two rows
    joins = {"ga": (left, "ga0", "ga1"), "db": (left + 1, "db0", "db1"), "gb": (right, "gb0", "gb1")}
    for net, (column, low, high) in joins.items():
        design.route(grid=m3, mn=[[column, index[low]], [column, index[high]]])
        design.via(grid=m3, mn=[column, index[low]])
        design.via(grid=m3, mn=[column, index[high]])

    inner = common.ring_inner(geometry[0], tracks["gb0"], tracks["gb1"])
    common.add_ring(design, "ptap", inner, "vss")
    for row in range(2):
        common.tie_dummies(design, geometry[row], rows_y[row], inner)

    for net, (column, low, high) in joins.items():
        design.pin(name=net, grid=m3, mn=[[column, index[low]], [column, index[high]]], netname=net)
    for net in ("da", "s"):
        design.pin(name=net, grid=m1, mn=[[left, index[net]], [right, index[net]]], netname=net)
    return PairLayout(design, geometry, rows_y)
