"""Tail source: the tail device and its mirror reference interdigitated in one NMOS row, inside a ptap ring.

The row is one Activ strip of two-finger units in a common-centroid order, all on the gate g, with a
tied dummy unit at each end. For 1:22 the reference unit sits at the centre. Unit boundary columns are
sources and reach the vss track just above the row, which joins the ring at both sides. Each unit's
middle column is its drain and reaches its branch's track (d_ref, then d_tail), and the gate strap
below the row drops to the g track.
"""

from .. import tech, templates
from ..units import device_size, whole_number
from . import common

ROW_Y = 3000
MOST_UNITS = tech.MAX_ROW_FINGERS // common.UNIT_FINGERS
DRAINS = {"reference": "d_ref", "tail": "d_tail"}
PORTS = ("g", "d_ref", "d_tail", "vss")


class TailLayout:
    """The drawn tail source with the unit order that tests read back against."""

    def __init__(self, design, geometry, order):
        self.design, self.geometry, self.order = design, geometry, order


def unit_order(reference_units, ratio):
    """Branch of each unit along the row, "reference" or "tail"."""
    return common.centroid_order({"tail": ratio * reference_units, "reference": reference_units})


def check(width, length, reference_units, ratio, kit=tech.KIT):
    """Sizes in nm and the unit order, or a one-line refusal."""
    width_nm, length_nm = device_size(width, length, kit)
    whole_number(reference_units, "reference units", MOST_UNITS)
    whole_number(ratio, "ratio N", MOST_UNITS)
    fingers = common.UNIT_FINGERS * reference_units * (1 + ratio)
    whole_number(fingers, "fingers in the row (reference and tail)", tech.MAX_ROW_FINGERS)
    return width_nm, length_nm, unit_order(reference_units, ratio)


def tail_source(name, width, length, reference_units, ratio, kit=tech.KIT):
    """Draw the tail source; finger width and length in um, the tail ratio times reference_units units."""
    width_nm, length_nm, order = check(width, length, reference_units, ratio, kit)
    geometry = templates.RowGeometry("nmos", width_nm, length_nm, common.UNIT_FINGERS, ["g"] * len(order))
    pitch, count = geometry.pitch, geometry.count

    design, m1, tracks, index = common.single_row(name, geometry, ROW_Y, ["vss", "d_ref", "d_tail"])
    common.route_unit_row(design, m1, index, geometry, "vss", [DRAINS[branch] for branch in order],
                          ["g"] * len(order))

    left, right = common.left_dummy(pitch), common.right_dummy(pitch, count) + common.DUMMY_FINGERS
    common.draw_tracks(design, m1, index, ["g", "vss", "d_ref", "d_tail"], left, right,
                       pins=("g", "d_ref", "d_tail"))

    inner = common.ring_inner(geometry, tracks["g"], tracks["d_tail"])
    common.add_ring(design, "ptap", inner, "vss")
    common.join_rail(design, inner, tracks["vss"])
    common.tie_dummies(design, geometry, ROW_Y, inner)
    return TailLayout(design, geometry, order)
