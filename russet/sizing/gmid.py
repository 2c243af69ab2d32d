"""The gm/Id tables in data/gmid/, read for the sizing code.

Each table holds one device at one process and temperature on a grid of gate length, Vds and Vgs,
made by data/make_gmid.py. A figure between grid points is interpolated linearly in Vds and Vgs; the
current density id_w and the gate current ig_wl, which grow exponentially below threshold, are
interpolated linearly on a log scale. Nothing is extrapolated: a point outside the grid is refused,
and so is a length that the grid does not hold.
"""

import math
import re
from pathlib import Path

import numpy as np

from .. import tech

FOLDER = Path(__file__).resolve().parents[2] / "data" / "gmid"
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
GRID = ("length", "vds", "vgs")
FIGURES = ("gm_id", "id_w", "gm_gds", "vdsat_mv", "cgg_wl", "ig_wl")
LOGARITHMIC = ("id_w", "ig_wl")
UNITS = {"length": "um", "vds": "V", "vgs": "V", "gm_id": "1/V", "id_w": "uA/um", "gm_gds": "",
         "vdsat_mv": "mV", "cgg_wl": "fF/um2", "ig_wl": "pA/um2"}

_CORNER = re.compile(r"(tt|ss|ff|sf|fs)_(m?)(\d+)c(?:_\dv\d\d)?")


# Figures that no device can hold at or below zero. gm_id and gm_gds are left out, because the committed
# tables of the 2 um PMOS at -40 C hold negative values of both at Vgs = 0, where the device is off.
POSITIVE = ("id_w", "vdsat_mv", "cgg_wl", "ig_wl")


class TableError(ValueError):
    """A gm/Id table that is missing, truncated or garbled."""


def corner_key(corner):
    """The process and temperature part of a corner name: tt_27c_1v20 and tt_27c both give tt_27c."""
    match = _CORNER.fullmatch(corner) if isinstance(corner, str) else None
    if not match:
        raise ValueError(f"unknown corner {corner!r}: a corner names a process ({', '.join(PROCESSES)}) "
                         "and a temperature, such as tt_27c or ss_m40c, with or without the supply")
    process, minus, degrees = match.groups()
    return f"{process}_{minus}{int(degrees)}c"


def _number(word, path, number, what):
    try:
        value = float(word)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise TableError(f"{path} line {number}: {what} {word!r} is not a finite number")
    return value


def _check_gain(figures, path, number):
    """gds and Id are both positive, so gm_gds is nonzero and shares the sign of gm_id."""
    gain_word, gain = figures["gm_gds"]
    ratio_word, ratio = figures["gm_id"]
    if gain == 0 or (gain > 0) != (ratio > 0):
        raise TableError(f"{path} line {number}: gm_gds {gain_word!r} does not share the sign of gm_id "
                         f"{ratio_word!r}, though gds and the drain current are both positive")


class Table:
    """One device at one process and temperature: every figure on the grid of length, Vds and Vgs."""

    def __init__(self, path, lengths, drain_voltages, gate_voltages, values):
        self.path = path
        self.lengths = lengths
        self.vds = drain_voltages
        self.vgs = gate_voltages
        self.values = values

    @classmethod
    def read(cls, path):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"no gm/Id table {path}")
        try:
            text = path.read_text()
        except UnicodeDecodeError:
            raise TableError(f"{path}: not UTF-8 text") from None
        except OSError as error:
            raise TableError(f"{path}: cannot be read ({error.strerror})") from None
        lines = text.splitlines()
        if text and not text.endswith("\n"):
            raise TableError(f"{path} line {len(lines)}: the last line is cut (it has no line end)")

        # comment lines, then the grid
        number = 0
        while number < len(lines) and lines[number].startswith("#"):
            number += 1
        grid = {}
        for name in GRID:
            number += 1
            words = lines[number - 1].split() if number <= len(lines) else []
            if not words or words[0] != name:
                raise TableError(f"{path} line {number}: expected the {name} values of the grid")
            points = np.array([_number(word, path, number, name) for word in words[1:]])
            if len(points) < 2 or np.any(np.diff(points) <= 0):
                raise TableError(f"{path} line {number}: the {name} values must be two or more, rising")
            grid[name] = points
        number += 1
        if number > len(lines) or lines[number - 1].split() != [*GRID, *FIGURES]:
            raise TableError(f"{path} line {number}: expected the column names {' '.join((*GRID, *FIGURES))}")

        # one row per grid point, length outermost and vgs innermost
        shape = tuple(len(grid[name]) for name in GRID)
        values = np.empty(shape + (len(FIGURES),))
        rows = lines[number:]
        for index, row in enumerate(np.ndindex(*shape)):
            number += 1
            point = [grid[name][position] for name, position in zip(GRID, row)]
            where = ", ".join(f"{name} {value:g}" for name, value in zip(GRID, point))
            if index >= len(rows):
                raise TableError(f"{path} ends at line {number - 1}, before the row of {where}")
            words = rows[index].split("\t")
            if len(words) != len(GRID) + len(FIGURES):
                raise TableError(f"{path} line {number}: expected {len(GRID) + len(FIGURES)} columns "
                                 f"for {where}, found {len(words)}")
            keys = [_number(word, path, number, name) for word, name in zip(words, GRID)]
            if keys != point:
                raise TableError(f"{path} line {number}: expected the row of {where}, found "
                                 + ", ".join(f"{name} {value:g}" for name, value in zip(GRID, keys)))
            figures = {}
            for word, name in zip(words[len(GRID):], FIGURES):
                value = _number(word, path, number, name)
                if name in POSITIVE and value <= 0:
                    raise TableError(f"{path} line {number}: {name} {word!r} must be above zero")
                figures[name] = (word, value)
            _check_gain(figures, path, number)
            values[row] = [value for _, value in figures.values()]
        if len(rows) > values[..., 0].size:
            raise TableError(f"{path} line {number + 1}: a row past the end of the grid")

        figures = {}
        for column, name in enumerate(FIGURES):
            figure = values[..., column]
            figures[name] = np.log(figure) if name in LOGARITHMIC else figure
        return cls(path, tuple(float(length) for length in grid["length"]), grid["vds"], grid["vgs"], figures)

    def curve(self, length, vds, figure):
        """One figure against the table's Vgs at one length and Vds, on the log scale for id_w and ig_wl."""
        if figure not in FIGURES:
            raise ValueError(f"unknown figure {figure!r}: the tables hold {', '.join(FIGURES)}")
        if isinstance(length, bool) or not isinstance(length, (int, float)):
            raise ValueError(f"length must be a number of micrometres, not {length!r}")
        matches = [index for index, held in enumerate(self.lengths) if math.isclose(held, length, abs_tol=1e-9)]
        if not matches:
            held = ", ".join(f"{held:g}" for held in self.lengths)
            raise ValueError(f"{self.path.name}: no length of {length} um; the tables hold {held} um, "
                             "and lengths are not interpolated")
        below, weight = _bracket(self.vds, vds, "vds", "V", self.path)
        values = self.values[figure][matches[0]]
        if weight == 0:
            return values[below]
        return (1 - weight) * values[below] + weight * values[below + 1]

    def at(self, length, vds, figure, vgs):
        """A figure at one point of the grid or between its points."""
        curve = self.curve(length, vds, figure)
        below, weight = _bracket(self.vgs, vgs, "vgs", "V", self.path)
        value = curve[below] if weight == 0 else (1 - weight) * curve[below] + weight * curve[below + 1]
        return float(math.exp(value) if figure in LOGARITHMIC else value)

    def vgs_where(self, length, vds, figure, target):
        """The highest Vgs at which a figure takes the target value.

        gm/Id is not monotonic near Vgs = 0, so the search runs down from the top of the sweep and the
        crossing nearest strong inversion wins.
        """
        curve = self.curve(length, vds, figure)
        if isinstance(target, bool) or not isinstance(target, (int, float)) or not math.isfinite(target):
            raise ValueError(f"{figure} must be a finite number of {UNITS[figure]}, not {target!r}")
        if figure in LOGARITHMIC:
            if not target > 0:
                raise ValueError(f"{figure} must be above zero, not {target!r}")
            goal = math.log(target)
        else:
            goal = target
        for index in range(len(curve) - 2, -1, -1):
            low, high = curve[index], curve[index + 1]
            if min(low, high) <= goal <= max(low, high):
                weight = 1.0 if high == low else (goal - low) / (high - low)
                return float(self.vgs[index] + weight * (self.vgs[index + 1] - self.vgs[index]))
        shown = np.exp(curve) if figure in LOGARITHMIC else curve
        raise ValueError(f"{self.path.name}: {figure} of {target:g} is outside the swept range, "
                         f"{shown.min():.3g} to {shown.max():.3g} {UNITS[figure]}, at length {length:g} um "
                         f"and vds {vds:g} V")


def _bracket(points, value, name, unit, path):
    """The index of the grid point at or below value and the weight of the next one."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number of {unit}, not {value!r}")
    if not points[0] <= value <= points[-1]:
        raise ValueError(f"{path.name}: {name} of {value:g} {unit} is outside the swept grid, "
                         f"{points[0]:g} {unit} to {points[-1]:g} {unit}; the tables do not extrapolate")
    below = min(int(np.searchsorted(points, value, side="right")) - 1, len(points) - 2)
    return below, (value - points[below]) / (points[below + 1] - points[below])


class GmIdTables:
    """The tables of one kit, read from a folder as they are first asked for."""

    def __init__(self, kit, folder=FOLDER):
        tech.check_kit(kit)
        self.kit = kit
        self.folder = Path(folder)
        self._tables = {}

    def table(self, device, corner):
        if device not in DEVICES:
            raise ValueError(f"unknown device {device!r}: the gm/Id tables cover {' and '.join(DEVICES)}")
        key = (device, corner_key(corner))
        if key not in self._tables:
            self._tables[key] = Table.read(self.folder / f"{device}_{key[1]}.tsv")
        return self._tables[key]

    def lookup(self, device, corner, length, vds, figure, *, vgs=None, gm_id=None, id_w=None):
        """A figure of one device at one corner, length and Vds, where Vgs, gm/Id or Id/W is given.

        The figure is one of FIGURES or "vgs"; given gm_id or id_w, the point is the highest Vgs
        where the figure takes that value.
        """
        given = {name: value for name, value in (("vgs", vgs), ("gm_id", gm_id), ("id_w", id_w))
                 if value is not None}
        if len(given) != 1:
            raise ValueError("give exactly one of vgs, gm_id and id_w")
        table = self.table(device, corner)
        [(name, value)] = given.items()
        gate = value if name == "vgs" else table.vgs_where(length, vds, name, value)
        if figure == "vgs":
            # the lookup refuses a point outside the grid
            table.at(length, vds, "gm_id", gate)
            return float(gate)
        return table.at(length, vds, figure, gate)

    def lowest(self, device, corners, length, vds, figure, **point):
        """The least value of a figure over corners, as (value, corner); the earlier corner wins a tie."""
        return self._extreme(min, device, corners, length, vds, figure, point)

    def highest(self, device, corners, length, vds, figure, **point):
        """The greatest value of a figure over corners, as (value, corner); the earlier corner wins a tie."""
        return self._extreme(max, device, corners, length, vds, figure, point)

    def _extreme(self, pick, device, corners, length, vds, figure, point):
        corners = list(corners)
        if not corners:
            raise ValueError("no corners to compare")
        values = [(self.lookup(device, corner, length, vds, figure, **point), corner) for corner in corners]
        best = pick(value for value, _ in values)
        return next((value, corner) for value, corner in values if value == best)


def load(kit, folder=FOLDER):
    """The gm/Id tables of the named kit."""
    return GmIdTables(kit, folder)
