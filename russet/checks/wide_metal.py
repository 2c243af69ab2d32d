"""Spacing beside wide metal lines: the kit's M1.e, M1.f, Mn.e, Mn.f and TM2.bR.

Each rule applies beside a line wider than its width over a parallel run longer than its run. As in the kit's
deck, the wide part of a layer is what survives shrinking the layer by half that width and growing it back,
and every shape of the layer is checked against the wide part by a Euclidean separation check whose edges
must project onto each other over more than the run. TopMetal2 inside IND is no wide line, as in the kit.
"""

import sys

import klayout.db as kdb

from .. import tech
from .markers import Marker, main as run_files, region, require, to_dbu

TITLE = "wide-metal spacing"

# Marker name as the kit's deck prints it, layer, and rule name in tech.RULES
CHECKS = [("M1.e", "Metal1", "M1.e"), ("M1.f", "Metal1", "M1.f")]
CHECKS += [(f"M{metal[-1]}.{kind}", metal, f"Mn.{kind}") for metal in tech.METALS[1:] for kind in "ef"]
CHECKS += [("TM2.bR", "TopMetal2", "TM2.bR")]
LAYERS = list(dict.fromkeys(layer for _, layer, _ in CHECKS))


def _edge_key(edge):
    return tuple(sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)]))


def spacing(layout, top, name, layer, rule):
    """Markers of one rule on one layer."""
    metal = region(layout, top, layer)
    if metal.is_empty():
        return []
    lines = metal - region(layout, top, "IND") if layer == "TopMetal2" else metal
    width, run = tech.WIDE_LINES[rule]
    half = to_dbu(layout, width / 2)
    wide = lines.sized(-half).sized(half)
    space = to_dbu(layout, tech.RULES[rule])

    # The kit's projection limit is the run plus 1 nm, so that a run of exactly the limit passes. Shielding
    # is off because a wide line's own edge on the layer shields it from a facing wide line. The kit's deck
    # keeps it on and so passes two wide lines 0.235 um apart.
    pairs = metal.separation_check(wide, space, metrics=kdb.Region.Euclidian,
                                   min_projection=to_dbu(layout, run + 1), shielded=False)

    # two wide lines face each other twice, once as metal beside wide and once the other way round
    unique = {}
    for pair in pairs.each():
        unique.setdefault(frozenset([_edge_key(pair.first), _edge_key(pair.second)]), pair)

    dbu = layout.dbu
    markers = []
    for pair in unique.values():
        place = pair.bbox().to_dtype(dbu).center()
        markers.append(Marker(name, top.name, layer, place.x, place.y,
                              "space", pair.distance() * dbu, space * dbu, "min"))
    return sorted(markers, key=lambda marker: (marker.y, marker.x))


def check(layout, top):
    """Every wide-metal spacing marker of the layout, rule by rule.

    A layout without any of the metals in LAYERS raises ReadError.
    """
    require(layout, top, LAYERS)
    return [marker for name, layer, rule in CHECKS for marker in spacing(layout, top, name, layer, rule)]


def main(argv=None):
    return run_files(argv, "python -m russet.checks.wide_metal", TITLE, check)


if __name__ == "__main__":
    sys.exit(main())
