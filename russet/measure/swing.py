"""The output swing of a differential amplifier, read from a fine DC sweep of its differential input.

The swing bench writes the differential output against the differential input. We take the incremental
gain of each step of the sweep, start at balance (zero output) and walk outwards on each side to where
the gain first falls under 60 dB. An ADC stage swings both ways, so the weaker side sets the span, which
is twice the smaller reach. As the bench's post script it prints swing_vpp and the weaker gain at the
edges of the required 0.5 Vpp, and it exits non-zero when the sweep cannot give them or is not whole
against the range, point count and supply that the deck printed.
"""

import math
import os
import sys
from pathlib import Path

from .benchread import FigureError, print_figures, read_figures
from .wrdata import TableError, check_count, check_lines, check_rails, check_span, printed_count, supply

LEAST_GAIN_DB = 60.0
EDGE_V = 0.25           # 0.5 Vpp is 0.25 V of differential output each way from balance
FEWEST_POINTS = 100
LARGEST_STEP_V = 0.02   # a fine sweep moves the output about 2 mV a step; more is a jump between branches
SWEEP_FILE = "swing_sweep.txt"
SWEEP_COLUMNS = ("v-sweep", "vod")
# the first and last inputs lie within this many steps of the range that the deck asked for
SPAN_STEPS = 1.5


class SweepError(ValueError):
    """A sweep that is missing, garbled or too short to give the swing."""


def read_sweep(path):
    """The differential inputs and outputs of a sweep written by ngspice's wrdata, in rising input order.

    A first line of names is passed over. Every other line must hold exactly two finite numbers. A sweep
    run downwards is turned round.
    """
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"no sweep file {path}")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if lines and not _numbers(lines[0].split()):
        lines = lines[1:]

    inputs, outputs = [], []
    for number, line in enumerate(lines, start=1):
        values = _numbers(line.split())
        if values is None or len(values) != 2:
            raise SweepError(f"{path}: line {number} is not two finite numbers: {line.strip()!r}")
        inputs.append(values[0])
        outputs.append(values[1])

    if len(inputs) < FEWEST_POINTS:
        raise SweepError(f"{path} holds {len(inputs)} points, fewer than the {FEWEST_POINTS} of a fine sweep")
    if all(later < earlier for earlier, later in zip(inputs, inputs[1:])):
        inputs.reverse()
        outputs.reverse()
    if any(later <= earlier for earlier, later in zip(inputs, inputs[1:])):
        raise SweepError(f"{path}: the inputs do not rise at every step, nor fall at every step")
    return inputs, outputs


def read_bench_sweep(folder):
    """The sweep of a bench's run folder, whole against what its deck printed into run.log.

    The file must hold the names line and exactly sweep_points rows of complete numbers, its inputs
    must span sweep_low_v to sweep_high_v, and its outputs must stay within the supply supply_v.
    """
    folder = Path(folder)
    path = folder / SWEEP_FILE
    try:
        rows = check_lines(path, SWEEP_COLUMNS, "sweep")
        wanted = read_figures((folder / "run.log").read_text(),
                              ["sweep_low_v", "sweep_high_v", "sweep_points", "supply_v"])
        points = printed_count(wanted["sweep_points"], "sweep_points")
        top = supply(wanted["supply_v"])
        low, high = wanted["sweep_low_v"], wanted["sweep_high_v"]
        if not high > low:
            raise TableError(f"the deck printed a sweep from {low:g} V to {high:g} V, which does not rise")
    except (FigureError, OSError) as error:
        raise SweepError(f"the deck's figures cannot be read: {error}") from None
    except TableError as error:
        raise SweepError(str(error)) from None

    inputs, outputs = read_sweep(path)
    try:
        check_count(path, rows, points)
        check_span(path, "input", inputs, low, high, SPAN_STEPS * (high - low) / (points - 1))
        check_rails(path, "vod", outputs, -top, top)
    except TableError as error:
        raise SweepError(str(error)) from None
    return inputs, outputs


def _numbers(words):
    try:
        values = [float(word) for word in words]
    except ValueError:
        return None
    return values if values and all(math.isfinite(value) for value in values) else None


def incremental_gains(inputs, outputs):
    """The gain of each step of the sweep, with the output at the middle of that step."""
    return [((outputs[k] + outputs[k + 1]) / 2, (outputs[k + 1] - outputs[k]) / (inputs[k + 1] - inputs[k]))
            for k in range(len(inputs) - 1)]


def _balance_step(steps):
    for k, (step, following) in enumerate(zip(steps, steps[1:])):
        if step[0] <= 0 < following[0]:
            return k
    raise SweepError("the output never passes through balance in the sweep")


def _jumps(outputs):
    """For each step of the sweep, whether the output leaves its branch there."""
    return [abs(later - earlier) > LARGEST_STEP_V for earlier, later in zip(outputs, outputs[1:])]


def _branch(outputs, start):
    """The first and the last step of the branch that holds the balance step, between jumps."""
    jumps = _jumps(outputs)
    if jumps[start]:
        raise SweepError("the output jumps across balance, so the sweep holds no balance on one branch")
    first = start
    while first > 0 and not jumps[first - 1]:
        first -= 1
    last = start
    while last < len(jumps) - 1 and not jumps[last + 1]:
        last += 1
    return first, last


def _reach(steps, start, direction, least, cut=False):
    """The output, counted from balance, where the gain first falls under least, walking one way.

    With cut, the steps end where the output leaves its branch, and a side whose gain holds to that
    end reaches as far as its last step.
    """
    previous = steps[start]
    if previous[1] < least:
        return 0.0
    k = start + direction
    while 0 <= k < len(steps):
        middle, gain = steps[k]
        if gain < least:
            last_middle, last_gain = previous
            edge = last_middle + (least - last_gain) * (middle - last_middle) / (gain - last_gain)
            return max(0.0, direction * edge)
        previous = steps[k]
        k += direction
    if cut:
        return max(0.0, direction * previous[0])
    side = "positive" if direction > 0 else "negative"
    raise SweepError(f"the gain stays at {20 * math.log10(least):g} dB or more to the {side} end of the sweep "
                     f"at {previous[0]:+.4f} V, so the edge lies outside it")


def edges(inputs, outputs, least_gain_db=LEAST_GAIN_DB, stop_at_jumps=False):
    """How far the output goes below and above balance with the incremental gain at least least_gain_db.

    A jump between branches inside the span is refused, unless stop_at_jumps ends each side at its
    first jump: the yield bench's mismatch samples may leave their branch far out, and the gain is
    known only up to there.
    """
    steps = incremental_gains(inputs, outputs)
    start = _balance_step(steps)
    least = 10 ** (least_gain_db / 20)
    if stop_at_jumps:
        first, last = _branch(outputs, start)
        branch = steps[first:last + 1]
        return (_reach(branch, start - first, -1, least, cut=first > 0),
                _reach(branch, start - first, 1, least, cut=last < len(steps) - 1))
    below, above = _reach(steps, start, -1, least), _reach(steps, start, 1, least)

    # A DC sweep that falls from one branch of a hysteresis to another shows a steep step, not gain.
    for k in range(len(outputs) - 1):
        step = outputs[k + 1] - outputs[k]
        if -below <= steps[k][0] <= above and abs(step) > LARGEST_STEP_V:
            raise SweepError(f"the output jumps by {step:+.3f} V in one step at {inputs[k]:g} V of input, "
                             f"inside the span, so the sweep left its branch")
    return below, above


def swing_vpp(inputs, outputs, least_gain_db=LEAST_GAIN_DB, stop_at_jumps=False):
    """Twice the reach of the weaker side: the span around balance that holds the gain both ways."""
    below, above = edges(inputs, outputs, least_gain_db, stop_at_jumps)
    return 2 * min(below, above)


def gain_at(inputs, outputs, output):
    """The incremental gain with the differential output at output, between the two nearest steps."""
    steps = incremental_gains(inputs, outputs)
    for (middle, gain), (following, next_gain) in zip(steps, steps[1:]):
        if min(middle, following) <= output <= max(middle, following) and following != middle:
            return gain + (output - middle) * (next_gain - gain) / (following - middle)
    raise SweepError(f"the sweep does not reach a differential output of {output:+g} V")


def edge_gain_db(inputs, outputs, edge=EDGE_V):
    """The weaker incremental gain in dB with the differential output at +edge and at -edge."""
    weaker = min(gain_at(inputs, outputs, edge), gain_at(inputs, outputs, -edge))
    if weaker <= 0:
        raise SweepError(f"the gain at {edge:g} V of differential output is {weaker:g}, not above zero")
    return 20 * math.log10(weaker)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("russet.measure.swing: SIGNOFF_DIR is not set; this script runs after the swing bench", file=sys.stderr)
        return 2
    try:
        inputs, outputs = read_bench_sweep(folder)
        figures = {"swing_vpp": swing_vpp(inputs, outputs), "edge_gain_db": edge_gain_db(inputs, outputs)}
    except SweepError as error:
        print(f"russet.measure.swing: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
