"""Steps shared by the primitives: checked sizes, rows with end dummies, and the guard ring."""

from math import ceil

import laygo2.object as lo

from .. import tech, templates

DUMMY_FINGERS = 2
RING_CLEARANCE = 500       # device Activ to the ring's inner edge, sides
RING_MARGIN = 355          # outermost track edge to the ring's inner edge, top and bottom


def dummy_width(pitch):
    """Activ width of a dummy unit."""
    return 2 * tech.DIFFUSION_END - tech.DIFFUSION_COLUMN + DUMMY_FINGERS * pitch


def left_dummy(pitch):
    """Placement column of the left dummy, the nearest that leaves Act.b between its Activ and the row's."""
    return -ceil((dummy_width(pitch) + tech.RULES["Act.b"]) / pitch)


def right_dummy(pitch, count):
    """Placement column of the right dummy of a row of count fingers, mirroring the left one."""
    return count - left_dummy(pitch) - DUMMY_FINGERS


def place_row(design, placement, geometry, row, name):
    """Place a row at placement row `row` with a tied dummy unit at each end."""
    params = {"kind": geometry.kind, "width": geometry.width, "length": geometry.length,
              "fingers": geometry.fingers, "gates": geometry.gates, "strap": geometry.strap}
    design.place(templates.mos_row.generate(name=name, params=params), placement, [0, row])
    dummy = templates.dummy_params(geometry.kind, geometry.width, geometry.length, DUMMY_FINGERS, geometry.strap)
    for side, column in (("left", left_dummy(geometry.pitch)), ("right", right_dummy(geometry.pitch, geometry.count))):
        design.place(templates.mos_row.generate(name=f"{name}_dummy_{side}", params=dummy), placement, [column, row])


def ring_inner(geometry, bottom_track, top_track):
    """Inner box of the guard ring around a row's dummies and the tracks from bottom_track to top_track."""
    pitch = geometry.pitch
    left = left_dummy(pitch) * pitch
    right = right_dummy(pitch, geometry.count) * pitch + dummy_width(pitch)
    half = tech.TRACK_WIDTH // 2
    return [[left - RING_CLEARANCE, bottom_track - half - RING_MARGIN],
            [right + RING_CLEARANCE, top_track + half + RING_MARGIN]]


def tie_dummies(design, geometry, row_y, inner):
    """Join each dummy's gate piece to the ring's Metal1 with a bar."""
    pitch = geometry.pitch
    dummy = templates.RowGeometry(geometry.kind, geometry.width, geometry.length, DUMMY_FINGERS, ["dummy"],
                                  strap=geometry.strap, tie=True)
    x0, y0, x1, y1 = dummy.gate_metal(0, 0)
    y0, y1 = y0 + row_y, y1 + row_y
    into_ring = tech.TIE_WIDTH // 2
    left_end = left_dummy(pitch) * pitch + x0
    right_end = right_dummy(pitch, geometry.count) * pitch + x1
    design.append(lo.Rect(xy=[[inner[0][0] - into_ring, y0], [left_end, y1]], layer=["Metal1", "drawing"]))
    design.append(lo.Rect(xy=[[right_end, y0], [inner[1][0] + into_ring, y1]], layer=["Metal1", "drawing"]))


def add_ring(design, kind, inner, net):
    """The guard ring, with its net's pin on the bottom side."""
    design.append(templates.guard_ring.generate(name="ring", params={"kind": kind, "inner": inner, "net": net}))
    ox0, oy0, ox1, _ = templates.ring_box({"inner": inner})
    design.append(lo.Pin(xy=[[ox0, oy0], [ox1, inner[0][1]]], layer=["Metal1", "pin"], netname=net, name=net))
