"""laygo2 templates for SG13G2: a row of MOS fingers and a guard ring.

A row is one Activ strip with its gates at the gate pitch of its length. Its fingers are grouped into
units, each with a poly strap and contacts on one side of the row, and consecutive units on the same
gate net share one strap. Every diffusion column carries a contacted Metal1 strip. The origin of a row
is the lower left corner of its Activ, and diffusion column k is centred at x = COLUMN_OFFSET + k pitch.
"""

import numpy as np

import laygo2.object as lo

from . import tech

R = tech.RULES
COLUMN_OFFSET = R["Cnt.c"] + R["Cnt.a"] // 2
STRAP_GAP = 220            # poly strap to Activ; well above Gat.d and Cnt.e so the gate wire keeps M1.b from the strips
STRAP_HEIGHT = R["Cnt.a"] + 2 * R["Cnt.d"]
PSD_MARGIN = max(R["pSD.c"], R["pSD.i"])


def _rect(x0, y0, x1, y1, layer, purpose="drawing", netname=None):
    return lo.Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, purpose], netname=netname)


def contact_row(start, stop):
    """Centres of contacts spaced at the contact pitch and centred in [start, stop]."""
    count = (stop - start + R["Cnt.b"]) // tech.CONTACT_PITCH
    if count < 1:
        raise ValueError(f"no contact fits in {stop - start} nm")
    span = count * tech.CONTACT_PITCH - R["Cnt.b"]
    first = start + (stop - start - span) // 2 + R["Cnt.a"] // 2
    first = first // tech.GRID * tech.GRID
    return [first + index * tech.CONTACT_PITCH for index in range(count)]


def _contact(x, y, name, elements):
    half = R["Cnt.a"] // 2
    elements[name] = _rect(x - half, y - half, x + half, y + half, "Cont")


class RowGeometry:
    """Coordinates of one MOS row, shared by the template and by the generators that route it."""

    def __init__(self, kind, width, length, fingers, gates, strap="bottom", tie=False, pitch=None):
        if kind not in ("nmos", "pmos"):
            raise ValueError(f"device kind must be nmos or pmos, not {kind!r}")
        if strap not in ("bottom", "top"):
            raise ValueError(f"the gate strap goes at the bottom or the top, not {strap!r}")
        tech.check_size(width, length)
        if fingers < 1 or not gates:
            raise ValueError("a row needs at least one unit of at least one finger")
        tech.check_row(fingers * len(gates))
        self.kind, self.width, self.length = kind, width, length
        self.fingers, self.gates, self.strap, self.tie = fingers, list(gates), strap, tie
        least = tech.gate_pitch(length)
        self.pitch = least if pitch is None else pitch
        if self.pitch < least or self.pitch % tech.GRID:
            raise ValueError(f"a gate pitch of {self.pitch} nm does not fit a gate of {length} nm on the "
                             f"{tech.GRID} nm grid; the least is {least} nm")
        # a wider pitch centres each gate between its two contact columns
        self.shift = (self.pitch - least) // 2 // tech.GRID * tech.GRID
        self.count = fingers * len(self.gates)

    def column_x(self, column):
        return COLUMN_OFFSET + column * self.pitch

    def gate_x(self, finger):
        return tech.DIFFUSION_END + self.shift + finger * self.pitch

    @property
    def activ(self):
        return (0, 0, 2 * tech.DIFFUSION_END - tech.DIFFUSION_COLUMN + self.count * self.pitch, self.width)

    def strap_y(self):
        """Bottom and top of the poly strap."""
        if self.strap == "bottom":
            return -STRAP_GAP - STRAP_HEIGHT, -STRAP_GAP
        return self.width + STRAP_GAP, self.width + STRAP_GAP + STRAP_HEIGHT

    def strap_groups(self):
        """Runs of consecutive units on one gate net, as (net, first unit, last unit)."""
        groups = []
        for unit, net in enumerate(self.gates):
            if groups and groups[-1][0] == net:
                groups[-1][2] = unit
            else:
                groups.append([net, unit, unit])
        return [tuple(group) for group in groups]

    def strap_x(self, first_unit, last_unit):
        left = self.gate_x(first_unit * self.fingers)
        right = self.gate_x((last_unit + 1) * self.fingers - 1) + self.length
        return left, right

    def gate_metal(self, first_unit, last_unit):
        """The Metal1 piece over a strap's contacts; a tied dummy widens it over its end columns."""
        low, high = self.strap_y()
        low, high = low + R["Cnt.d"], high - R["Cnt.d"]
        left, right = self.strap_x(first_unit, last_unit)
        if self.tie:
            half = tech.SOURCE_DRAIN_METAL // 2
            left = min(left, self.column_x(first_unit * self.fingers) - half)
            right = max(right, self.column_x((last_unit + 1) * self.fingers) + half)
        return left, low, right, high

    def column_metal(self, column):
        """The Metal1 strip over a diffusion column's contacts."""
        ys = contact_row(R["Cnt.c"], self.width - R["Cnt.c"])
        half = tech.SOURCE_DRAIN_METAL // 2
        low = ys[0] - R["Cnt.a"] // 2 - R["M1.c1"]
        high = ys[-1] + R["Cnt.a"] // 2 + R["M1.c1"]
        if self.tie:
            strap_low, strap_high = self.strap_y()
            low, high = (strap_low + R["Cnt.d"], high) if self.strap == "bottom" else (low, strap_high - R["Cnt.d"])
        x = self.column_x(column)
        return x - half, low, x + half, high


def _row_elements(geometry):
    g = geometry
    elements, pins = {}, {}
    x0, y0, x1, y1 = g.activ
    elements["activ"] = _rect(x0, y0, x1, y1, "Activ")
    if g.kind == "pmos":
        # pSD also covers the whole strap so that no implant edge crosses the gate poly
        strap_low, strap_high = g.strap_y()
        low = min(y0 - PSD_MARGIN, strap_low - R["Cnt.d"])
        high = max(y1 + PSD_MARGIN, strap_high + R["Cnt.d"])
        elements["psd"] = _rect(x0 - PSD_MARGIN, low, x1 + PSD_MARGIN, high, "pSD")
        margin = R["NW.c"]
        elements["nwell"] = _rect(x0 - margin, low - margin, x1 + margin, high + margin, "NWell")

    # gates and straps
    strap_low, strap_high = g.strap_y()
    for finger in range(g.count):
        left = g.gate_x(finger)
        low = strap_low if g.strap == "bottom" else -R["Gat.c"]
        high = g.width + R["Gat.c"] if g.strap == "bottom" else strap_high
        elements[f"gate{finger}"] = _rect(left, low, left + g.length, high, "GatPoly")
    for index, (net, first, last) in enumerate(g.strap_groups()):
        left, right = g.strap_x(first, last)
        elements[f"strap{index}"] = _rect(left, strap_low, right, strap_high, "GatPoly")
        centre_y = (strap_low + strap_high) // 2
        for number, x in enumerate(contact_row(left + R["Cnt.d"], right - R["Cnt.d"])):
            _contact(x, centre_y, f"strap{index}_contact{number}", elements)
        metal = g.gate_metal(first, last)
        elements[f"strap{index}_metal"] = _rect(*metal, "Metal1")
        pins[f"gate{index}"] = lo.Pin(xy=[metal[:2], metal[2:]], layer=["Metal1", "pin"], netname=net)

    # diffusion columns
    for column in range(g.count + 1):
        x = g.column_x(column)
        for number, y in enumerate(contact_row(R["Cnt.c"], g.width - R["Cnt.c"])):
            _contact(x, y, f"column{column}_contact{number}", elements)
        metal = g.column_metal(column)
        elements[f"column{column}_metal"] = _rect(*metal, "Metal1")
        pins[f"column{column}"] = lo.Pin(xy=[metal[:2], metal[2:]], layer=["Metal1", "pin"], netname=f"column{column}")
    return elements, pins


def _row_geometry(params):
    return RowGeometry(params["kind"], params["width"], params["length"], params["fingers"],
                       params["gates"], params.get("strap", "bottom"), params.get("tie", False),
                       params.get("pitch"))


def _row_bbox(params):
    x0, y0, x1, y1 = _row_geometry(params).activ
    return np.array([[x0, y0], [x1, y1]])


def _row_pins(params):
    return _row_elements(_row_geometry(params))[1]


def _row_generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
    elements, pins = _row_elements(_row_geometry(params))
    x0, y0, x1, y1 = _row_geometry(params).activ
    return lo.VirtualInstance(name=name, libname="russet", cellname="mos_row", xy=np.array([0, 0]),
                              native_elements=elements, shape=shape, pitch=pitch, unit_size=[x1 - x0, y1 - y0],
                              pins=pins, transform=transform, params=params)


mos_row = lo.UserDefinedTemplate(name="mos_row", bbox_func=_row_bbox, pins_func=_row_pins, generate_func=_row_generate)


def dummy_params(kind, width, length, fingers, strap, pitch=None):
    """A one-unit row with its gate and every column joined on Metal1, to be tied to the rail."""
    return {"kind": kind, "width": width, "length": length, "fingers": fingers, "gates": ["dummy"],
            "strap": strap, "tie": True, "pitch": pitch}


# Guard ring
def ring_box(params):
    """Outer box of the ring's Activ for an inner box given in params."""
    (x0, y0), (x1, y1) = params["inner"]
    width = tech.TIE_WIDTH
    return x0 - width, y0 - width, x1 + width, y1 + width


def _ring_elements(params):
    kind = params["kind"]
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"a guard ring is ptap or ntap, not {kind!r}")
    (x0, y0), (x1, y1) = params["inner"]
    if x1 - x0 < tech.RULES["Act.b"] or y1 - y0 < tech.RULES["Act.b"]:
        raise ValueError("a guard ring needs an inner box of at least Act.b each way")
    ox0, oy0, ox1, oy1 = ring_box(params)
    net = params.get("net", "vss" if kind == "ptap" else "vdd")
    sides = {"bottom": (ox0, oy0, ox1, y0), "top": (ox0, y1, ox1, oy1),
             "left": (ox0, y0, x0, y1), "right": (x1, y0, ox1, y1)}
    elements, pins = {}, {}
    for side, box in sides.items():
        elements[f"activ_{side}"] = _rect(*box, "Activ")
        elements[f"metal_{side}"] = _rect(*box, "Metal1")
    if kind == "ptap":
        margin = tech.RULES["pSD.c1"]
        for side, (a, b, c, d) in sides.items():
            elements[f"psd_{side}"] = _rect(a - margin, b - margin, c + margin, d + margin, "pSD")
    else:
        margin = tech.RULES["NW.e"]
        elements["nwell"] = _rect(ox0 - margin, oy0 - margin, ox1 + margin, oy1 + margin, "NWell")

    # contacts along each side, clear of the corner contacts
    centre = tech.TIE_WIDTH // 2
    for name, y in (("bottom", oy0 + centre), ("top", oy1 - centre)):
        for number, x in enumerate(contact_row(ox0 + tech.RULES["Cnt.c"], ox1 - tech.RULES["Cnt.c"])):
            _contact(x, y, f"contact_{name}{number}", elements)
    clearance = tech.RULES["Cnt.b"] - tech.RULES["Cnt.c"]
    for name, x in (("left", ox0 + centre), ("right", ox1 - centre)):
        for number, y in enumerate(contact_row(y0 + clearance, y1 - clearance)):
            _contact(x, y, f"contact_{name}{number}", elements)
    pins["ring"] = lo.Pin(xy=[[ox0, oy0], [ox1, y0]], layer=["Metal1", "pin"], netname=net)
    return elements, pins


def _ring_bbox(params):
    x0, y0, x1, y1 = ring_box(params)
    return np.array([[x0, y0], [x1, y1]])


def _ring_generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
    elements, pins = _ring_elements(params)
    x0, y0, x1, y1 = ring_box(params)
    return lo.VirtualInstance(name=name, libname="russet", cellname="guard_ring", xy=np.array([0, 0]),
                              native_elements=elements, shape=shape, pitch=pitch, unit_size=[x1 - x0, y1 - y0],
                              pins=pins, transform=transform, params=params)


guard_ring = lo.UserDefinedTemplate(name="guard_ring", bbox_func=_ring_bbox,
                                    pins_func=lambda params=None: _ring_elements(params)[1],
                                    generate_func=_ring_generate)
