"""Steps shared by the primitives: rows with end dummies, common-centroid orders, unit routing and the guard ring."""

from fractions import Fraction
from math import ceil

import laygo2.object as lo

from .. import tech, templates

DUMMY_FINGERS = 2
UNIT_FINGERS = 2           # fingers of a unit in a matched row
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
              "fingers": geometry.fingers, "gates": geometry.gates, "strap": geometry.strap, "pitch": geometry.pitch}
    design.place(templates.mos_row.generate(name=name, params=params), placement, [0, row])
    dummy = templates.dummy_params(geometry.kind, geometry.width, geometry.length, DUMMY_FINGERS, geometry.strap,
                                   geometry.pitch)
    for side, column in (("left", left_dummy(geometry.pitch)), ("right", right_dummy(geometry.pitch, geometry.count))):
        design.place(templates.mos_row.generate(name=f"{name}_dummy_{side}", params=dummy), placement, [column, row])
    if geometry.kind == "pmos":
        pitch = geometry.pitch
        right = right_dummy(pitch, geometry.count) * pitch + dummy_width(pitch)
        cover_psd(design, geometry, left_dummy(pitch) * pitch, right, placement.hgrid.elements[row])


def cover_psd(design, geometry, left, right, row_y):
    """One pSD over a PMOS row's Activ from x = left to right, so that no pSD notch opens between its parts.

    A row's dummies stand Act.b or more from it, and where that gap is a little over two pSD margins, the
    pSD of each part would leave a notch below pSD.b.
    """
    margin = templates.PSD_MARGIN
    strap_low, strap_high = geometry.strap_y()
    low = min(-margin, strap_low - tech.RULES["Cnt.d"])
    high = max(geometry.width + margin, strap_high + tech.RULES["Cnt.d"])
    design.append(lo.Rect(xy=[[left - margin, row_y + low], [right + margin, row_y + high]], layer=["pSD", "drawing"]))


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
    tie_dummy_pair(design, geometry, left_dummy(pitch) * pitch, right_dummy(pitch, geometry.count) * pitch,
                   row_y, inner)


def tie_dummy_pair(design, geometry, left_x, right_x, row_y, inner):
    """Bars from the ring's Metal1 to the gate pieces of dummies of this row placed at left_x and right_x."""
    dummy = templates.RowGeometry(geometry.kind, geometry.width, geometry.length, DUMMY_FINGERS, ["dummy"],
                                  strap=geometry.strap, tie=True, pitch=geometry.pitch)
    x0, y0, x1, y1 = dummy.gate_metal(0, 0)
    y0, y1 = y0 + row_y, y1 + row_y
    into_ring = tech.TIE_WIDTH // 2
    design.append(lo.Rect(xy=[[inner[0][0] - into_ring, y0], [left_x + x0, y1]], layer=["Metal1", "drawing"]))
    design.append(lo.Rect(xy=[[right_x + x1, y0], [inner[1][0] + into_ring, y1]], layer=["Metal1", "drawing"]))


def add_ring(design, kind, inner, net):
    """The guard ring, with its net's pin on the bottom side."""
    design.append(templates.guard_ring.generate(name="ring", params={"kind": kind, "inner": inner, "net": net}))
    ox0, oy0, ox1, _ = templates.ring_box({"inner": inner})
    design.append(lo.Pin(xy=[[ox0, oy0], [ox1, inner[0][1]]], layer=["Metal1", "pin"], netname=net, name=net))


def join_rail(design, inner, y):
    """Join a Metal2 rail track at height y to the Metal1 of both sides of the ring through Via1."""
    half_cut = tech.RULES["V1.a"] // 2
    half_track = tech.TRACK_WIDTH // 2
    end = tech.RULES["Vn.c1"] + half_cut
    left = inner[0][0] - tech.TIE_WIDTH // 2
    right = inner[1][0] + tech.TIE_WIDTH // 2
    design.append(lo.Rect(xy=[[left - end, y - half_track], [right + end, y + half_track]],
                          layer=["Metal2", "drawing"]))
    for x in (left, right):
        design.append(lo.Rect(xy=[[x - half_cut, y - half_cut], [x + half_cut, y + half_cut]],
                              layer=["Via1", "drawing"]))


# Common-centroid orders
def centroid_order(counts):
    """The branch of each unit of a palindromic row, from one end to the other.

    counts maps each branch to its number of units, the branch that wins a tie first. A branch with an
    odd count puts one unit at the centre, so at most one branch may have one. Each half spreads the
    rest evenly: unit j of a branch with h units in the half goes (j + 1/2) / h of the way from the
    row's end to its centre.
    """
    odd = [branch for branch, count in counts.items() if count % 2]
    if len(odd) > 1:
        listing = ", ".join(f"{count} {branch}" for branch, count in counts.items())
        raise ValueError(f"units per branch ({listing}) cannot form a common-centroid row: "
                         "a palindrome holds at most one branch with an odd unit count")
    ranked = []
    for rank, (branch, count) in enumerate(counts.items()):
        half = count // 2
        ranked += [(Fraction(2 * unit + 1, 2 * half), rank, branch) for unit in range(half)]
    outer = [branch for _, _, branch in sorted(ranked)]
    return outer + odd + outer[::-1]


def route_unit_row(design, grid, index, geometry, rail, nodes, gates, row="row", strap="strap"):
    """Join a row of two-finger units on shared sources to its tracks.

    Unit boundary columns are sources and reach the rail track. Each unit's middle column reaches the
    track named in nodes and its gate piece reaches the track named in gates, one name a unit; index
    maps track names to the grid's rows, including the row's centre and its strap.
    """
    for column in range(0, geometry.count + 1, UNIT_FINGERS):
        design.route(grid=grid, mn=[[column, index[row]], [column, index[rail]]])
        design.via(grid=grid, mn=[column, index[rail]])
    for unit, (node, gate) in enumerate(zip(nodes, gates, strict=True)):
        column = UNIT_FINGERS * unit + 1
        design.route(grid=grid, mn=[[column, index[row]], [column, index[node]]])
        design.via(grid=grid, mn=[column, index[node]])
        design.route(grid=grid, mn=[[column, index[strap]], [column, index[gate]]])
        design.via(grid=grid, mn=[column, index[gate]])


def draw_tracks(design, grid, index, tracks, left, right, pins=()):
    """Horizontal Metal2 tracks from column left to column right, with a pin on those named in pins."""
    for track in tracks:
        design.route(grid=grid, mn=[[left, index[track]], [right, index[track]]])
        if track in pins:
            design.pin(name=track, grid=grid, mn=[[left, index[track]], [right, index[track]]], netname=track)


def single_row(name, geometry, row_y, above):
    """A design with one row placed at row_y, its gate track below and the tracks named in above over it.

    Returns the design, the Metal1-Metal2 grid, the track heights and their grid indices.
    """
    step = tech.TRACK_PITCH
    tracks = {"g": row_y - 3 * step // 2, "strap": row_y + sum(geometry.strap_y()) // 2,
              "row": row_y + geometry.width // 2}
    tracks.update({track: row_y + geometry.width + number * step for number, track in enumerate(above, 1)})
    heights = sorted(tracks.values())
    index = {track: heights.index(y) for track, y in tracks.items()}
    total_height = row_y + geometry.width + (len(above) + 4) * step
    m1 = tech.routing_grid("Metal1", "Metal2", (geometry.pitch, [templates.COLUMN_OFFSET]), (total_height, heights),
                           name=f"{name}_m1_m2")
    placement = tech.placement_grid(geometry.pitch, total_height, rows=[row_y], name=f"{name}_placement")

    design = lo.Design(name=name, libname="russet")
    place_row(design, placement, geometry, 0, "row")
    return design, m1, tracks, index

