"""Pass or fail of one mismatch sample of the yield bench, from the files of its run.

The yield deck prints the sample's figures at its balance and writes its swing sweep and its clocked
start. We read the swing with russet.measure.swing, up to the first jump between branches if the sample has
one, and the settled common mode of the start with russet.measure.clocked. Every figure is then held against
its binding row in the locked limits, and the offset against OFFSET_LIMIT_MV. A figure that the
sample truly misses (no balance, or a start still moving at its end) fails the sample; a figure or
file that cannot be read raises YieldError, which voids the run.
"""

import math
import os
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .benchread import FigureError, read_figures
from .clocked import MeasureError, NotSettledError, phase_two_ends, printed, read_start, settled
from .swing import SweepError, read_bench_sweep, swing_vpp

LIMITS_FILE = Path(__file__).resolve().parents[2] / "signoff" / "telescopic_ota.limits.toml"
BINDING_ROWS = ("dc_gain", "ugbw", "phase_margin", "cm_phase_margin", "swing", "current", "cm_error")
OFFSET_LIMIT_MV = 6.0

PRINTED = ("vos_mv", "total_current_ua", "dc_gain_db", "ugbw_mhz", "pm_deg", "cm_pm_deg")
START_FILE = "cmfb_zero.txt"


class YieldError(ValueError):
    """A figure or file of a sample that is missing or garbled, so the sample cannot be judged."""


@dataclass(frozen=True)
class Missed:
    """A figure that the sample does not reach at all, with the reason."""
    reason: str


@dataclass(frozen=True)
class Limit:
    row: str
    least: float | None = None
    most: float | None = None

    def describe(self):
        bounds = []
        if self.least is not None:
            bounds.append(f"min {self.least:g}")
        if self.most is not None:
            bounds.append(f"max {self.most:g}")
        return " and ".join(bounds)


def binding_limits(path=LIMITS_FILE):
    """The limit of each figure of a sample, keyed by the figure's name in the yield bench.

    Each binding row's figure keeps the name it has in its own bench (ac.dc_gain_db gives dc_gain_db),
    and the offset vos_mv must lie within OFFSET_LIMIT_MV either way.
    """
    try:
        specification = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise YieldError(f"the limits cannot be read: {error}") from None
    rows = {row.get("name"): row for row in specification.get("spec", [])}

    limits = {}
    for name in BINDING_ROWS:
        row = rows.get(name)
        if row is None or row.get("stretch") or "." not in row.get("figure", ""):
            raise YieldError(f"{Path(path).name} holds no binding row {name} with a bench figure")
        if "min" not in row and "max" not in row:
            raise YieldError(f"row {name} has neither min nor max")
        for bound in ("min", "max"):
            value = row.get(bound)
            if bound in row and (isinstance(value, bool) or not isinstance(value, (int, float))
                                 or not math.isfinite(value)):
                raise YieldError(f"row {name} has {bound} = {value!r}, not a finite number")
        limits[row["figure"].split(".", 1)[1]] = Limit(name, row.get("min"), row.get("max"))
    limits["vos_mv"] = Limit("offset", -OFFSET_LIMIT_MV, OFFSET_LIMIT_MV)
    return limits


def misses(figures, limits):
    """One line for each limit that the sample misses, empty when it meets them all.

    Every limited figure must be a finite number or a Missed; anything else raises YieldError.
    """
    found = []
    for name, limit in limits.items():
        if name not in figures:
            raise YieldError(f"figure {name} of row {limit.row} is missing")
        value = figures[name]
        if isinstance(value, Missed):
            found.append(f"{limit.row}: {value.reason}")
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise YieldError(f"figure {name} of row {limit.row} is {value!r}, not a finite number")
        if (limit.least is not None and value < limit.least) or (limit.most is not None and value > limit.most):
            found.append(f"{limit.row}: {name} is {value:g} against {limit.describe()}")
    return found


def sample_pass(figures, limits):
    """1 when the sample meets every limit, else 0."""
    return 0 if misses(figures, limits) else 1


def start_error_mv(folder, reference):
    """The settled common mode of the clocked start against vcm in mV, or Missed if it has not settled.

    The start's waveform must be whole against the stop time, point count and supply that the deck printed.
    """
    try:
        wanted = printed(folder, ["stop_s", "start_points", "supply_v"])
        table = read_start(Path(folder) / START_FILE, wanted["start_points"], wanted["stop_s"], wanted["supply_v"])
        control = phase_two_ends(table["time"], table["v(cmfb)"], table["v(phi2)"])
        readings = phase_two_ends(table["time"], table["cm"], table["v(phi2)"])

        # the loop state must rest too, since railed outputs hold still while cmfb moves
        try:
            settled(control, "cmfb of the start from 0 V")
            final = settled(readings, "the common mode of the start from 0 V")
        except NotSettledError as error:
            return Missed(str(error))
    except MeasureError as error:
        raise YieldError(f"the clocked start cannot be read: {error}") from None
    return abs(final - reference) * 1e3


def sample_figures(folder):
    """Every limited figure of the sample whose run is in folder."""
    folder = Path(folder)
    try:
        log = (folder / "run.log").read_text()
        head = read_figures(log, ["balance_found", "vcm_ref_v"])
        if head["balance_found"] not in (0, 1):
            raise YieldError(f"balance_found is {head['balance_found']:g}, neither 0 nor 1")
        if head["balance_found"] == 0:
            missed = Missed("the offset search found no balance within 20 mV of input in either direction")
            return {name: missed for name in (*PRINTED, "swing_vpp", "cm_error_mv")}
        figures = read_figures(log, PRINTED)
    except (OSError, FigureError) as error:
        raise YieldError(f"the deck's figures cannot be read: {error}") from None

    try:
        figures["swing_vpp"] = swing_vpp(*read_bench_sweep(folder), stop_at_jumps=True)
    except SweepError as error:
        raise YieldError(f"the swing cannot be read: {error}") from None
    figures["cm_error_mv"] = start_error_mv(folder, head["vcm_ref_v"])
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("russet.measure.yield_rule: SIGNOFF_DIR is not set; this script runs after the yield bench", file=sys.stderr)
        return 2
    try:
        figures = sample_figures(folder)
        found = misses(figures, binding_limits())
    except YieldError as error:
        print(f"russet.measure.yield_rule: {error}", file=sys.stderr)
        return 1

    for name in ("swing_vpp", "cm_error_mv"):
        if not isinstance(figures[name], Missed):
            print(f"{name} = {figures[name]:.6g}")
    for line in found:
        print(f"missed, {line}")
    print(f"pass = {0 if found else 1}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
