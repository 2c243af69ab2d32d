"""Figures of the cmfb and settle benches, read from the waveforms that their decks write.

The cmfb deck writes the output common mode and phi2 of each start of cmfb. We read the common mode
at the end of every phase 2, at the last time point before phi2 leaves its top, and call a start
settled when its last two readings differ by at most SETTLED_MV. The settle deck writes the
differential output, and we find the last time it lies outside 0.1 % of its step. Each waveform
must be whole against the point count, stop time and supply that its deck prints. A figure that
cannot be found raises MeasureError, and the command line then exits non-zero, which voids the
bench's run.
"""

import argparse
import math
import os
import sys
from contextlib import contextmanager
from pathlib import Path

from .benchread import FigureError, print_figures, read_figures
from .wrdata import TableError, check_count, check_lines, check_rails, check_span, printed_count, supply

# A start has settled when its common mode moves less than this over its last clock cycle.
SETTLED_MV = 0.1
CLOCK_LEVEL = 0.9
# A clock within this share of its top value has not started to fall.
CLOCK_TOP_SHARE = 1e-3
STARTS = {"zero": "cmfb_zero.txt", "vdd": "cmfb_vdd.txt"}
START_COLUMNS = ("time", "cm", "v(cmfb)", "v(phi2)")
STEADY_FILE = "cmfb_steady.txt"
# the last time point of a transient lies on its stop time, written to ten decimals
STOP_TOLERANCE = 1e-6

SETTLE_FILE = "settle.txt"
SETTLE_ACCURACY = 1e-3
SETTLE_HOLD_S = 5e-9


class MeasureError(ValueError):
    """A waveform that is missing or garbled, or one from which the figure cannot be read."""


class NotSettledError(MeasureError):
    """A readable start whose waveform still moves over its last cycle."""


@contextmanager
def _measure_errors():
    try:
        yield
    except (TableError, FigureError) as error:
        raise MeasureError(str(error)) from None


def printed(folder, names):
    """Figures that the deck printed into run.log of its run folder."""
    try:
        return read_figures((Path(folder) / "run.log").read_text(), names)
    except (FigureError, OSError) as error:
        raise MeasureError(f"the deck's figures cannot be read: {error}") from None


def read_waveform(path, columns, points, stop_s, rails):
    """The columns of a transient's file, which must be whole.

    The file must hold the names line of time and columns, exactly points rows of complete numbers,
    run from zero to stop_s, and keep each column within its rails, a (low, high) pair in rails.
    """
    with _measure_errors():
        points = printed_count(points, f"the point count of {Path(path).name}")
        rows = check_lines(path, ("time", *columns), "waveform")
    table = read_table(path)
    with _measure_errors():
        check_count(path, rows, points)
        check_span(path, "time", table["time"], 0.0, stop_s, STOP_TOLERANCE * stop_s)
        for column in columns:
            check_rails(path, column, table[column], *rails[column])
    return table


def read_start(path, points, stop_s, supply_v):
    """The waveform file of one clocked start, whole and within the rails."""
    with _measure_errors():
        top = supply(supply_v)
    return read_waveform(path, START_COLUMNS[1:], points, stop_s, {name: (0.0, top) for name in START_COLUMNS[1:]})


def read_table(path):
    """The columns of a file that ngspice's wrdata wrote with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path.name}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path.name} holds no waveform")
    names, rows = lines[0], lines[1:]
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise MeasureError(f"{path.name} names a column twice")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(names):
            raise MeasureError(f"line {number} of {path.name} holds {len(row)} values for {len(names)} columns")
        for name, word in zip(names, row):
            columns[name].append(_number(word, f"line {number} of {path.name}"))
    time = columns.get("time")
    if time is None:
        raise MeasureError(f"{path.name} has no time column")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"the time in {path.name} does not rise")
    return columns


def value_at(time, values, when):
    """The waveform at a time within it, by linear interpolation."""
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:.4g} s lies outside the waveform")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    share = (when - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def fall_starts(time, clock, level=CLOCK_LEVEL, share=CLOCK_TOP_SHARE):
    """The index of the last time point before each fall of the clock through level times its top.

    The switches start to move charge as soon as the clock leaves its top, so a reading inside the
    edge depends on where the simulator put its time points; the last point at the top does not.
    """
    top = max(clock)
    threshold, flat = level * top, (1 - share) * top
    starts = []
    for index in range(1, len(time)):
        if clock[index - 1] >= threshold > clock[index]:
            start = index - 1
            while start > 0 and clock[start] < flat:
                start -= 1
            if clock[start] < flat:
                raise MeasureError(f"the clock falls at {time[index]:.4g} s without reaching its top before")
            starts.append(start)
    return starts


def phase_two_ends(time, values, clock):
    """The waveform at the end of every phase 2, where phi2 is about to fall."""
    return [values[index] for index in fall_starts(time, clock)]


def settled(readings, name, limit_mv=SETTLED_MV):
    """The last of the readings of one waveform of a start, which must have moved at most limit_mv over the last cycle."""
    if len(readings) < 3:
        raise MeasureError(f"{name} holds {len(readings)} ends of phase 2, too few to judge settling")
    step_mv = abs(readings[-1] - readings[-2]) * 1e3
    if not step_mv <= limit_mv:
        raise NotSettledError(f"{name} has not settled by the last cycle: it moved {step_mv:.3g} mV over that "
                              f"cycle, more than {limit_mv:g} mV, and ended at {readings[-1]:.4f} V")
    return readings[-1]


def cmfb_figures(settled_by_start, reference, operating_point):
    """cm_error_mv and cm_agree_mv from the settled common mode of each start.

    Each figure is the larger over the starts, against vcm for the error and against the
    helper-held operating point for the agreement.
    """
    if not settled_by_start:
        raise MeasureError("no start to judge")
    values = [_finite(value, f"settled common mode of start {name}") for name, value in settled_by_start.items()]
    reference = _finite(reference, "vcm")
    operating_point = _finite(operating_point, "common mode of the operating point")
    return {
        "cm_error_mv": max(abs(value - reference) for value in values) * 1e3,
        "cm_agree_mv": max(abs(value - operating_point) for value in values) * 1e3,
    }


def operating_point(folder):
    """The common mode of the helper-held operating point and vcm, as the deck printed them."""
    try:
        printed = read_figures((Path(folder) / "run.log").read_text(), ["op_cm_v", "vcm_ref_v"])
    except (FigureError, OSError) as error:
        raise MeasureError(f"the deck's operating point cannot be read: {error}") from None
    return printed["op_cm_v"], printed["vcm_ref_v"]


def settled_start(table, name):
    """The settled common mode of one start, from the columns of its waveform file."""
    for column in START_COLUMNS[1:]:
        if column not in table:
            raise MeasureError(f"the waveform of the start from {name} has no column {column}")

    # the loop state must rest too, since railed outputs hold still while cmfb moves
    control = phase_two_ends(table["time"], table["v(cmfb)"], table["v(phi2)"])
    settled(control, f"cmfb of the start from {name}")

    readings = phase_two_ends(table["time"], table["cm"], table["v(phi2)"])
    return settled(readings, f"the common mode of the start from {name}")


def cmfb_bench(folder):
    """Every figure of the cmfb bench from the files of its run in folder; each start is judged."""
    operating, reference = operating_point(folder)
    wanted = printed(folder, ["stop_s", "supply_v", *(f"{name}_points" for name in STARTS)])
    finals, problems = {}, []
    for name, file in STARTS.items():
        try:
            table = read_start(Path(folder) / file, wanted[f"{name}_points"], wanted["stop_s"], wanted["supply_v"])
            finals[name] = settled_start(table, name)
        except MeasureError as error:
            problems.append(str(error))
    if problems:
        raise MeasureError("; ".join(problems))
    figures = {f"cm_{name}_v": value for name, value in finals.items()}
    figures.update(cmfb_figures(finals, reference, operating))
    return figures


def steady_bench(folder):
    """The settled common mode of the steady start, from the review deck that starts at the helper's point."""
    operating, reference = operating_point(folder)
    wanted = printed(folder, ["stop_s", "supply_v", "steady_points"])
    table = read_start(Path(folder) / STEADY_FILE, wanted["steady_points"], wanted["stop_s"], wanted["supply_v"])
    final = settled_start(table, "the helper's point")
    readings = phase_two_ends(table["time"], table["cm"], table["v(phi2)"])
    return {
        "cm_steady_v": final,
        "steady_error_mv": abs(final - reference) * 1e3,
        "steady_agree_mv": abs(final - operating) * 1e3,
        "steady_last_step_uv": abs(readings[-1] - readings[-2]) * 1e6,
    }


def settling_time(time, output, step_time, accuracy=SETTLE_ACCURACY, hold=SETTLE_HOLD_S):
    """Time from step_time until output stays within accuracy of its step, in seconds.

    The final value is the mean over the last hold seconds, and the output must lie within the band
    for all of that time. The step is the final value less the output just before step_time.
    """
    if not time[0] < step_time < time[-1] - hold:
        raise MeasureError(f"the step at {step_time:.4g} s leaves no hold of {hold:.4g} s in the waveform")
    tail = [value for moment, value in zip(time, output) if moment >= time[-1] - hold]
    final = sum(tail) / len(tail)
    initial = value_at(time, output, step_time)
    band = accuracy * abs(final - initial)
    if band == 0:
        raise MeasureError("the output makes no step")
    if any(abs(value - final) > band for value in tail):
        raise MeasureError(f"the output never enters its {accuracy:.2%} band: it moves over the last "
                           f"{hold * 1e9:g} ns by {(max(tail) - min(tail)) * 1e3:.3g} mV, more than the "
                           f"band of {band * 1e3:.3g} mV")
    outside = [index for index, (moment, value) in enumerate(zip(time, output))
               if moment >= step_time and abs(value - final) > band]
    if not outside:
        raise MeasureError("the output lies within its band from the step on, so the step did not reach it")
    index = outside[-1]
    before, after = abs(output[index] - final), abs(output[index + 1] - final)
    last = time[index] + (before - band) / (before - after) * (time[index + 1] - time[index])
    return last - step_time


def settle_bench(folder):
    """settle_ns and the step that it settles from the file of the settle bench's run in folder."""
    try:
        step_time = read_figures((Path(folder) / "run.log").read_text(), ["step_time_s"])["step_time_s"]
    except (FigureError, OSError) as error:
        raise MeasureError(f"the deck's step time cannot be read: {error}") from None
    wanted = printed(folder, ["stop_time_s", "settle_points", "supply_v"])
    with _measure_errors():
        top = supply(wanted["supply_v"])
    table = read_waveform(Path(folder) / SETTLE_FILE, ("vod",), wanted["settle_points"], wanted["stop_time_s"],
                          {"vod": (-top, top)})
    seconds = settling_time(table["time"], table["vod"], step_time)
    step = table["vod"][-1] - value_at(table["time"], table["vod"], step_time)
    return {"settle_ns": seconds * 1e9, "settle_step_v": step}


def _number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise MeasureError(f"{where} holds {word!r}, not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where} holds {word!r}, not a finite number")
    return value


def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"the {what} is {value!r}, not a finite number")
    return float(value)


BENCHES = {"cmfb": cmfb_bench, "cmfb_steady": steady_bench, "settle": settle_bench}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m russet.measure.clocked",
                                     description="Print the figures of a clocked bench from its run folder.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="the bench's run folder (default: $SIGNOFF_DIR)")
    options = parser.parse_args(arguments)
    if not options.folder:
        print(f"{parser.prog}: SIGNOFF_DIR is not set and no run folder is given; this script runs after the "
              f"{options.bench} bench", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[options.bench](options.folder)
    except MeasureError as error:
        print(f"{options.bench}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
