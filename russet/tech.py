"""SG13G2 technology for our laygo2 templates.

Every length is an integer number of nanometres, the unit of our laygo2 designs and of the GDS database
(1 dbu = 1 nm). Layer numbers come from the kit's KLayout layer table (sg13g2.lyp) and rule values from
the kit's DRC rule table; each rule is given once here under the kit's name.
"""

import numpy as np

import laygo2.object as lo

KIT = "ihp-sg13g2"
GRID = 5

# Layer map: name -> (GDS layer, {purpose: datatype})
LAYERS = {
    "Activ": (1, {"drawing": 0, "pin": 2}),
    "GatPoly": (5, {"drawing": 0, "pin": 2}),
    "Cont": (6, {"drawing": 0}),
    "nSD": (7, {"drawing": 0, "block": 21}),
    "Metal1": (8, {"drawing": 0, "pin": 2, "text": 25}),
    "Metal2": (10, {"drawing": 0, "pin": 2, "text": 25}),
    "pSD": (14, {"drawing": 0}),
    "Via1": (19, {"drawing": 0}),
    "IND": (27, {"drawing": 0}),
    "Via2": (29, {"drawing": 0}),
    "Metal3": (30, {"drawing": 0, "pin": 2, "text": 25}),
    "NWell": (31, {"drawing": 0, "pin": 2}),
    "MIM": (36, {"drawing": 0}),
    "PWell": (46, {"drawing": 0, "block": 21}),
    "Via3": (49, {"drawing": 0}),
    "Metal4": (50, {"drawing": 0, "pin": 2, "text": 25}),
    "Via4": (66, {"drawing": 0}),
    "Metal5": (67, {"drawing": 0, "pin": 2, "text": 25}),
    "TopVia1": (125, {"drawing": 0}),
    "TopMetal1": (126, {"drawing": 0, "pin": 2, "text": 25}),
    "TopMetal2": (134, {"drawing": 0, "pin": 2, "text": 25}),
    "Vmim": (129, {"drawing": 0}),
    "prBoundary": (189, {"drawing": 0}),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}

# Design rules, in nm, under the kit's names
RULES = {
    "Act.a": 150,    # Activ width
    "Act.b": 210,    # Activ space
    "Act.c": 230,    # Activ extension beyond the gate
    "Gat.a": 130,    # GatPoly width
    "Gat.b": 180,    # GatPoly space
    "Gat.c": 180,    # GatPoly end cap over Activ
    "Gat.d": 70,     # GatPoly space to Activ
    "Cnt.a": 160,    # Cont size
    "Cnt.b": 180,    # Cont space
    "Cnt.c": 70,     # Activ enclosure of Cont
    "Cnt.d": 70,     # GatPoly enclosure of Cont
    "Cnt.e": 140,    # Cont on GatPoly space to Activ
    "Cnt.f": 110,    # Cont on Activ space to GatPoly
    "M1.a": 160,     # Metal1 width
    "M1.b": 180,     # Metal1 space
    "M1.c1": 50,     # Metal1 end cap over Cont
    "V1.a": 190,     # Via1 size
    "V1.b": 220,     # Via1 space
    "V1.c": 10,      # Metal1 enclosure of Via1
    "V1.c1": 50,     # Metal1 end cap over Via1
    "Mn.a": 200,     # Metal2 to Metal5 width
    "Mn.b": 210,     # Metal2 to Metal5 space
    "Vn.a": 190,     # Via2 to Via4 size
    "Vn.b": 220,     # Via2 to Via4 space
    "Vn.c": 5,       # metal enclosure of Via2 to Via4
    "Vn.c1": 50,     # metal end cap over Via2 to Via4
    "pSD.a": 310,    # pSD width
    "pSD.c": 180,    # pSD enclosure of P+ Activ in NWell
    "pSD.c1": 30,    # pSD enclosure of P+ Activ in PWell
    "pSD.d": 180,    # pSD space to N+ Activ in PWell
    "pSD.i": 300,    # pSD enclosure of a PFET gate
    "pSD.j": 300,    # pSD space to an NFET gate
    "NW.a": 620,     # NWell width
    "NW.c": 310,     # NWell enclosure of P+ Activ
    "NW.d": 310,     # NWell space to N+ Activ outside it
    "NW.e": 240,     # NWell enclosure of an NWell tie
    "NW.f": 240,     # NWell space to a substrate tie
    "M1.e": 220,     # Metal1 space beside a wide line
    "M1.f": 600,     # Metal1 space beside a very wide line
    "Mn.e": 240,     # Metal2 to Metal5 space beside a wide line
    "Mn.f": 600,     # Metal2 to Metal5 space beside a very wide line
    "TM2.bR": 5000,  # TopMetal2 space beside a wide line
    "LU.b": 20000,   # N+ Activ in PWell to the nearest substrate tie, at most
    "TV1.a": 420,    # TopVia1 size
    "TV1.c": 100,    # Metal5 enclosure of TopVia1
    "TV1.d": 420,    # TopMetal1 enclosure of TopVia1
    "TM1.a": 1640,   # TopMetal1 width
    "TM1.b": 1640,   # TopMetal1 space
    "Mim.a": 1140,   # MIM width
    "Mim.b": 600,    # MIM space
    "Mim.c": 600,    # Metal5 enclosure of MIM
    "Mim.d": 360,    # MIM enclosure of Vmim
    "Mim.e": 600,    # TopMetal1 space to MIM
    "Mim.f": 1300000,      # MIM area of a device, nm2 (1.3 um2)
    "Mim.g": 5625000000,   # largest MIM area of a device, nm2 (5625 um2)
    "Rppd.a": 500,   # GatPoly width of an rppd
    "Rppd.e": 500,   # SalBlock length of an rppd
}

# Width and parallel run, in nm, that a line must exceed for its wide-metal spacing rule to apply
WIDE_LINES = {
    "M1.e": (300, 1000),
    "M1.f": (10000, 10000),
    "Mn.e": (390, 1000),
    "Mn.f": (10000, 10000),
    "TM2.bR": (5000, 50000),
}

# Derived pitches
CONTACT_PITCH = RULES["Cnt.a"] + RULES["Cnt.b"]
DIFFUSION_COLUMN = 2 * RULES["Cnt.f"] + RULES["Cnt.a"]       # between two gates
DIFFUSION_END = RULES["Cnt.c"] + RULES["Cnt.a"] + RULES["Cnt.f"]  # beyond the last gate
TIE_WIDTH = RULES["Cnt.a"] + 2 * RULES["Cnt.c"]              # Activ of a tie ring
SOURCE_DRAIN_METAL = RULES["V1.a"] + 2 * RULES["V1.c"]      # M1 strip that lands a Via1
TRACK_WIDTH = 300                                            # Metal2 to Metal5 routing wire
TRACK_PITCH = 600

MIN_FINGER_WIDTH = 150   # the kit's smallest sg13_lv_nmos and sg13_lv_pmos w
MIN_LENGTH = 130         # Gat.a1 and Gat.a2

# The kit's PCell technology table (sg13g2_tech_mod.json) gives nmos_maxW, nmos_maxL, pmos_maxW and
# pmos_maxL as 10 um for sg13_lv_nmos and sg13_lv_pmos.
MAX_FINGER_WIDTH = 10000
MAX_LENGTH = 10000

# The same table gives rppd_maxW and rppd_maxL as 1 mm. Its rppd_minW and rppd_minL equal Rppd.a and Rppd.e.
MAX_RPPD_WIDTH = 1000000
MAX_RPPD_LENGTH = 1000000

# The longest row the OTA needs, the 1:22 tail source in two-finger units, holds 46 fingers; a bound of
# 200 leaves room for the MDAC's switches and keeps every build to seconds and megabytes.
MAX_ROW_FINGERS = 200


def gate_pitch(length):
    """Centre-to-centre distance of two gates that share a contacted diffusion."""
    return length + DIFFUSION_COLUMN


def allowed_width():
    return f"{max(MIN_FINGER_WIDTH, TIE_WIDTH) / 1000:g} um to {MAX_FINGER_WIDTH / 1000:g} um"


def allowed_length():
    return f"{MIN_LENGTH / 1000:g} um to {MAX_LENGTH / 1000:g} um"


def check_size(width, length):
    """Refuse a finger, in nm, that the kit or our template cannot draw."""
    if width < MIN_FINGER_WIDTH:
        raise ValueError(f"finger width of {width / 1000:g} um is below the kit's minimum of {MIN_FINGER_WIDTH / 1000:g} um")
    if width < TIE_WIDTH:
        raise ValueError(f"finger width of {width / 1000:g} um is below {TIE_WIDTH / 1000:g} um, "
                         "the narrowest Activ that holds a contact (Cnt.a and two Cnt.c)")
    if width > MAX_FINGER_WIDTH:
        raise ValueError(f"finger width of {width / 1000:g} um is above the kit's maximum of "
                         f"{MAX_FINGER_WIDTH / 1000:g} um; the allowed range is {allowed_width()}")
    if length < MIN_LENGTH:
        raise ValueError(f"gate length of {length / 1000:g} um is below the kit's minimum of {MIN_LENGTH / 1000:g} um")
    if length > MAX_LENGTH:
        raise ValueError(f"gate length of {length / 1000:g} um is above the kit's maximum of "
                         f"{MAX_LENGTH / 1000:g} um; the allowed range is {allowed_length()}")


def _um(nm):
    """A size in nm as micrometres to the last nanometre, without trailing zeros."""
    return f"{nm / 1000:.3f}".rstrip("0").rstrip(".")


def allowed_rppd_width():
    return f"{_um(RULES['Rppd.a'])} um to {_um(MAX_RPPD_WIDTH)} um"


def allowed_rppd_length():
    return f"{_um(RULES['Rppd.e'])} um to {_um(MAX_RPPD_LENGTH)} um"


def check_rppd(width, length):
    """Refuse an rppd body, in nm, outside the kit's range of width and length."""
    bounds = (("width", width, "Rppd.a", RULES["Rppd.a"], "rppd_maxW", MAX_RPPD_WIDTH, allowed_rppd_width()),
              ("length", length, "Rppd.e", RULES["Rppd.e"], "rppd_maxL", MAX_RPPD_LENGTH, allowed_rppd_length()))
    for what, value, least_rule, least, most_rule, most, allowed in bounds:
        if value < least:
            raise ValueError(f"rppd {what} of {_um(value)} um is below the kit's minimum of {_um(least)} um "
                             f"({least_rule}); the allowed range is {allowed}")
        if value > most:
            raise ValueError(f"rppd {what} of {_um(value)} um is above the kit's maximum of {_um(most)} um "
                             f"({most_rule}); the allowed range is {allowed}")


def check_row(fingers):
    """Refuse a row longer than MAX_ROW_FINGERS, dummies left out."""
    if fingers > MAX_ROW_FINGERS:
        raise ValueError(f"a row of {fingers} fingers is above the bound of {MAX_ROW_FINGERS} fingers per row")


def check_kit(kit):
    if kit != KIT:
        raise ValueError(f"unknown process kit {kit!r}: russet draws only for {KIT}")


def layer(name, purpose="drawing"):
    number, purposes = LAYERS[name]
    if purpose not in purposes:
        raise KeyError(f"layer {name} has no {purpose} purpose in the map")
    return number, purposes[purpose]


def placement_grid(pitch_x, pitch_y, rows=(0,), name="placement"):
    """A laygo2 placement grid of one gate pitch by a period of rows, starting at the given heights."""
    return lo.PlacementGrid(
        name=name,
        vgrid=lo.OneDimGrid(name=name + "_v", scope=[0, pitch_x], elements=[0]),
        hgrid=lo.OneDimGrid(name=name + "_h", scope=[0, pitch_y], elements=list(rows)),
    )


def via_template(lower):
    """A laygo2 template for one via cut from metal `lower` to the metal above it."""
    cut_name = VIAS[lower]
    half = (RULES["V1.a"] if lower == "Metal1" else RULES["Vn.a"]) // 2

    def bbox(params=None):
        return np.array([[-half, -half], [half, half]])

    def pins(params=None):
        return {}

    def generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        cut = lo.Rect(xy=[[-half, -half], [half, half]], layer=[cut_name, "drawing"])
        return lo.VirtualInstance(name=name, libname="russet", cellname=cut_name.lower(), xy=np.array([0, 0]),
                                  native_elements={"cut": cut}, shape=shape, pitch=pitch,
                                  unit_size=[2 * half, 2 * half], pins={}, transform=transform, params=params)

    return lo.UserDefinedTemplate(name=cut_name.lower(), bbox_func=bbox, pins_func=pins, generate_func=generate)


def _wire(metal):
    """Width and end extension past a via centre of a routing wire on this metal."""
    if metal == "Metal1":
        return SOURCE_DRAIN_METAL, RULES["V1.c1"] + RULES["V1.a"] // 2
    return TRACK_WIDTH, RULES["Vn.c1"] + RULES["Vn.a"] // 2


def routing_grid(vertical, horizontal, vertical_x, horizontal_y, name=None):
    """A laygo2 routing grid with vertical wires on one metal and horizontal wires on an adjacent one.

    vertical_x and horizontal_y are (period, offsets) pairs. A Metal1 wire is a source-drain strip wide,
    every other wire one routing track. Wires end one via end cap past the last via centre.
    """
    if abs(METALS.index(vertical) - METALS.index(horizontal)) != 1:
        raise ValueError(f"{vertical} and {horizontal} are not adjacent metals")
    lower = min(vertical, horizontal, key=METALS.index)
    (period_x, offsets_x), (period_y, offsets_y) = vertical_x, horizontal_y
    width_v, end_v = _wire(vertical)
    width_h, end_h = _wire(horizontal)
    nv, nh = len(offsets_x), len(offsets_y)
    via = via_template(lower)
    return lo.RoutingGrid(
        name=name or f"routing_{vertical}_{horizontal}",
        vgrid=lo.OneDimGrid(name="v", scope=[0, period_x], elements=list(offsets_x)),
        hgrid=lo.OneDimGrid(name="h", scope=[0, period_y], elements=list(offsets_y)),
        vwidth=lo.CircularMapping([width_v] * nv),
        hwidth=lo.CircularMapping([width_h] * nh),
        vextension=lo.CircularMapping([end_v] * nv),
        hextension=lo.CircularMapping([end_h] * nh),
        vlayer=lo.CircularMapping([[vertical, "drawing"]] * nv, dtype=object),
        hlayer=lo.CircularMapping([[horizontal, "drawing"]] * nh, dtype=object),
        pin_vlayer=lo.CircularMapping([[vertical, "pin"]] * nv, dtype=object),
        pin_hlayer=lo.CircularMapping([[horizontal, "pin"]] * nh, dtype=object),
        viamap=lo.CircularMappingArray(np.array([[via] * nh] * nv, dtype=object), dtype=object),
        primary_grid="vertical",
    )


# Preferred directions: Metal1 and Metal3 vertical inside cells, Metal2 horizontal, Metal4 and Metal5 for supplies
GRID_PAIRS = [("Metal1", "Metal2"), ("Metal3", "Metal2"), ("Metal3", "Metal4"), ("Metal5", "Metal4")]


def metal_grids():
    """The project's default routing grids for Metal1 to Metal5 on the 600 nm track pitch."""
    track = (TRACK_PITCH, [0])
    return {f"{vertical}_{horizontal}": routing_grid(vertical, horizontal, track, track)
            for vertical, horizontal in GRID_PAIRS}
