"""Whole-file checks of the tables that ngspice's wrdata writes for our post scripts.

Each bench deck prints, beside the tables it writes, the number of points of each, the stop time or
sweep range that it asked for, and the supply. A table is whole when its names line is the one the
deck writes, it holds exactly that many rows of complete numbers, it spans that time or range, and
no voltage lies beyond a rail by more than RAIL_MARGIN_V. Anything else raises TableError.
"""

import math
import re
from pathlib import Path

# wrdata writes every value of a file in exponent form with the same number of decimals (numdgt),
# so a word of another form was cut or garbled.
NUMBER = re.compile(r"[-+]?\d\.(\d+)e[-+]\d{2,3}")

# A junction to the substrate or to a well clamps a node within about half a volt of its rail.
RAIL_MARGIN_V = 0.5


class TableError(ValueError):
    """A table file that is missing, cut short, garbled or outside what its deck asked for."""


def printed_count(value, name):
    """A point count that a deck printed, which must be a whole number of at least 3."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value != int(value) or value < 3:
        raise TableError(f"the deck printed {name} = {value!r}, not a whole number of points of at least 3")
    return int(value)


def check_lines(path, names, kind="table"):
    """The number of rows of a file whose names line and every row are as wrdata writes them."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no {kind} file {path.name}")
    text = path.read_text(errors="replace")
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise TableError(f"{path.name} is empty")
    found = lines[0].split()
    missing = [name for name in names if name not in found]
    if missing:
        raise TableError(f"{path.name} is malformed: it has no column {', '.join(missing)}")
    if found != list(names):
        raise TableError(f"{path.name} is malformed: its names line reads {' '.join(found)!r}, "
                         f"not {' '.join(names)!r}")
    if not text.endswith("\n"):
        raise TableError(f"{path.name} is cut short: its last line has no line end")
    decimals = None
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise TableError(f"{path.name} line {number} holds {len(words)} values for {len(names)} columns")
        for word in words:
            match = NUMBER.fullmatch(word)
            decimals = decimals or (match and len(match.group(1)))
            if not match or len(match.group(1)) != decimals:
                raise TableError(f"{path.name} line {number} holds {word!r}, which is not a number as wrdata "
                                 "writes it")
    return len(lines) - 1


def check_count(path, rows, points):
    """Refuse a file of rows rows where the deck wrote points."""
    if rows != points:
        cut = "cut short" if rows < points else "longer than the deck wrote"
        raise TableError(f"{Path(path).name} is {cut}: it holds {rows} rows where the deck wrote {points}")


def check_span(path, name, values, first, last, tolerance):
    """Refuse a column whose first and last values differ from what the deck asked by more than tolerance."""
    if abs(values[0] - first) > tolerance or abs(values[-1] - last) > tolerance:
        raise TableError(f"{Path(path).name} is malformed: its {name} runs from {values[0]:.6g} to "
                         f"{values[-1]:.6g}, not from {first:.6g} to {last:.6g} as the deck asked")


def check_rails(path, name, values, low, high, margin=RAIL_MARGIN_V):
    """Refuse a column with a value below low or above high by more than margin."""
    for index, value in enumerate(values):
        if value < low - margin or value > high + margin:
            raise TableError(f"{Path(path).name} line {index + 2}: {name} of {value:.6g} V lies outside "
                             f"{low:g} V to {high:g} V by more than {margin:g} V")


def supply(value):
    """The supply that a deck printed, which must be a finite voltage above zero."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise TableError(f"the deck printed supply_v = {value!r}, not a supply above zero")
    return float(value)
