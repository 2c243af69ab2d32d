"""Markers of our own rule scripts, the flat layers they read and the command line they share."""

import argparse
from dataclasses import dataclass

import klayout.db as kdb

from .. import tech
from .readback import ReadError, load

@dataclass(frozen=True)
class Marker:
    rule: str
    cell: str
    layer: str
    x: float              # place, um in the top cell
    y: float
    quantity: str         # what was measured, "distance" or "space"
    value: float | None   # um, or None where there was nothing to measure to
    limit: float          # um
    bound: str            # "max" or "min"

    def line(self):
        found = "none" if self.value is None else f"{self.value:.3f} um"
        return (f"{self.rule} {self.cell} {self.layer} x={self.x:.3f} y={self.y:.3f} "
                f"{self.quantity}={found} {self.bound}={self.limit:.3f} um")


def region(layout, top, name, purpose="drawing"):
    """One layer of the whole hierarchy as flat merged polygons, empty where the layout lacks it."""
    index = layout.find_layer(*tech.layer(name, purpose))
    if index is None:
        return kdb.Region()
    found = kdb.Region(top.begin_shapes_rec(index))
    found.merge()
    return found


def to_dbu(layout, nm):
    return round(nm / (layout.dbu * 1000))


def require(layout, top, names):
    """Raise ReadError when the top cell holds no shape on any of these layers.

    A rule cannot pass a layout that lacks every layer it reads, as there was nothing to check.
    """
    if all(region(layout, top, name).is_empty() for name in names):
        listed = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " or " + names[-1]
        raise ReadError(f"top cell {top.name} holds no {listed} shape")


def main(argv, prog, title, check):
    """Check every file, print its markers and a summary line, and return the exit status.

    The status is 1 when any file has a marker, cannot be read or lacks every layer that the rule reads.
    argparse refuses a call without a file with status 2.
    """
    parser = argparse.ArgumentParser(prog=prog, description=f"Checks {title} on GDS layouts.")
    parser.add_argument("layouts", nargs="+", metavar="FILE.gds")
    args = parser.parse_args(argv)

    status = 0
    for path in args.layouts:
        try:
            layout, top = load(path)
        except ReadError as error:
            print(f"{error}, {title} not checked")
            status = 1
            continue
        try:
            found = check(layout, top)
        except ReadError as error:
            print(f"{path}: {error}, {title} not checked")
            status = 1
            continue
        for marker in found:
            print(marker.line())
        count = f"{len(found)} marker" + ("s" if len(found) > 1 else "")
        print(f"{path}: {title} " + (count if found else "clean"))
        status = status or int(bool(found))
    return status
