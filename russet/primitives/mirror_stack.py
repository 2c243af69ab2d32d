"""Cascode mirror stack: current sources in one row and their cascodes in a row above, NMOS or PMOS, 1:N.

Columns line up by units. Both rows hold one common-centroid order of two-finger units, and each cascode
unit stands centred over its branch's source unit, so that the middle columns of the two lie on one
Metal1 line, the branch's middle node. The source row is one Activ strip on shared rail columns, while
each cascode unit has an Activ of its own, because cascodes of different branches share no diffusion;
both rows therefore step by two source gate pitches, and the source pitch widens where a long cascode
would leave less than Act.b between cascode units.
"""

import re
from dataclasses import dataclass
from math import ceil

import laygo2.object as lo

from .. import tech, templates
from ..units import device_size, whole_number
from . import common

ROW0_Y = 3000
STEP = tech.TRACK_PITCH
UNIT = common.UNIT_FINGERS
MOST_UNITS = tech.MAX_ROW_FINGERS // UNIT
RAIL = {"nmos": ("ptap", "vss"), "pmos": ("ntap", "vdd")}
BRANCHES = ("reference", "first output", "second output")
MIDDLE = {"reference": "m_ref", "first output": "m1", "second output": "m2"}
DRAIN = {"reference": "d_ref", "first output": "d1", "second output": "d2"}
DEVICE = {"reference": "REF", "first output": "1", "second output": "2"}
NET_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")

# Room that a cascode unit takes beyond its two gate pitches: the ends of its Activ and Act.b to the next unit.
CASCODE_SPREAD = 2 * tech.DIFFUSION_END - tech.DIFFUSION_COLUMN + tech.RULES["Act.b"]


@dataclass(frozen=True)
class Plan:
    """Checked parameters of one stack, shared by the layout and the schematic."""

    kind: str
    source: tuple          # finger width and length, nm
    cascode: tuple
    reference_units: int
    ratio: int
    branches: tuple
    order: tuple           # branch of each unit along the rows
    source_gates: dict     # branch -> gate net
    cascode_gates: dict

    @property
    def rail(self):
        return RAIL[self.kind][1]

    @property
    def ring(self):
        return RAIL[self.kind][0]

    def units(self, branch):
        return self.reference_units * (1 if branch == "reference" else self.ratio)

    def gate_nets(self):
        """Gate nets in the order of first use, source gates first."""
        nets = [self.source_gates[branch] for branch in self.branches]
        nets += [self.cascode_gates[branch] for branch in self.branches]
        return list(dict.fromkeys(nets))

    def ports(self):
        return (self.gate_nets() + [MIDDLE[branch] for branch in self.branches]
                + [DRAIN[branch] for branch in self.branches] + [self.rail])


def _branch_nets(nets, branches, row, reserved):
    """One gate net for each branch from a single name or from one name a branch."""
    if isinstance(nets, str):
        nets = [nets] * len(branches)
    elif isinstance(nets, (list, tuple)) and len(nets) == len(branches):
        nets = list(nets)
    else:
        raise ValueError(f"{row} gate nets must be one name or {len(branches)} names (reference first), not {nets!r}")
    for net in nets:
        if not isinstance(net, str) or not NET_NAME.fullmatch(net):
            raise ValueError(f"{row} gate net {net!r} is not a plain net name (a letter, then letters, digits or _)")
        if net in reserved:
            raise ValueError(f"{row} gate net {net!r} is already a port of the stack: {', '.join(sorted(reserved))}")
    return dict(zip(branches, nets))


def check(kind, source_width, source_length, cascode_width, cascode_length, reference_units, ratio,
          outputs=1, source_gates="gs", cascode_gates="gc", kit=tech.KIT):
    """The stack's Plan, or a one-line refusal of the first parameter that cannot be drawn."""
    if kind not in RAIL:
        raise ValueError(f"device kind must be nmos or pmos, not {kind!r}")
    source = device_size(source_width, source_length, kit)
    cascode = device_size(cascode_width, cascode_length, kit)
    whole_number(reference_units, "reference units", MOST_UNITS)
    whole_number(ratio, "ratio N", MOST_UNITS)
    whole_number(outputs, "outputs", 2)
    branches = BRANCHES[:1 + outputs]
    fingers = UNIT * reference_units * (1 + outputs * ratio)
    whole_number(fingers, "fingers per row (reference and outputs)", tech.MAX_ROW_FINGERS)

    # outputs first, so that a tie puts them outside the reference
    counts = {branch: reference_units * ratio for branch in branches[1:]}
    counts["reference"] = reference_units
    order = common.centroid_order(counts)

    reserved = {MIDDLE[branch] for branch in branches} | {DRAIN[branch] for branch in branches} | {"vdd", "vss"}
    source_nets = _branch_nets(source_gates, branches, "source", reserved)
    cascode_nets = _branch_nets(cascode_gates, branches, "cascode", reserved)
    shared = sorted(set(source_nets.values()) & set(cascode_nets.values()))
    if shared:
        raise ValueError(f"gate net {shared[0]!r} cannot drive both a source and a cascode row")
    return Plan(kind, source, cascode, reference_units, ratio, branches, tuple(order), source_nets, cascode_nets)


def source_pitch(plan):
    """The gate pitch of the source row: its own, or wider where the cascode units need the room.

    A widened pitch grows in steps of two grid points, so that each gate stays centred between its columns.
    """
    least = tech.gate_pitch(plan.source[1])
    needed = tech.gate_pitch(plan.cascode[1]) + ceil(CASCODE_SPREAD / 2)
    if needed <= least:
        return least
    step = 2 * tech.GRID
    return least + ceil((needed - least) / step) * step


class StackLayout:
    """The drawn stack with its plan and rows, for tests to read back against."""

    def __init__(self, design, plan, rows):
        self.design, self.plan, self.rows = design, plan, rows


def mirror_stack(name, kind, source_width, source_length, cascode_width, cascode_length, reference_units, ratio,
                 outputs=1, source_gates="gs", cascode_gates="gc", kit=tech.KIT):
    """Draw the stack; finger widths and lengths in um, each output ratio times reference_units units."""
    plan = check(kind, source_width, source_length, cascode_width, cascode_length, reference_units, ratio,
                 outputs, source_gates, cascode_gates, kit)
    (source_w, source_l), (cascode_w, cascode_l) = plan.source, plan.cascode
    order, rail = plan.order, plan.rail
    source = templates.RowGeometry(kind, source_w, source_l, UNIT, [plan.source_gates[branch] for branch in order],
                                   strap="bottom", pitch=source_pitch(plan))
    cascode = templates.RowGeometry(kind, cascode_w, cascode_l, UNIT, ["cascode"], strap="top")
    pitch, cascode_pitch, units = source.pitch, cascode.pitch, len(order)

    # tracks: source gates below, rail, middle nodes and drains between the rows, cascode gates above
    source_nets = list(dict.fromkeys(plan.source_gates[branch] for branch in plan.branches))
    cascode_nets = list(dict.fromkeys(plan.cascode_gates[branch] for branch in plan.branches))
    between = [rail] + [MIDDLE[branch] for branch in plan.branches] + [DRAIN[branch] for branch in plan.branches]
    rows_y = [ROW0_Y, ROW0_Y + source_w + (len(between) + 1) * STEP]
    tracks = {net: rows_y[0] - (3 + 2 * number) * STEP // 2 for number, net in enumerate(source_nets)}
    tracks["strap 0"] = rows_y[0] + sum(source.strap_y()) // 2
    tracks["row 0"] = rows_y[0] + source_w // 2
    tracks.update({net: rows_y[0] + source_w + (number + 1) * STEP for number, net in enumerate(between)})
    tracks["row 1"] = rows_y[1] + cascode_w // 2
    tracks["strap 1"] = rows_y[1] + sum(cascode.strap_y()) // 2
    tracks.update({net: rows_y[1] + cascode_w + (3 + 2 * number) * STEP // 2
                   for number, net in enumerate(cascode_nets)})
    heights = sorted(tracks.values())
    index = {track: heights.index(y) for track, y in tracks.items()}
    total_height = max(heights) + 2 * STEP

    # source columns, and the two drain columns of the cascode unit over each source unit
    offset = templates.COLUMN_OFFSET
    m1 = tech.routing_grid("Metal1", "Metal2", (pitch, [offset]), (total_height, heights), name="stack_m1_m2")
    drain_columns = [offset + pitch - cascode_pitch, offset + pitch + cascode_pitch]
    drains = tech.routing_grid("Metal1", "Metal2", (2 * pitch, drain_columns), (total_height, heights),
                               name="stack_drains_m1_m2")
    placement = tech.placement_grid(pitch, total_height, rows=rows_y, name="stack_placement")
    over_units = lo.PlacementGrid(
        name="stack_cascodes",
        vgrid=lo.OneDimGrid(name="stack_cascodes_v", scope=[0, pitch], elements=[pitch - cascode_pitch]),
        hgrid=lo.OneDimGrid(name="stack_cascodes_h", scope=[0, total_height], elements=rows_y))

    # cascode units over the source units, with a dummy one unit pitch beyond each end
    design = lo.Design(name=name, libname="russet")
    common.place_row(design, placement, source, 0, "sources")
    for unit, branch in enumerate(order):
        params = {"kind": kind, "width": cascode_w, "length": cascode_l, "fingers": UNIT,
                  "gates": [plan.cascode_gates[branch]], "strap": "top"}
        design.place(templates.mos_row.generate(name=f"cascode{unit}", params=params), over_units, [2 * unit, 1])
    dummy = templates.dummy_params(kind, cascode_w, cascode_l, common.DUMMY_FINGERS, "top")
    for side, column in (("left", -2), ("right", 2 * units)):
        design.place(templates.mos_row.generate(name=f"cascodes_dummy_{side}", params=dummy), over_units, [column, 1])
    if kind == "pmos":
        half = (2 * tech.DIFFUSION_END - tech.DIFFUSION_COLUMN) // 2 + cascode_pitch
        centre = templates.COLUMN_OFFSET
        common.cover_psd(design, cascode, centre - pitch - half, centre + (2 * units + 1) * pitch + half, rows_y[1])

    # source row to the rail, middle nodes and source gates; each middle line goes on up to its cascode unit
    common.route_unit_row(design, m1, index, source, rail, [MIDDLE[branch] for branch in order],
                          [plan.source_gates[branch] for branch in order], row="row 0", strap="strap 0")
    for unit, branch in enumerate(order):
        column = UNIT * unit + 1
        design.route(grid=m1, mn=[[column, index["row 0"]], [column, index["row 1"]]])
        design.route(grid=m1, mn=[[column, index["strap 1"]], [column, index[plan.cascode_gates[branch]]]])
        design.via(grid=m1, mn=[column, index[plan.cascode_gates[branch]]])
        for side in (2 * unit, 2 * unit + 1):
            design.route(grid=drains, mn=[[side, index["row 1"]], [side, index[DRAIN[branch]]]])
            design.via(grid=drains, mn=[side, index[DRAIN[branch]]])

    left, right = common.left_dummy(pitch), common.right_dummy(pitch, source.count) + common.DUMMY_FINGERS
    nets = source_nets + between + cascode_nets
    common.draw_tracks(design, m1, index, nets, left, right, pins=[net for net in nets if net != rail])

    inner = common.ring_inner(source, tracks[source_nets[-1]], tracks[cascode_nets[-1]])
    common.add_ring(design, plan.ring, inner, rail)
    common.join_rail(design, inner, tracks[rail])
    common.tie_dummies(design, source, rows_y[0], inner)
    common.tie_dummy_pair(design, cascode, -pitch - cascode_pitch, (2 * units + 1) * pitch - cascode_pitch,
                          rows_y[1], inner)
    return StackLayout(design, plan, rows_y)

