"""LU.b: every part of an N+ area outside a well lies within 20 um of a substrate tie.

We derive the layers as the kit's deck does. N+ Activ is Activ under neither pSD nor nSD block, the substrate
is the layout's extent outside NWell and PWell block, and a substrate tie is pSD Activ on the substrate. The
kit's deck flags an N+ area only when no part of it comes within about 20 um of a tie. We flag each part that
lies farther, by Euclidean distance, and find by bisection how far its farthest point lies.
"""

import math
import sys

import klayout.db as kdb

from .. import tech
from .markers import Marker, main as run_files, region, require, to_dbu

RULE = "LU.b"
DISK_POINTS = 512


def layers(layout, top):
    """N+ areas outside a well, and substrate ties."""
    # The kit also cuts the substrate along the 1 nm border of DigiSub. We leave that out, as it moves
    # no distance by more than 1 nm.
    activ, psd = region(layout, top, "Activ"), region(layout, top, "pSD")
    substrate = kdb.Region(top.bbox()) - region(layout, top, "NWell") - region(layout, top, "PWell", "block")
    n_plus = (activ - psd - region(layout, top, "nSD", "block")) & substrate
    ties = (activ & psd) & substrate
    return n_plus, ties


def disk(radius):
    """A regular polygon on the database grid for a circle of this radius, within about 1 dbu of it."""
    step = 2 * math.pi / DISK_POINTS
    return kdb.Polygon([kdb.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
                        for k in range(DISK_POINTS)])


def neighbourhood(ties, radius):
    """Every point within radius of a tie: the ties, a band along each edge and a disk at each corner."""
    # Region.minkowski_sum gives the same but takes seconds for one guard ring.
    circle = disk(radius)
    found = ties.dup()
    for edge in ties.edges().each():
        scale = radius / edge.length()
        offset = kdb.Vector(round(-edge.dy() * scale), round(edge.dx() * scale))
        found.insert(kdb.Polygon([edge.p1 + offset, edge.p2 + offset, edge.p2 - offset, edge.p1 - offset]))
        found.insert(circle.moved(edge.p1.x, edge.p1.y))
    found.merge()
    return found


def farthest(part, ties, limit):
    """Distance in dbu from the ties to the farthest point of a part beyond the limit, and the box of what
    lies farthest."""
    def beyond(radius):
        window = kdb.Region(part.bbox().enlarged(radius, radius))
        return part - neighbourhood(ties.interacting(window), radius)

    # double, then halve, the radius that covers the part
    low, high, left = limit, 2 * limit, part
    while not (rest := beyond(high)).is_empty():
        low, high, left = high, 2 * high, rest
    while high - low > 1:
        middle = (low + high) // 2
        rest = beyond(middle)
        if rest.is_empty():
            high = middle
        else:
            low, left = middle, rest
    return high, left.bbox()


def check(layout, top):
    """One marker for each part of an N+ area that lies farther than LU.b from every substrate tie.

    A layout with neither Activ nor MIM raises ReadError. Our capacitor arrays hold MIM and no Activ, so
    they have no N+ area and are clean.
    """
    require(layout, top, ["Activ", "MIM"])
    dbu = layout.dbu
    limit = to_dbu(layout, tech.RULES[RULE])
    n_plus, ties = layers(layout, top)
    outside = n_plus - neighbourhood(ties, limit)
    outside.merge()

    markers = []
    for polygon in outside.each():
        if ties.is_empty():
            distance, place = None, polygon.bbox().to_dtype(dbu).center()
        else:
            reach, box = farthest(kdb.Region(polygon), ties, limit)
            distance, place = reach * dbu, box.to_dtype(dbu).center()
        markers.append(Marker(RULE, top.name, "Activ", place.x, place.y,
                              "distance", distance, limit * dbu, "max"))
    return sorted(markers, key=lambda marker: (marker.y, marker.x))


def main(argv=None):
    return run_files(argv, "python -m russet.checks.lu_b", RULE, check)


if __name__ == "__main__":
    sys.exit(main())
