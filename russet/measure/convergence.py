"""How the benches of a sign-off run found their operating points, read from the ngspice log of each run folder.

When plain Newton steps fail, ngspice tries gmin stepping, then source stepping and last a transient from power-up.
We count for each bench the operating points that needed a completed gmin stepping, a source stepping or the
transient op, and name every run folder that started one of the last two. Such a run fails the check, because
both are slow and can settle in another state than the one the benches' node sets lead to.
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from ..export import OutputError, check_output_file, write_output

# ngspice ends a dynamic, true or spice3 gmin stepping that converged with this phrase.
GMIN = "gmin stepping completed"
SOURCE = "Starting source stepping"
TRANSIENT = "Transient op started"
HEADER = ("bench", "runs", "gmin", "source", "transient")


class ConvergenceError(ValueError):
    """A sign-off folder whose run logs cannot all be read, named with its problem in one line."""


@dataclass(frozen=True)
class Run:
    bench: str
    point: str
    gmin: int
    source: int
    transient: int

    @property
    def fell_back(self):
        return self.source > 0 or self.transient > 0


def read_log(path):
    """The text of a run.log, refused when it cannot be read, is not UTF-8 or is empty."""
    try:
        data = path.read_bytes()
    except OSError as error:
        raise ConvergenceError(f"{path}: cannot be read: {error.strerror}") from None
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise ConvergenceError(f"{path}: not UTF-8 text, byte {error.start} cannot be decoded") from None
    if not text.strip():
        raise ConvergenceError(f"{path}: the log is empty")
    return text


def count(text, bench, point):
    """The operating points of one run.log by the way ngspice found them."""
    lines = text.splitlines()
    return Run(bench, point,
               gmin=sum(GMIN in line for line in lines),
               source=sum(SOURCE in line for line in lines),
               transient=sum(TRANSIENT in line for line in lines))


def _folders(folder):
    try:
        return sorted(path for path in folder.iterdir() if path.is_dir())
    except OSError as error:
        raise ConvergenceError(f"{folder}: cannot be listed: {error.strerror}") from None


def read_runs(signoff):
    """Every run of the spec part of a sign-off folder, read bench by bench.

    The faults part holds the runs of planted bugs, so it is never read.
    """
    signoff = Path(signoff)
    if not signoff.exists():
        raise ConvergenceError(f"{signoff}: no such sign-off folder")
    if not signoff.is_dir():
        raise ConvergenceError(f"{signoff}: a file, not a sign-off folder")
    spec = signoff / "spec"
    if not spec.is_dir():
        raise ConvergenceError(f"{signoff}: holds no spec folder of bench runs")
    if not any(spec.rglob("run.log")):
        raise ConvergenceError(f"{spec}: holds no run.log")

    runs = []
    for bench in _folders(spec):
        points = _folders(bench)
        if not points:
            raise ConvergenceError(f"{bench}: the bench folder holds no run folder")
        for point in points:
            log = point / "run.log"
            if not log.exists():
                raise ConvergenceError(f"{point}: the run folder holds no run.log")
            runs.append(count(read_log(log), bench.name, point.name))
    return runs


def report(runs):
    """The table of counts per bench, a line per run that fell back, and the verdict."""
    rows = [HEADER]
    for bench in sorted({run.bench for run in runs}):
        own = [run for run in runs if run.bench == bench]
        counts = (len(own), sum(run.gmin for run in own), sum(run.source for run in own),
                  sum(run.transient for run in own))
        rows.append((bench, *map(str, counts)))

    widths = [max(len(row[column]) for row in rows) for column in range(len(HEADER))]
    lines = ["  ".join([row[0].ljust(widths[0]), *(cell.rjust(width) for cell, width in zip(row[1:], widths[1:]))])
             for row in rows]

    fallen = [run for run in runs if run.fell_back]
    if fallen:
        lines.append("")
        lines += [f"{run.bench}/{run.point}: source stepping {run.source}, transient op {run.transient}"
                  for run in fallen]
    lines.append("")
    if not fallen:
        lines.append("No bench needed source stepping or the transient fallback.")
    elif len(fallen) == 1:
        lines.append("1 run needed source stepping or the transient fallback.")
    else:
        lines.append(f"{len(fallen)} runs needed source stepping or the transient fallback.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m russet.measure.convergence",
                                     description="Count how the benches of a sign-off run found their operating "
                                                 "points, and fail on source stepping or the transient op.")
    parser.add_argument("folder", metavar="SIGNOFF_FOLDER",
                        help="a sign-off folder such as build/signoff/telescopic_ota")
    parser.add_argument("--out", help="the report file, by default standard output")
    arguments = parser.parse_args(argv)
    try:
        if arguments.out is not None:
            check_output_file(arguments.out)
        runs = read_runs(arguments.folder)
    except (ConvergenceError, OutputError) as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 2

    text = report(runs)
    if arguments.out is None:
        sys.stdout.write(text)
    else:
        try:
            write_output(arguments.out, text)
        except OSError as error:
            print(f"{parser.prog}: cannot write {arguments.out}: {error.strerror}", file=sys.stderr)
            return 2
    return 1 if any(run.fell_back for run in runs) else 0


if __name__ == "__main__":
    sys.exit(main())
