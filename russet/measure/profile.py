"""The time of each analysis of a sign-off run's deck, as a table for the design review.

We copy a run folder's deck and cells, with the ngspice set-up of its sign-off folder, into a temporary
folder and rerun the deck there with a marker and `rusage time` after each analysis of its .control block.
ngspice then prints its total analysis time after each marker, so one analysis took the rise of that total
since the marker before. The table gives one row per analysis that ran, and one row per run folder with the
sum of its analyses beside the wall time of the whole ngspice process.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from ..export import OutputError, check_output_file, write_output

# run and resume carry out the deck's own dot analyses, so they are timed like the others.
ANALYSES = ("op", "dc", "ac", "tran", "noise", "tf", "sens", "pz", "disto", "run", "resume")

# These commands load or switch the circuit, and ngspice counts the analysis time of the new circuit from
# zero, so after each of them a marker takes the printed total as the new start.
RESTARTS = ("reset", "source", "mc_source", "setcirc")

MARKER = "russet.measure.profile"
MARKER_LINE = re.compile(rf"{re.escape(MARKER)} (analysis|restart) (\d+)")
TOTAL_LINE = re.compile(r"Total analysis time \(seconds\) = (\S+)")
COMMAND_WIDTH = 40
HEADER = ("bench", "corner or sample", "line", "analysis", "time (s)", "ngspice wall time (s)")


class ProfileError(ValueError):
    """A run folder, deck or ngspice run that gives no trustworthy time per analysis."""


@dataclass(frozen=True)
class Analysis:
    line: int
    command: str
    seconds: float


@dataclass(frozen=True)
class Profile:
    folder: Path
    analyses: list
    wall_seconds: float

    @property
    def bench(self):
        return Path(os.path.abspath(self.folder)).parent.name

    @property
    def corner(self):
        return Path(os.path.abspath(self.folder)).name


def run_files(folder):
    """The deck, the cells and the ngspice set-up of a run folder, refused when any is missing."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ProfileError(f"{folder}: no such run folder")
    parents = Path(os.path.abspath(folder)).parents
    if len(parents) < 3:
        raise ProfileError(f"{folder}: lies too near the root to be a run folder of a sign-off")
    files = (folder / "run.sp", folder / "cells.spice", parents[2] / "spice" / ".spiceinit")
    for path in files:
        if not path.is_file():
            raise ProfileError(f"{path}: no such file, which the run folder {folder} needs")
    return files


def _first_word(line):
    words = line.split()
    return words[0].lower() if words else ""


def timed_deck(text, name="run.sp"):
    """The deck with a marker and `rusage time` after each analysis and restart of its .control blocks.

    Returns the new text and the command of each analysis, keyed by its line number in the deck.
    """
    lines = text.splitlines()
    commands = {}
    after = {}
    inside = False
    opened = 0
    for number, line in enumerate(lines, start=1):
        word = _first_word(line)
        if word == ".control":
            if inside:
                raise ProfileError(f"{name}: line {number} opens a .control block inside another")
            inside, opened = True, number
            continue
        if word == ".endc":
            if not inside:
                raise ProfileError(f"{name}: line {number} closes a .control block that was never opened")
            inside = False
            continue
        if not inside or word not in ANALYSES + RESTARTS:
            continue

        # a marker between a command and its continuation lines would cut the command short
        end = number
        while end < len(lines) and lines[end].lstrip().startswith("+"):
            end += 1
        kind = "analysis" if word in ANALYSES else "restart"
        if kind == "analysis":
            commands[number] = " ".join([line.strip(), *(more.lstrip()[1:].strip() for more in lines[number:end])])
        after.setdefault(end, []).extend([f"echo {MARKER} {kind} {number}", "rusage time"])

    if inside:
        raise ProfileError(f"{name}: the .control block of line {opened} has no .endc")
    if not opened:
        raise ProfileError(f"{name}: no .control block, so there is no analysis to time")
    if not commands:
        raise ProfileError(f"{name}: its .control block holds no analysis command")

    timed = []
    for number, line in enumerate(lines, start=1):
        timed.append(line)
        timed += after.get(number, [])
    return "\n".join(timed) + "\n", commands


def _total(word, number):
    try:
        seconds = float(word)
    except ValueError:
        seconds = math.nan
    if not math.isfinite(seconds) or seconds < 0:
        raise ProfileError(f"the analysis total after line {number} of the deck reads {word!r}, not a time")
    return seconds


def analysis_times(output):
    """The line number and time in seconds of each analysis that ran, from the markers in ngspice's output.

    Each marker must be followed at once by its total, and the totals must not fall except at a restart.
    An output without any analysis marker is refused.
    """
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    times = []
    start = 0.0
    for index, line in enumerate(lines):
        marker = MARKER_LINE.fullmatch(line)
        if not marker:
            continue
        kind, number = marker[1], int(marker[2])
        total = TOTAL_LINE.fullmatch(lines[index + 1]) if index + 1 < len(lines) else None
        if not total:
            raise ProfileError(f"the marker after line {number} of the deck has no analysis total after it")
        seconds = _total(total[1], number)

        if kind == "restart":
            start = seconds
            continue
        if seconds < start:
            raise ProfileError(f"the analysis total falls from {start:g} s to {seconds:g} s after line {number} "
                               "of the deck")
        times.append((number, seconds - start))
        start = seconds

    if not times:
        raise ProfileError("ngspice printed no analysis marker, so no analysis ran")
    return times


@dataclass(frozen=True)
class Plan:
    folder: Path
    deck: Path
    cells: Path
    setup: Path
    timed: str
    commands: dict


def prepare(folder):
    """The files of a run folder and its timed deck, all read before any simulation starts."""
    deck, cells, setup = run_files(folder)
    try:
        text = deck.read_text(errors="surrogateescape")
    except OSError as error:
        raise ProfileError(f"{deck}: cannot be read: {error.strerror}") from None
    timed, commands = timed_deck(text, deck)
    return Plan(Path(folder), deck, cells, setup, timed, commands)


def _cause(stderr):
    """The line of ngspice's error output that most likely names the fault, led by a colon."""
    lines = [line.strip() for line in stderr.splitlines() if line.strip()]
    named = [line for line in lines if "error" in line.lower()]
    return f": {(named or lines)[0]}" if lines else ""


def measure(plan):
    """Run the timed deck of a plan in a temporary folder and return its profile."""
    with tempfile.TemporaryDirectory(prefix="russet_profile_") as work:
        work = Path(work)
        try:
            shutil.copyfile(plan.cells, work / plan.cells.name)
            shutil.copyfile(plan.setup, work / plan.setup.name)
            (work / plan.deck.name).write_text(plan.timed, errors="surrogateescape")
        except OSError as error:
            raise ProfileError(f"{plan.folder}: its files cannot be copied: {error}") from None

        # ngspice reads .spiceinit from the folder it starts in, which loads the kit's models
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        begun = time.perf_counter()
        try:
            done = subprocess.run(["ngspice", "-b", plan.deck.name], cwd=work, env=environment,
                                  stdin=subprocess.DEVNULL, capture_output=True, text=True, errors="replace")
        except OSError as error:
            raise ProfileError(f"{plan.deck}: ngspice cannot be started: {error.strerror}") from None
        wall_seconds = time.perf_counter() - begun

    if done.returncode != 0:
        raise ProfileError(f"{plan.deck}: ngspice ended with status {done.returncode}{_cause(done.stderr)}")
    try:
        times = analysis_times(done.stdout)
    except ProfileError as error:
        raise ProfileError(f"{plan.deck}: {error}") from None
    strays = [number for number, _ in times if number not in plan.commands]
    if strays:
        raise ProfileError(f"{plan.deck}: ngspice printed a marker for line {strays[0]}, which holds no analysis")
    analyses = [Analysis(number, plan.commands[number], seconds) for number, seconds in times]
    return Profile(plan.folder, analyses, wall_seconds)


def _name(text):
    # a word that ends in an underscore is a link in reStructuredText
    return text[:-1] + "\\_" if text.endswith("_") else text


def _literal(command):
    if len(command) > COMMAND_WIDTH:
        command = command[:COMMAND_WIDTH - 3].rstrip() + "..."
    return f"``{command}``"


def table(profiles, folders):
    """The reStructuredText list-table of the profiles, led by a comment naming the run folders."""
    folders = [str(folder) for folder in folders]
    if len(folders) == 1:
        source = f"the run folder {folders[0]}"
    else:
        source = f"the run folders {', '.join(folders[:-1])} and {folders[-1]}"

    rows = []
    for profile in profiles:
        names = (_name(profile.bench), _name(profile.corner))
        for analysis in profile.analyses:
            rows.append((*names, str(analysis.line), _literal(analysis.command), f"{analysis.seconds:.3f}", ""))
        total = sum(analysis.seconds for analysis in profile.analyses)
        rows.append((*names, "", "all analyses", f"{total:.3f}", f"{profile.wall_seconds:.3f}"))

    lines = [f".. Generated by russet.measure.profile from {source}; do not edit.", "",
             ".. list-table:: Time of each analysis", "   :header-rows: 1", ""]
    for row in [HEADER, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m russet.measure.profile",
                                     description="Time each analysis of the decks of sign-off run folders.")
    parser.add_argument("folders", nargs="+", metavar="RUN_FOLDER",
                        help="a run folder such as build/signoff/telescopic_ota/spec/ac/tt_27c_1v20")
    parser.add_argument("--out", help="the table file, by default standard output")
    arguments = parser.parse_args(argv)
    try:
        if arguments.out is not None:
            check_output_file(arguments.out)
        plans = [prepare(folder) for folder in arguments.folders]
        profiles = [measure(one) for one in plans]
    except (ProfileError, OutputError) as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 2

    text = table(profiles, arguments.folders)
    if arguments.out is None:
        sys.stdout.write(text)
    else:
        write_output(arguments.out, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
