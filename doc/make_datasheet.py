"""Writes the results table of the OTA's datasheet from one whole sign-off run.

It reads the rows, limits and corners from the configuration and its locked limits, the figures from the
run's spec/values.csv, and the verdict and the unmeasured rows from its report.json. Each row gets its
limit, its worst figure with the corner of that figure, and the margin to the limit. A row must have a
figure at every corner, condition and sample that its configuration names; a row that lacks some of them
and that the report says was not measured is listed so, with the report's reason and the points that have
no figure. A row that the report counts as measured but that lacks a figure, or a figure that is not a
number, stops the generator.
"""

import argparse
import csv
import datetime
import itertools
import json
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "telescopic_ota.toml"
RUN = ROOT / "build" / "signoff" / "telescopic_ota"
OUTPUT = ROOT / "doc" / "datasheet_results.rst"
COMMAND = "make build && taskset -c 4,5 signoff run signoff/telescopic_ota.toml"

# The script runs as doc/make_datasheet.py, so the project's own package is found from its root.
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from russet.export import OutputError, check_output_file, write_output  # noqa: E402

VERDICTS = ("PASS", "OPEN", "FAIL")
STATISTICS = ("worst", "mean", "sigma", "sigma/mean", "3sigma")
SIZES = ("area_um2", "width_um", "height_um")
SHOWN = 6


class DatasheetError(ValueError):
    """A run folder or configuration that cannot give the table."""


def _load(path, what):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no {what} {path}")
    try:
        return tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} is not valid TOML: {error}") from None


def _entries(table, key, path):
    entries = table.get(key, [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise DatasheetError(f"{path}: {key} is not a list of [[{key}]] tables")
    return entries


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _check_row(row, path, names):
    """Refuse a row whose name, limits or conditions the table cannot use."""
    name = row.get("name")
    if not isinstance(name, str) or not name.strip():
        raise DatasheetError(f"{path}: a [[spec]] row has no name")
    if name in names:
        raise DatasheetError(f"{path}: row {name} is given twice")
    if "min" not in row and "max" not in row:
        raise DatasheetError(f"{path}: row {name} has neither min nor max")
    for bound in ("min", "max"):
        if bound in row and not _number(row[bound]):
            raise DatasheetError(f"{path}: row {name} gives {bound} as {row[bound]!r}, not a number")
    if "min" in row and "max" in row and row["min"] > row["max"]:
        raise DatasheetError(f"{path}: row {name} has min {row['min']:g} above max {row['max']:g}")
    if not isinstance(row.get("unit", ""), str) or not isinstance(row.get("figure", ""), str):
        raise DatasheetError(f"{path}: row {name} gives its unit or figure as something other than text")
    samples = row.get("samples", 0)
    if "samples" in row and (not isinstance(samples, int) or isinstance(samples, bool) or samples < 2):
        raise DatasheetError(f"{path}: row {name} gives samples as {samples!r}, not a count of 2 or more")
    if row.get("statistic", "worst") not in STATISTICS:
        raise DatasheetError(f"{path}: row {name} has statistic {row['statistic']!r}, "
                             f"not one of {', '.join(STATISTICS)}")
    if row.get("statistic", "worst") != "worst" and not samples:
        raise DatasheetError(f"{path}: row {name} has a statistic but no samples")
    corners = row.get("corners", [])
    if not isinstance(corners, list) or not all(isinstance(corner, str) for corner in corners):
        raise DatasheetError(f"{path}: row {name} gives corners as {corners!r}, not a list of names")
    at = row.get("at", {})
    if not isinstance(at, dict) or any(value == [] or isinstance(value, dict) for value in at.values()):
        raise DatasheetError(f"{path}: row {name} gives at as {at!r}, not a table of values or lists of values")


def read_rows(config=CONFIG):
    """Every [[spec]] row of the configuration and its includes, with its kind and its points.

    The kind is binding or stretch for a row of an included limits file, and own for one of the configuration.
    """
    config = Path(config)
    own = _load(config, "configuration")
    include = own.get("include", [])
    include = [include] if isinstance(include, str) else include
    if not isinstance(include, list) or not all(isinstance(name, str) for name in include):
        raise DatasheetError(f"{config}: include is not a path or a list of paths")

    parts = []
    for name in include:
        path = ROOT / name if not Path(name).is_absolute() else Path(name)
        parts.append((path, _load(path, "included limits file")))
    parts.append((config, own))

    rows, corners, benches, cells = [], [], set(), set()
    for path, table in parts:
        for row in _entries(table, "spec", path):
            _check_row(row, path, [found["name"] for found in rows])
            kind = "own" if path == config else "stretch" if row.get("stretch") else "binding"
            rows.append(dict(row, kind=kind, file=path))
        for corner in _entries(table, "corner", path):
            if not isinstance(corner.get("name"), str) or corner["name"] in [known["name"] for known in corners]:
                raise DatasheetError(f"{path}: a [[corner]] has no name of its own")
            corners.append(corner)
        benches |= {bench.get("name") for bench in _entries(table, "bench", path)}
        cells |= {cell.get("name") for cell in _entries(table, "cell", path)}
    if not corners:
        raise DatasheetError(f"{config} and its includes name no [[corner]]")

    for row in rows:
        source, _, quantity = row.get("figure", "").rpartition(".")
        row["sized"] = quantity.lower() in SIZES and (source not in benches or source in cells)
        row["points"] = [f"the bounding box of {source}"] if row["sized"] else _points(row, corners)
    return rows


def _points(row, corners):
    """The names under which the sign-off writes a row's figures: each corner with each combination of conditions."""
    known = [corner["name"] for corner in corners]
    if unknown := [name for name in row.get("corners", []) if name not in known]:
        raise DatasheetError(f"{row['file']}: row {row['name']} names corner {unknown[0]}, which no [[corner]] defines")
    if row.get("corners"):
        chosen = list(dict.fromkeys(row["corners"]))
    elif row.get("samples"):
        typical = [corner["name"] for corner in corners if str(corner.get("process", "")).lower() == "tt"
                   and all(corner.get(part, "typ") == "typ" for part in ("res", "cap", "hbt"))]
        chosen = typical[:1] or known[:1]
    else:
        chosen = known

    at = sorted((name.lower(), values if isinstance(values, list) else [values])
                for name, values in row.get("at", {}).items())
    names = [name for name, _ in at]
    conditions = [[f"{name}={value}" for name, value in zip(names, values)]
                  for values in itertools.product(*(values for _, values in at))]
    return [" ".join([corner, *condition]) for corner in chosen for condition in conditions]


def _some(names):
    """The first few names, and how many more there are."""
    names = list(names)
    shown = ", ".join(names[:SHOWN])
    return shown + f" and {len(names) - SHOWN} more" * (len(names) > SHOWN)


def missing_points(row, figures, source="values.csv"):
    """The row's points that have no figure. A figure at a point that the row does not name stops.

    A row with samples has one figure for each sample, written as "POINT sample SEED", or with a statistic
    one figure for the point, written as "POINT, sigma of 40 samples".
    """
    samples = 0 if row["sized"] else row.get("samples", 0)
    statistic = "worst" if row["sized"] else row.get("statistic", "worst")
    found = {}
    for where, _, _ in figures:
        point, seed = where, None
        if statistic != "worst":
            point, _, tail = where.rpartition(", ")
            if tail != f"{statistic} of {samples} samples":
                point = None
        elif samples:
            point, _, seed = where.rpartition(" sample ")
            if not seed.isdigit():
                point = None
        if point not in row["points"]:
            raise DatasheetError(f"{source} has a figure of row {row['name']} at {where!r}, "
                                 "which the configuration does not name")
        found.setdefault(point, set()).add(seed)

    lacking = []
    for point in row["points"]:
        count = len(found.get(point, ()))
        if samples and statistic == "worst":
            if count > samples:
                raise DatasheetError(f"{source} has {count} samples of row {row['name']} at {point}, "
                                     f"and the configuration names {samples}")
            if count < samples:
                lacking.append(f"{point} ({count} of {samples} samples)")
        elif not count:
            lacking.append(point)
    return lacking


def read_values(path):
    """The figures of values.csv as {row: [(where, value, netlist)]}; a figure that is not a number stops."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no figures file {path}; run the sign-off first")
    values = {}
    try:
        with open(path, newline="") as table:
            reader = csv.DictReader(table)
            if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise DatasheetError(f"{path} has no columns row, where and value")
            for line, entry in enumerate(reader, start=2):
                if None in entry or not entry["row"] or not entry["where"]:
                    raise DatasheetError(f"{path} line {line}: the line does not have one row, where and value")
                try:
                    value = float(entry["value"])
                except (TypeError, ValueError):
                    value = math.nan
                if not math.isfinite(value):
                    raise DatasheetError(f"{path} line {line}: the figure of {entry['row']} is {entry['value']!r}")
                values.setdefault(entry["row"], []).append((entry["where"], value, entry.get("netlist") or ""))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    return values


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no report {path}; run the sign-off first")
    try:
        report = json.loads(path.read_text())
        spec = report["checks"]["spec"]
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path} is not a sign-off report with a spec check: {error}") from None

    verdict = report.get("verdict")
    if verdict is None:
        raise DatasheetError(f"{path} has no verdict")
    if verdict == "PARTIAL":
        raise DatasheetError(f"{path} is of a partial run (SIGNOFF PARTIAL), and the table needs a whole one")
    if verdict not in VERDICTS:
        raise DatasheetError(f"{path} has the verdict {verdict!r}, not one of {', '.join(VERDICTS)}")

    if not isinstance(spec, dict):
        raise DatasheetError(f"{path}: the spec check is a {type(spec).__name__}, not a table of items and notes")
    items, notes = spec.get("items", []), spec.get("notes", [])
    if not isinstance(items, list) or not all(isinstance(item, dict) and isinstance(item.get("name"), str)
                                              and isinstance(item.get("text", ""), str) for item in items):
        raise DatasheetError(f"{path}: the spec check's items are not a list of items with a name and a text")
    if not isinstance(notes, list) or not all(isinstance(note, str) for note in notes):
        raise DatasheetError(f"{path}: the spec check's notes are not a list of texts")
    return report, spec


def _unmeasured(name, spec):
    """Why the report says a row was not measured, or None when it counts as measured."""
    for item in spec.get("items", []):
        if item.get("name") == name and item.get("text", "").startswith("there is no"):
            return item["text"]
    for note in spec.get("notes", []):
        if note.startswith(f"stretch row {name}, not measured: "):
            return note.split("not measured: ", 1)[1]
    for item in spec.get("items", []):
        netlist = item.get("name", "").partition("/")[2]
        if item.get("name", "").startswith(f"{name}/") and "runs gave no value" in item.get("text", ""):
            return f"on the {netlist}, " + item["text"].split("; see ", 1)[0]
    return None


def _limit(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"from {row['min']:g} to {row['max']:g} {unit}".strip()
    if "min" in row:
        return f"at least {row['min']:g} {unit}".strip()
    return f"at most {row['max']:g} {unit}".strip()


def _margin(row, value):
    """The distance to the nearer limit, negative outside."""
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins)


def summarise(row, figures, spec, source="values.csv"):
    """The row's limit, worst figure, its corner, margin and status."""
    name, unit = row["name"], row.get("unit", "")
    found = {"row": name, "kind": row["kind"], "limit": _limit(row)}
    lacking = missing_points(row, figures, source)
    reason = _unmeasured(name, spec)
    if not figures:
        if reason is None:
            raise DatasheetError(f"the report counts row {name} as measured, but the run gave no figure for it")
        return dict(found, worst="", corner="", margin="", status=f"not measured: {reason}")
    if lacking:
        if reason is None:
            raise DatasheetError(f"the report counts row {name} as measured, but {source} has no figure "
                                 f"at {_some(lacking)}")
        return dict(found, worst="", corner="", margin="",
                    status=f"not measured: {reason}; no figure at {_some(lacking)}")

    where, worst, netlist = min(figures, key=lambda figure: _margin(row, figure[1]))
    margin = _margin(row, worst)
    status = "met" if margin >= 0 else "missed"
    if netlist and netlist != "extracted":
        status += f" on the {netlist}"
    return dict(found, worst=f"{worst:.4g} {unit}".strip(), corner=where, margin=f"{margin:+.3g} {unit}".strip(),
                status=status)


def table(run=RUN, config=CONFIG):
    report, spec = read_report(Path(run) / "report.json")
    source = Path(run) / "spec" / "values.csv"
    values = read_values(source)
    rows = read_rows(config)
    if stray := [name for name in values if name not in [row["name"] for row in rows]]:
        raise DatasheetError(f"{source} has figures of row {stray[0]}, which the configuration {config} does not have")
    return report, [summarise(row, values.get(row["name"], []), spec, source) for row in rows]


def render(report, rows, run_date, command=COMMAND):
    lines = [
        f".. Generated by doc/make_datasheet.py from the sign-off run of {run_date}; do not edit.",
        "",
        f"This table is generated from the whole sign-off run ``{command}`` of {run_date}, whose verdict "
        f"was SIGNOFF {report['verdict']}. Each figure is the worst over the row's corners or "
        "samples, and the margin is the distance to the limit, negative where the row is missed.",
        "",
        ".. list-table:: Results of the sign-off run",
        "   :header-rows: 1",
        "   :widths: 16 9 16 14 20 12 23",
        "",
        "   * - row",
        "     - kind",
        "     - limit",
        "     - worst figure",
        "     - where",
        "     - margin",
        "     - status",
    ]
    for row in rows:
        cells = [row[key] for key in ("row", "kind", "limit", "worst", "corner", "margin", "status")]
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/make_datasheet.py", description=__doc__.splitlines()[0])
    parser.add_argument("--run", default=RUN, type=Path, help="the run's folder, with report.json and spec/values.csv")
    parser.add_argument("--config", default=CONFIG, type=Path)
    parser.add_argument("--command", default=COMMAND, help="the command that made the run")
    # kept as text, so that an empty path is refused as such and not read as the current folder
    parser.add_argument("--output", default=OUTPUT)
    arguments = parser.parse_args(argv)
    try:
        output = check_output_file(arguments.output)
        report, rows = table(arguments.run, arguments.config)
        written = (arguments.run / "report.json").stat().st_mtime
        finished = datetime.datetime.fromtimestamp(written, datetime.timezone.utc)
        text = render(report, rows, finished.strftime("%Y-%m-%d %H:%M UTC"), arguments.command)
    except (DatasheetError, OutputError) as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1

    try:
        write_output(output, text)
    except OutputError as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"{parser.prog}: cannot write {output}: {error.strerror or error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
