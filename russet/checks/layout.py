"""Compares each drawn layout with its intent: guard rings, centroids, columns, unit order and end dummies.

The fingers and their nets are read from the GDS by KLayout (readback), never from the generator, and
compared with the cell's entry in russet.cells.LAYOUT_INTENT. A capacitor array is read as MIM units with
their plate nets, and its items are the unit counts, the centroids and the ring of dummy units. Every item
prints one line, starting with FLAG or ok, and the command exits with 1 when any item is flagged or a
layout cannot be read.
"""

import argparse
import math
import sys
from dataclasses import dataclass

import klayout.db as kdb

from .. import cells
from . import readback
from .readback import ReadError

CENTROID_LIMIT_NM = 10.0
FINGERS_PER_UNIT = 2
SHOWN_COLUMNS = 4
RING_OF_KIND = {"nmos": "ptap", "pmos": "ntap"}
INTENT_KEYS = {"ring", "rail", "groups"}
GROUP_KEYS = {"terminal", "letters", "rows", "columns"}
ARRAY_KEYS = {"capacitors", "dummy"}


class IntentError(Exception):
    """A cell's intent entry is missing or malformed."""


@dataclass(frozen=True)
class Item:
    cell: str
    name: str
    text: str
    flagged: bool

    def line(self):
        return f"{'FLAG' if self.flagged else 'ok  '} {self.cell} {self.name}: {self.text}"


# Intent
def validate_intent(intent):
    """Refuse an entry that the check cannot read; return its groups."""
    if not isinstance(intent, dict) or set(intent) != INTENT_KEYS:
        raise IntentError(f"the entry needs exactly the keys {sorted(INTENT_KEYS)}")
    if intent["ring"] not in ("ptap", "ntap"):
        raise IntentError(f"ring must be ptap or ntap, not {intent['ring']!r}")
    if not isinstance(intent["rail"], str) or not intent["rail"]:
        raise IntentError("rail must name a net")
    if not isinstance(intent["groups"], list):
        raise IntentError("groups must be a list")
    seen = {}
    for number, group in enumerate(intent["groups"], 1):
        if not isinstance(group, dict) or set(group) != GROUP_KEYS:
            raise IntentError(f"group {number} needs exactly the keys {sorted(GROUP_KEYS)}")
        if group["terminal"] not in ("gate", "drain"):
            raise IntentError(f"group {number}: terminal must be gate or drain, not {group['terminal']!r}")
        letters = group["letters"]
        if not isinstance(letters, dict) or not letters:
            raise IntentError(f"group {number}: letters must map at least one net to a letter")
        for net, mark in letters.items():
            if not (isinstance(mark, str) and len(mark) == 1 and mark.isupper() and mark != "D"):
                raise IntentError(f"group {number}: {net} needs one capital letter other than D, not {mark!r}")
            if net == intent["rail"]:
                raise IntentError(f"group {number}: {net} is the rail and cannot carry a letter")
            if net in seen:
                raise IntentError(f"{net} carries a letter in groups {seen[net]} and {number}")
            seen[net] = number
        if len(set(letters.values())) != len(letters):
            raise IntentError(f"group {number}: two nets share one letter")
        rows = group["rows"]
        allowed = set(letters.values()) | {"D"}
        if not isinstance(rows, list) or not rows or not all(isinstance(row, str) and row for row in rows):
            raise IntentError(f"group {number}: rows must be a list of unit patterns")
        for row in rows:
            if set(row) - allowed:
                raise IntentError(f"group {number}: row {row} holds letters outside {''.join(sorted(allowed))}")
        if not isinstance(group["columns"], bool):
            raise IntentError(f"group {number}: columns must be true or false")
    return intent["groups"]


# Reading fingers as letters
def rail_distances(found, rail):
    """Devices between each net and the rail, counted through sources and drains of non-dummy fingers."""
    links = [(finger.source, finger.drain) for finger in found if not readback.is_dummy(finger, rail)]
    distance, frontier = {rail: 0}, [rail]
    while frontier:
        reached = []
        for net in frontier:
            for one, other in links:
                for near, far in ((one, other), (other, one)):
                    if near == net and far not in distance:
                        distance[far] = distance[net] + 1
                        reached.append(far)
        frontier = reached
    return distance


def terminal_net(finger, terminal, letters, distances):
    """The finger's net on the group's terminal.

    The extraction does not say which side of a finger is its drain, so the drain is taken as the side
    farther from the rail; where that is unknown, it is the one side that carries a letter of the group.
    """
    if terminal == "gate":
        return finger.gate
    near, far = distances.get(finger.source), distances.get(finger.drain)
    if near is not None and far is not None and near != far:
        return finger.drain if far > near else finger.source
    lettered = [net for net in (finger.source, finger.drain) if net in letters]
    return lettered[0] if len(lettered) == 1 else None


def letter_of(finger, group, distances):
    return group["letters"].get(terminal_net(finger, group["terminal"], group["letters"], distances))


def units(row):
    """The row cut into units from the left."""
    if len(row) % FINGERS_PER_UNIT:
        raise ReadError(f"a row of {len(row)} fingers is not made of {FINGERS_PER_UNIT}-finger units")
    return [row[start:start + FINGERS_PER_UNIT] for start in range(0, len(row), FINGERS_PER_UNIT)]


def unit_letter(unit, group, rail, distances):
    """D for a dummy unit, the letter its fingers share, or ? when they disagree or carry none."""
    if all(readback.is_dummy(finger, rail) for finger in unit):
        return "D"
    found = {letter_of(finger, group, distances) for finger in unit}
    return found.pop() if len(found) == 1 and None not in found else "?"


def pattern(row, group, rail, distances):
    return "".join(unit_letter(unit, group, rail, distances) for unit in units(row))


def unit_x(unit):
    return sum(finger.x for finger in unit) / len(unit)


# Items on the fingers
def _count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def _one_each(letters):
    names = [f"one {mark}" for mark in letters]
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def _point(xy):
    return f"({xy[0]:.4f}, {xy[1]:.4f}) um"


def centroid_item(cell, name, group, group_fingers, distances):
    letters = list(group["letters"].values())
    centres = {}
    for wanted in letters:
        chosen = [finger for finger in group_fingers if letter_of(finger, group, distances) == wanted]
        if not chosen:
            return Item(cell, name, f"no finger reads {wanted}, so its centroid cannot be compared", True)
        total = sum(finger.width for finger in chosen)
        centres[wanted] = (sum(finger.x * finger.width for finger in chosen) / total,
                           sum(finger.y * finger.width for finger in chosen) / total)

    # the pair of letters farthest apart
    worst = None
    for index, first in enumerate(letters):
        for second in letters[index + 1:]:
            (x0, y0), (x1, y1) = centres[first], centres[second]
            apart = round(math.hypot(x1 - x0, y1 - y0) * 1000, 2)
            if worst is None or apart > worst[0]:
                worst = (apart, first, second)
    apart, first, second = worst
    where = f"{first} at {_point(centres[first])} and {second} at {_point(centres[second])}"
    if apart > CENTROID_LIMIT_NM:
        return Item(cell, name, f"{where} lie {apart:.2f} nm apart, more than {CENTROID_LIMIT_NM:g} nm", True)
    return Item(cell, name, f"{where} lie {apart:.2f} nm apart, within {CENTROID_LIMIT_NM:g} nm", False)


def columns_item(cell, name, group, read):
    """Each unit column across the group's rows holds one unit of each letter."""
    letters = sorted(group["letters"].values())
    counts = {len(text) for text, _ in read}
    if len(counts) != 1:
        return Item(cell, name, f"the rows hold {', '.join(str(len(text)) for text, _ in read)} units, "
                                f"so their columns do not line up", True)
    bad, total = [], 0
    for column in range(counts.pop()):
        held = "".join(text[column] for text, _ in read)
        if set(held) == {"D"}:
            continue
        total += 1
        if sorted(held) != letters:
            bad.append(f"column {column + 1} at x = {read[0][1][column]:.3f} um holds {held}")
    if bad:
        shown = ", ".join(bad[:SHOWN_COLUMNS])
        if len(bad) > SHOWN_COLUMNS:
            shown += f" and {len(bad) - SHOWN_COLUMNS} more"
        return Item(cell, name, f"{len(bad)} of {total} unit columns do not hold {_one_each(letters)}: {shown}",
                    True)
    return Item(cell, name, f"each of {total} unit columns holds {_one_each(letters)}", False)


def order_item(cell, name, group, read, heights):
    intended = group["rows"]
    drawn = [text for text, _ in read]
    if len(drawn) != len(intended):
        return Item(cell, name, f"{len(drawn)} rows read {', '.join(drawn) or 'nothing'}, "
                                f"intended {len(intended)} rows {', '.join(intended)}", True)
    wrong = [f"row {number} at y = {y:.3f} um reads {text}, intended {meant}"
             for number, (text, meant, y) in enumerate(zip(drawn, intended, heights), 1) if text != meant]
    if wrong:
        return Item(cell, name, ", ".join(wrong), True)
    reads = "row reads" if len(drawn) == 1 else "rows read"
    return Item(cell, name, f"{reads} {', '.join(drawn)} as intended", False)


def dummies_item(cell, name, read, heights):
    missing = []
    for text, y in zip((text for text, _ in read), heights):
        ends = [side for side, unit in (("left", text[:1]), ("right", text[-1:])) if unit != "D"]
        if ends:
            sides = " and ".join(ends)
            missing.append(f"row at y = {y:.3f} um reads {text}, with no dummy unit at its {sides} end")
    if missing:
        return Item(cell, name, ", ".join(missing), True)
    return Item(cell, name, f"{_count(len(read), 'row')} with a dummy unit at both ends", False)


def check_fingers(cell, found, intent):
    """Centroid, column, order and dummy items of one cell, from its fingers alone."""
    groups = validate_intent(intent)
    rail = intent["rail"]
    distances = rail_distances(found, rail)
    several = len(groups) > 1
    items = []

    # each row with devices belongs to one group
    owned = {number: [] for number in range(len(groups))}
    for row in readback.rows(found):
        devices = [finger for finger in row if not readback.is_dummy(finger, rail)]
        if not devices:
            continue
        owners = [number for number, group in enumerate(groups)
                  if any(letter_of(finger, group, distances) is not None for finger in devices)]
        if len(owners) == 1:
            owned[owners[0]].append(row)
        elif not owners:
            nets = sorted({net for finger in devices for net in (finger.gate, finger.source, finger.drain)})
            items.append(Item(cell, "rows", f"the row at y = {row[0].y:.3f} um carries no group's letters "
                                            f"(nets {', '.join(nets)})", True))
        else:
            numbers = " and ".join(str(number + 1) for number in owners)
            items.append(Item(cell, "rows", f"the row at y = {row[0].y:.3f} um carries letters of groups {numbers}",
                              True))

    for number, group in enumerate(groups):
        def named(item):
            return f"{item} of group {number + 1}" if several else item

        rows = owned[number]
        heights = [row[0].y for row in rows]
        try:
            read = [(pattern(row, group, rail, distances), [unit_x(unit) for unit in units(row)]) for row in rows]
        except ReadError as error:
            items.append(Item(cell, named("order"), f"a row cannot be read: {error}", True))
            continue

        group_fingers = [finger for row in rows for finger in row]
        if len(group["letters"]) > 1:
            items.append(centroid_item(cell, named("centroid"), group, group_fingers, distances))
        if group["columns"]:
            items.append(columns_item(cell, named("columns"), group, read))
        items.append(order_item(cell, named("order"), group, read, heights))
        if read:
            items.append(dummies_item(cell, named("dummies"), read, heights))
    return items


# Guard rings
def ring_items(cell, layout, top, found, intent):
    """Every finger of each kind lies inside a closed ring of its kind's ties."""
    items = []
    for kind in sorted({finger.kind for finger in found}):
        wanted = RING_OF_KIND[kind]
        if intent["ring"] != wanted:
            items.append(Item(cell, "guard ring", f"the cell holds {kind} fingers, whose ring is {wanted}, "
                                                  f"but its intent names {intent['ring']}", True))
        rings = readback.tie_rings(layout, top, wanted)
        enclosed = kdb.Region()
        for ring in rings:
            enclosed += ring
        enclosed.merge()
        outside = readback.device_area(layout, top, kind) - enclosed
        fingers = [finger for finger in found if finger.kind == kind]
        stray = [finger for finger in fingers if not _inside(finger, enclosed, layout.dbu)]
        found_rings = _count(len(rings), f"closed {wanted} ring")
        if not outside.is_empty() or stray:
            area = outside.area() * layout.dbu ** 2
            items.append(Item(cell, "guard ring", f"{len(stray)} of {len(fingers)} {kind} fingers and {area:.3f} um2 "
                                                  f"of their Activ lie outside every closed {wanted} ring "
                                                  f"({found_rings} found)", True))
        else:
            items.append(Item(cell, "guard ring", f"{len(fingers)} {kind} fingers lie inside {found_rings}", False))
    if not found:
        items.append(Item(cell, "guard ring", "no MOS finger to enclose", bool(intent["groups"])))
    return items


def _inside(finger, region, dbu):
    x, y = round(finger.x / dbu), round(finger.y / dbu)
    return (kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1)) - region).is_empty()


# Capacitor arrays
def validate_array(intent):
    if not isinstance(intent, dict) or set(intent) != ARRAY_KEYS:
        raise IntentError(f"an array entry needs exactly the keys {sorted(ARRAY_KEYS)}")
    capacitors = intent["capacitors"]
    if not isinstance(capacitors, dict) or not capacitors or not all(
            isinstance(count, int) and not isinstance(count, bool) and count > 0 for count in capacitors.values()):
        raise IntentError("capacitors must map each capacitor to a unit count of at least 1")
    if not isinstance(intent["dummy"], str) or not intent["dummy"]:
        raise IntentError("dummy must name a net")


def array_items(cell, layout, top, intent):
    """Unit counts, each capacitor's centroid at the array's centre, and a closed ring of dummy units."""
    units = readback.mim_units(layout, top)
    if not units:
        return [Item(cell, "units", "no MIM unit to compare", True)]
    items = []

    # unit counts by top plate
    dummy = intent["dummy"]
    drawn = {}
    for unit in units:
        if unit.top == unit.bottom == dummy:
            continue
        drawn.setdefault(unit.top.removesuffix("_top"), []).append(unit)
    counts = {name: len(found) for name, found in drawn.items()}
    wanted = intent["capacitors"]
    items.append(Item(cell, "units", f"drawn {counts}, intended {wanted}", counts != wanted))

    # centroids against the array's centre
    xs, ys = [unit.x for unit in units], [unit.y for unit in units]
    centre = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
    for name, found in sorted(drawn.items()):
        point = (sum(unit.x for unit in found) / len(found), sum(unit.y for unit in found) / len(found))
        apart = math.dist(point, centre) * 1000
        flagged = apart > CENTROID_LIMIT_NM
        items.append(Item(cell, "centroid", f"{name} at {_point(point)} lies {apart:.2f} nm from the array centre "
                                            f"{_point(centre)}, {'more than' if flagged else 'within'} "
                                            f"{CENTROID_LIMIT_NM:g} nm", flagged))

    # dummy ring on the outer border
    border = [unit for unit in units if unit.x in (min(xs), max(xs)) or unit.y in (min(ys), max(ys))]
    live = [unit for unit in border if not unit.top == unit.bottom == dummy]
    items.append(Item(cell, "dummies", f"{len(border) - len(live)} of {len(border)} border units have both plates "
                                       f"on {dummy}", bool(live) or len(border) == len(units)))
    return items


# One layout
def check_layout(layout, top, intents=None):
    """Every item of one loaded layout, looked up in the intents by its top cell's name."""
    intents = cells.LAYOUT_INTENT if intents is None else intents
    cell = top.name
    if cell not in intents:
        return [Item(cell, "intent", "no entry in russet.cells.LAYOUT_INTENT, so nothing can be compared", True)]
    intent = intents[cell]
    try:
        if isinstance(intent, dict) and "capacitors" in intent:
            validate_array(intent)
            return array_items(cell, layout, top, intent)
        validate_intent(intent)
        found = readback.fingers(layout, top)
        return ring_items(cell, layout, top, found, intent) + check_fingers(cell, found, intent)
    except IntentError as error:
        return [Item(cell, "intent", str(error), True)]
    except ReadError as error:
        return [Item(cell, "read", str(error), True)]


def check_file(path, intents=None):
    try:
        layout, top = readback.load(path)
    except ReadError as error:
        return [Item(str(path), "read", str(error), True)]
    return check_layout(layout, top, intents)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m russet.checks.layout",
                                     description="Compare drawn layouts with their intent in russet.cells.")
    parser.add_argument("layouts", nargs="+", help="GDS files, each with one top cell named as in the catalogue")
    args = parser.parse_args(argv)
    flagged = 0
    for path in args.layouts:
        for item in check_file(path):
            print(item.line())
            flagged += item.flagged
    print(f"layout check: {_count(flagged, 'item')} flagged in {_count(len(args.layouts), 'layout')}")
    return 1 if flagged else 0


if __name__ == "__main__":
    sys.exit(main())
