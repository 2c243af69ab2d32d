"""Compares two whole sign-off runs of the OTA row by row, to see whether a change of the benches moved a figure.

Each figure of the after run is paired with the before run's figure at the same point, and its move is held
against the smaller of a tenth of the before figure's margin and the row's printed precision, the place value
of the fourth significant digit of the row's worst before figure. A point that has a figure in one run only
fails the comparison. The table names, for each row, its largest move, or for a row that moved, the largest
move that went past its allowance.
"""

import argparse
import sys
from pathlib import Path

FOLDER = Path(__file__).resolve().parent
ROOT = FOLDER.parent

# The script runs as doc/compare_runs.py, so the datasheet generator beside it and the project's own
# package are found from here.
for folder in (ROOT, FOLDER):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from make_datasheet import CONFIG, DatasheetError, _margin, _some, read_report, read_rows, read_values  # noqa: E402
from russet.export import OutputError, check_output_file, write_output  # noqa: E402

PROGRAM = "doc/compare_runs.py"
SIGNIFICANT = 4

# Subtracting two figures leaves a rounding error near the last place of the larger one, so a move
# within this share of the figures above its allowance is taken as equal to it.
ROUNDING = 1e-9


def printed_precision(worst):
    """The place value of the fourth significant digit of the figure as the datasheet prints it."""
    if worst == 0:
        return 0.0
    exponent = int(f"{worst:.{SIGNIFICANT - 1}e}".split("e")[1])
    return 10.0 ** (exponent - SIGNIFICANT + 1)


def read_run(folder, rows, name):
    """A run's figures as {row: {where: value}}, from a whole run of the configuration's rows."""
    if not str(folder).strip():
        raise DatasheetError(f"the {name} run folder is an empty path")
    folder = Path(folder)
    if not folder.exists():
        raise DatasheetError(f"no {name} run folder {folder}")
    if not folder.is_dir():
        raise DatasheetError(f"the {name} run folder {folder} is a file")
    read_report(folder / "report.json")
    source = folder / "spec" / "values.csv"

    figures = {}
    known = [row["name"] for row in rows]
    for row, entries in read_values(source).items():
        if row not in known:
            raise DatasheetError(f"{source} has figures of row {row}, which the configuration does not have")
        for where, value, _ in entries:
            if where in figures.setdefault(row, {}):
                raise DatasheetError(f"{source} has two figures of row {row} at {where}")
            figures[row][where] = value
    return figures


def compare_row(row, before, after):
    """The points compared, the move shown with its allowance, the points of one run only, and the status."""
    shared = [where for where in before if where in after]
    result = {
        "row": row["name"],
        "unit": row.get("unit", ""),
        "compared": len(shared),
        "before_only": [where for where in before if where not in after],
        "after_only": [where for where in after if where not in before],
        "shown": None,
        "moved": False,
    }

    moves = []
    if shared:
        worst = min(before.values(), key=lambda value: _margin(row, value))
        precision = printed_precision(worst)
        for where in shared:
            move = abs(after[where] - before[where])
            allowed = min(abs(_margin(row, before[where])) / 10, precision)
            slack = ROUNDING * max(abs(before[where]), abs(after[where]))
            moves.append({"where": where, "move": move, "allowed": allowed, "over": move > allowed + slack})

    over = [move for move in moves if move["over"]]
    if moves:
        result["shown"] = max(over or moves, key=lambda move: move["move"])
    result["moved"] = bool(over)

    words = ["moved"] * result["moved"] + ["missing"] * bool(result["before_only"] or result["after_only"])
    result["status"] = " and ".join(words) or "within"
    return result


def compare(before, after, config=CONFIG):
    """Every row of the configuration that has figures in either run, compared."""
    rows = read_rows(config)
    figures = {"before": read_run(before, rows, "before"), "after": read_run(after, rows, "after")}
    results = [compare_row(row, figures["before"].get(row["name"], {}), figures["after"].get(row["name"], {}))
               for row in rows if row["name"] in figures["before"] or row["name"] in figures["after"]]
    if not results:
        raise DatasheetError(f"neither run has a figure of any row of {config}")
    return results


def _amount(value, unit):
    return f"{value:.3g} {unit}".strip()


def lone_points(result):
    """What each run has at points that the other lacks, to follow the row's name."""
    phrases = []
    for side in ("before", "after"):
        points = result[f"{side}_only"]
        if points:
            figures = "a figure" if len(points) == 1 else "figures"
            phrases.append(f"has {figures} at {_some(points)} only in the {side} run")
    return phrases


def render(results, before, after):
    lines = [
        f".. Generated by doc/compare_runs.py from the run folders {before} and {after}; do not edit.",
        "",
        ".. list-table:: Moves of the figures from the before run to the after run",
        "   :header-rows: 1",
        "   :widths: 20 10 34 16 20",
        "",
        "   * - row",
        "     - points compared",
        "     - largest move",
        "     - allowed move",
        "     - status",
    ]
    for result in results:
        shown, unit = result["shown"], result["unit"]
        cells = [str(result["compared"]), "", "", result["status"]]
        if shown:
            cells[1] = f"{_amount(shown['move'], unit)} at {shown['where']}"
            cells[2] = _amount(shown["allowed"], unit)
        lines.append(f"   * - {result['row']}")
        lines += [f"     - {cell}" if cell else "     -" for cell in cells]

    count = len(results)
    moved = sum(result["moved"] for result in results)
    lines += ["", f"We compared {count} row{'s' * (count != 1)}, and {moved or 'none'} of them moved."]
    lone = [f"Row {result['row']} {phrase}." for result in results for phrase in lone_points(result)]
    if lone:
        lines += ["", " ".join(lone)]
    return "\n".join(lines) + "\n"


def failures(results):
    """One line for each row that moved too far or has a point in one run only."""
    lines = []
    for result in results:
        shown, unit = result["shown"], result["unit"]
        if result["moved"]:
            lines.append(f"row {result['row']} moved by {_amount(shown['move'], unit)} at {shown['where']}, "
                         f"more than the {_amount(shown['allowed'], unit)} allowed there")
        lines += [f"row {result['row']} {phrase}" for phrase in lone_points(result)]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM, description=__doc__.splitlines()[0])
    # kept as text, so that an empty path is refused as such and not read as the current folder
    parser.add_argument("before", help="the run folder before the change, with report.json and spec/values.csv")
    parser.add_argument("after", help="the run folder after the change")
    parser.add_argument("--config", default=CONFIG, type=Path)
    parser.add_argument("--out", help="the table's file; standard output when not given")
    arguments = parser.parse_args(argv)

    try:
        output = None if arguments.out is None else check_output_file(arguments.out)
        results = compare(arguments.before, arguments.after, arguments.config)
        text = render(results, arguments.before, arguments.after)
    except (DatasheetError, OutputError) as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 2

    if output is None:
        sys.stdout.write(text)
    else:
        try:
            write_output(output, text)
        except OutputError as error:
            print(f"{PROGRAM}: {error}", file=sys.stderr)
            return 2
        except OSError as error:
            print(f"{PROGRAM}: cannot write {output}: {error.strerror or error}", file=sys.stderr)
            return 2

    failed = failures(results)
    for line in failed:
        print(f"{PROGRAM}: {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
