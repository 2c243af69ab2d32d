"""Common-centroid array of cap_cmim units inside a ring of tied dummy units.

Each unit is a square MIM on its Metal5 bottom plate, with Vmim cuts up to a TopMetal1 top plate. A
channel of Metal4 tracks runs below every row: the bottom-plate tracks nearest the row, then the
top-plate tracks, then a shield on the dummy net that keeps the top tracks from the plates of the next
row. A Metal5 tab takes a bottom plate down through Via4 to its track, and a TopMetal1 tab takes a top
plate through TopVia1 and Via4 to its own. Metal3 trunks left of the ring join each net's tracks and
carry its port. The dummy units have both plates on one Metal5 ring, which carries the dummy net's port
and holds both ends of every shield.
"""

import re
from math import ceil, isqrt

import numpy as np

import laygo2.object as lo

from .. import tech
from ..units import to_nm, whole_number

R = tech.RULES
PITCH = tech.TRACK_PITCH
TRACK_HALF = tech.TRACK_WIDTH // 2
VIA4_END = R["Vn.c1"] + R["Vn.a"] // 2         # Metal5 tab end past its Via4 centre
ISLAND = R["TV1.a"] + 2 * R["TV1.c"]            # Metal5 square under a TopVia1
TAB_WIDTH = R["TM1.a"]

# Plates are wide Metal5, so every Metal5 space around them is the widest-line space, at any unit size.
PLATE_SPACE = R["Mn.f"]
# Vmim cuts are spaced as in the kit's cmim cell; Magic grows each cut by 0.42 um and closes gaps up to this.
VMIM_SPACE = 840
# Magic's rules keep a TopVia1 1.17 um from the Vmim area of a MIM (MIM.c + MIM.d + M5.b).
TOPVIA_TO_MIM = 1170
NET_NAME = re.compile(r"[a-z][a-z0-9_]*")


def _rect(x0, y0, x1, y1, layer, purpose="drawing"):
    return lo.Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, purpose])


def _square(x, y, size, layer):
    half = size // 2
    return _rect(x - half, y - half, x + half, y + half, layer)


def _snap_up(value, step=2 * tech.GRID):
    return ceil(value / step) * step


class UnitGeometry:
    """One unit in its own frame, with the lower left corner of its MIM at the origin."""

    def __init__(self, side):
        self.side = side
        enclosure = R["Mim.c"]
        self.plate = (-enclosure, -enclosure, side + enclosure, side + enclosure)

        # Vmim cuts centred on the MIM, at least Mim.d inside it
        count = (side - 2 * R["Mim.d"] + VMIM_SPACE) // (R["TV1.a"] + VMIM_SPACE)
        span = count * (R["TV1.a"] + VMIM_SPACE) - VMIM_SPACE
        first = (side - span) // 2 // tech.GRID * tech.GRID
        self.cuts = [first + index * (R["TV1.a"] + VMIM_SPACE) for index in range(count)]

        # top plate over the cuts by TV1.d, widened to TM1.a on a small unit
        low, high = self.cuts[0] - R["TV1.d"], self.cuts[-1] + R["TV1.a"] + R["TV1.d"]
        if high - low < R["TM1.a"]:
            low = (side - R["TM1.a"]) // 2 // tech.GRID * tech.GRID
            high = low + R["TM1.a"]
        self.top = (low, low, high, high)

        # the top plate's tab and its TopVia1 on the left, the bottom plate's tab on the right
        self.tab_x = (low, low + TAB_WIDTH)
        self.top_via_x = low + TAB_WIDTH // 2
        self.bottom_via_x = self.plate[2] - TRACK_HALF

    @property
    def first_track(self):
        """Depth of the first track below the plate's bottom edge, where a dummy's TopVia1 lands."""
        return _snap_up(TOPVIA_TO_MIM - R["Mim.c"] + R["TV1.a"] // 2)

    def track_y(self, index):
        return self.plate[1] - self.first_track - index * PITCH

    def channel(self, tracks):
        """Distance from this plate's bottom edge to the next plate's top edge for a channel of tracks.

        The last track is the shield. The TopVia1 island on the track above it keeps PLATE_SPACE from
        the plate below, and its TopMetal1 tab keeps TM1.b from the top plate below and Mim.e from its MIM.
        """
        deepest = self.track_y(tracks - 2)
        island = self.plate[1] - deepest + ISLAND // 2 + PLATE_SPACE
        tab_end = self.plate[1] - self.tab_bottom(deepest)
        top_tab = tab_end + R["TM1.b"] - (self.plate[3] - self.top[3])
        mim_tab = tab_end + R["Mim.e"] - (self.plate[3] - self.side)
        shield = self.plate[1] - self.track_y(tracks - 1) + TRACK_HALF
        return _snap_up(max(island, top_tab, mim_tab, shield))

    @staticmethod
    def tab_bottom(via_y):
        return via_y - R["TV1.a"] // 2 - R["TV1.d"]

    def pitch_x(self):
        plates = self.plate[2] - self.plate[0] + PLATE_SPACE
        tops = self.top[2] - self.top[0] + R["TM1.b"]
        mims = self.side + R["Mim.b"]
        return _snap_up(max(plates, tops, mims))


def _unit_elements(params):
    """The unit's shapes. params: side, top_y, and bottom_y for an active unit or dummy=True."""
    g = UnitGeometry(params["side"])
    elements = {"mim": _rect(0, 0, g.side, g.side, "MIM"),
                "plate": _rect(*g.plate, "Metal5"),
                "top": _rect(*g.top, "TopMetal1")}
    for row, y in enumerate(g.cuts):
        for column, x in enumerate(g.cuts):
            elements[f"vmim{row}_{column}"] = _rect(x, y, x + R["TV1.a"], y + R["TV1.a"], "Vmim")

    # top plate down to its TopVia1
    top_y = params["top_y"]
    elements["top_tab"] = _rect(g.tab_x[0], g.tab_bottom(top_y), g.tab_x[1], g.top[1], "TopMetal1")
    elements["top_via"] = _square(g.top_via_x, top_y, R["TV1.a"], "TopVia1")
    if params.get("dummy"):
        # the dummy's TopVia1 lands on a Metal5 block joined to its own bottom plate
        elements["block"] = _rect(g.plate[0], top_y - ISLAND // 2, g.plate[2], g.plate[1], "Metal5")
        return elements
    elements["island"] = _square(g.top_via_x, top_y, ISLAND, "Metal5")
    elements["top_via4"] = _square(g.top_via_x, top_y, R["Vn.a"], "Via4")

    # bottom plate down to its track
    bottom_y = params["bottom_y"]
    elements["bottom_tab"] = _rect(g.plate[2] - tech.TRACK_WIDTH, bottom_y - VIA4_END, g.plate[2], g.plate[1], "Metal5")
    elements["bottom_via4"] = _square(g.bottom_via_x, bottom_y, R["Vn.a"], "Via4")
    return elements


def _unit_bbox(params):
    g = UnitGeometry(params["side"])
    return np.array([[g.plate[0], g.plate[1]], [g.plate[2], g.plate[3]]])


def _unit_generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
    g = UnitGeometry(params["side"])
    return lo.VirtualInstance(name=name, libname="russet", cellname="cmim_unit", xy=np.array([0, 0]),
                              native_elements=_unit_elements(params), shape=shape, pitch=pitch,
                              unit_size=[g.plate[2] - g.plate[0], g.plate[3] - g.plate[1]], pins={},
                              transform=transform, params=params)


cmim_unit = lo.UserDefinedTemplate(name="cmim_unit", bbox_func=_unit_bbox, pins_func=lambda params=None: {},
                                   generate_func=_unit_generate)


# Checked input
def unit_side(unit, kit=tech.KIT):
    """The unit's side in nm, refused below the kit's MIM width and outside its MIM area."""
    tech.check_kit(kit)
    side = to_nm(unit, "unit side")
    if side < R["Mim.a"]:
        raise ValueError(f"unit side of {unit:g} um is below the kit's minimum MIM width of "
                         f"{R['Mim.a'] / 1000:g} um (Mim.a, cmim_minLW)")
    if side * side < R["Mim.f"]:
        raise ValueError(f"unit side of {unit:g} um gives {side * side / 1e6:g} um2, below the kit's minimum "
                         f"MIM area of {R['Mim.f'] / 1e6:g} um2 (Mim.f)")
    if side * side > R["Mim.g"]:
        raise ValueError(f"unit side of {unit:g} um gives {side * side / 1e6:g} um2, above the kit's largest "
                         f"MIM area of {R['Mim.g'] / 1e6:g} um2 (Mim.g)")
    return side


def check_capacitors(caps, dummy_net):
    """Refuse capacitor names and unit counts that the array cannot draw in common centroid."""
    if not isinstance(caps, dict) or not caps:
        raise ValueError(f"capacitors must be a non-empty dict of name to unit count, not {caps!r}")
    if not isinstance(dummy_net, str) or not NET_NAME.fullmatch(dummy_net):
        raise ValueError(f"dummy net must be a lower-case name, not {dummy_net!r}")
    for name, count in caps.items():
        if not isinstance(name, str) or not NET_NAME.fullmatch(name):
            raise ValueError(f"capacitor name must be lower case, a letter then letters, digits or _, not {name!r}")
        whole_number(count, f"unit count of {name}")
    nets = [net for name in caps for net in plate_nets(name)] + [dummy_net]
    if len(set(nets)) != len(nets):
        raise ValueError(f"plate nets {nets} repeat a name; rename a capacitor or the dummy net")
    odd = [name for name, count in caps.items() if count % 2]
    if len(odd) > 1:
        raise ValueError(f"unit counts {caps} cannot be placed in common centroid: {', '.join(odd)} have odd "
                         "counts, and at most one capacitor may have an odd count")


def plate_nets(cap):
    return f"{cap}_top", f"{cap}_bot"


# Placement
def grid_shape(total):
    """Rows and columns of the active units: the most nearly square pair whose product is total."""
    rows = max(divisor for divisor in range(1, isqrt(total) + 1) if total % divisor == 0)
    return rows, total // rows


def placement(caps):
    """Capacitor name of each active unit, as rows of names, row 0 at the bottom.

    Each unit of a pair sits at the mirror image of the other through the array's centre, so every
    capacitor's centroid is the centre. Pairs are dealt to the capacitors in turn, row by row from the
    bottom left, and an odd count's last unit takes the centre.
    """
    total = sum(caps.values())
    rows, columns = grid_shape(total)
    pattern = [[None] * columns for _ in range(rows)]
    pairs = {name: count // 2 for name, count in caps.items()}
    order = []
    while any(pairs.values()):
        for name in caps:
            if pairs[name]:
                order.append(name)
                pairs[name] -= 1
    for index, name in enumerate(order):
        row, column = divmod(index, columns)
        pattern[row][column] = name
        pattern[rows - 1 - row][columns - 1 - column] = name
    odd = [name for name, count in caps.items() if count % 2]
    if odd:
        pattern[rows // 2][columns // 2] = odd[0]
    return pattern


class CapArrayLayout:
    """The drawn array with its placement of capacitors, row 0 at the bottom."""

    def __init__(self, design, pattern):
        self.design, self.pattern = design, pattern


def cap_array(name, caps, unit, dummy_net="vss", kit=tech.KIT):
    """Draw the array; caps maps each capacitor's name to its unit count, unit is the MIM side in um."""
    side = unit_side(unit, kit)
    check_capacitors(caps, dummy_net)
    pattern = placement(caps)
    rows, columns = len(pattern), len(pattern[0])
    names = list(caps)
    track_of = {}
    for number, cap in enumerate(names):
        top, bottom = plate_nets(cap)
        track_of[bottom], track_of[top] = number, len(names) + number
    shield = 2 * len(names)
    tracks = shield + 1

    g = UnitGeometry(side)
    pitch_x = g.pitch_x()
    pitch_y = _snap_up(g.plate[3] - g.plate[1] + g.channel(tracks))

    # site positions of the MIMs, dummies included, with the trunks at the left and nothing below zero
    trunk_x = [PITCH + (shield - 1 - index) * PITCH for index in range(shield)]
    x0 = trunk_x[0] + PITCH - g.plate[0]
    y0 = PITCH - g.tab_bottom(g.track_y(0))
    site_x = [x0 + column * pitch_x for column in range(columns + 2)]
    site_y = [y0 + row * pitch_y for row in range(rows + 2)]
    width = site_x[-1] + g.plate[2] + PITCH
    height = site_y[-1] + g.plate[3] + PITCH

    sites = lo.PlacementGrid(
        name="cap_sites",
        vgrid=lo.OneDimGrid(name="cap_sites_v", scope=[0, width], elements=site_x),
        hgrid=lo.OneDimGrid(name="cap_sites_h", scope=[0, height], elements=site_y))

    # channel tracks under the active rows, and the trunks' columns
    track_y = {(row, index): site_y[row + 1] + g.track_y(index) for row in range(rows) for index in range(tracks)}
    heights = sorted(set(track_y.values()))
    row_index = {key: heights.index(y) for key, y in track_y.items()}
    track_end = site_x[columns] + g.bottom_via_x
    middle = g.side // 2 // tech.GRID * tech.GRID
    ring_x = [site_x[0] + middle, site_x[-1] + middle]
    columns_x = sorted(trunk_x + [track_end] + ring_x)
    m3 = tech.routing_grid("Metal3", "Metal4", (width, columns_x), (height, heights), name="cap_m3_m4")
    trunk_column = {index: columns_x.index(x) for index, x in enumerate(trunk_x)}
    end_column = columns_x.index(track_end)
    ring_column = [columns_x.index(x) for x in ring_x]

    design = lo.Design(name=name, libname="russet")

    # units, the ring of dummies first
    for row in range(-1, rows + 1):
        for column in range(-1, columns + 1):
            active = 0 <= row < rows and 0 <= column < columns
            if active:
                top, bottom = plate_nets(pattern[row][column])
                params = {"side": side, "top_y": g.track_y(track_of[top]), "bottom_y": g.track_y(track_of[bottom])}
                label = f"unit_{row}_{column}"
            else:
                params = {"side": side, "top_y": g.track_y(0), "dummy": True}
                label = f"dummy_{row + 1}_{column + 1}"
            design.place(cmim_unit.generate(name=label, params=params), sites, [column + 1, row + 1])

    # the dummy ring's Metal5: gaps along the bottom and top rows, channels along the sides
    block_low = g.track_y(0) - ISLAND // 2
    for row in (0, rows + 1):
        for column in range(columns + 1):
            x_left, x_right = site_x[column] + g.plate[2], site_x[column + 1] + g.plate[0]
            design.append(_rect(x_left, site_y[row] + block_low, x_right, site_y[row] + g.plate[3], "Metal5"))
    for column in (0, columns + 1):
        for row in range(rows + 1):
            low, high = site_y[row] + g.plate[1], site_y[row + 1] + g.plate[1]
            design.append(_rect(site_x[column] + g.plate[0], low, site_x[column] + g.plate[2], high, "Metal5"))

    # plate tracks from each trunk to the right end, the shield from one side of the ring to the other
    for (row, index), grid_row in row_index.items():
        if index == shield:
            design.route(grid=m3, mn=[[ring_column[0], grid_row], [ring_column[1], grid_row]])
            for x in ring_x:
                design.append(_square(x, track_y[(row, index)], R["Vn.a"], "Via4"))
            continue
        design.route(grid=m3, mn=[[trunk_column[index], grid_row], [end_column, grid_row]])
        design.via(grid=m3, mn=[trunk_column[index], grid_row])

    # trunks over all channels
    low, high = row_index[(0, shield - 1)], row_index[(rows - 1, 0)]
    for net, index in track_of.items():
        design.route(grid=m3, mn=[[trunk_column[index], low], [trunk_column[index], high]])
        design.pin(name=net, grid=m3, mn=[[trunk_column[index], low], [trunk_column[index], high]], netname=net)

    # the dummy net's port on the lower left dummy's plate
    x, y = site_x[0], site_y[0]
    design.append(lo.Pin(xy=[[x + g.plate[0], y + g.plate[1]], [x + g.plate[2], y + g.plate[3]]],
                         layer=["Metal5", "pin"], netname=dummy_net, name=dummy_net))
    return CapArrayLayout(design, pattern)
