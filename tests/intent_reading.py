"""Reads a drawn cell's matched rows against its entry in russet.cells.LAYOUT_INTENT_PRIMITIVES.

The groups' rows, taken in order, are the cell's rows from the bottom.
"""

from itertools import combinations
from math import dist

from russet.checks import readback


def grouped_rows(found, intent):
    """Pairs of (group, drawn row) in the order of the intent, with as many drawn rows as intended."""
    drawn = readback.rows(found)
    wanted = [group for group in intent["groups"] for _ in group["rows"]]
    assert len(drawn) == len(wanted), f"drew {len(drawn)} rows, the intent has {len(wanted)}"
    return list(zip(wanted, drawn))


def drawn_patterns(found, intent):
    return [readback.unit_pattern(row, group["letters"], intent["rail"], terminal=group["terminal"])
            for group, row in grouped_rows(found, intent)]


def intended_patterns(intent):
    return [pattern for group in intent["groups"] for pattern in group["rows"]]


def centroid_spread(found, intent):
    """The greatest distance, in um, between the centroids of two branches of one row."""
    spread = 0.0
    for group, row in grouped_rows(found, intent):
        centres = [readback.centroid(row, net, group["terminal"]) for net in group["letters"]]
        spread = max([spread] + [dist(a, b) for a, b in combinations(centres, 2)])
    return spread
