"""Writes the results table of the OTA's datasheet from one whole sign-off run.

It reads the rows and limits from the configuration and its locked limits, the figures from the run's
spec/values.csv, and the verdict and the unmeasured rows from its report.json. Each row gets its limit,
its worst figure with the corner of that figure, and the margin to the limit, and a row whose runs gave
no value, wholly or in part, is listed as not measured with the report's reason. A row that the report
counts as measured but that has no figure, or a figure that is not a number, stops the generator.
"""

import argparse
import csv
import datetime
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


class DatasheetError(ValueError):
    """A run folder or configuration that cannot give the table."""


def read_rows(config=CONFIG):
    """Every [[spec]] row of the configuration and its includes, with its kind: binding, stretch or own."""
    config = Path(config)
    if not config.is_file():
        raise DatasheetError(f"no configuration {config}")
    own = tomllib.loads(config.read_text())
    locked = []
    for name in [own["include"]] if isinstance(own.get("include"), str) else own.get("include", []):
        path = ROOT / name if not Path(name).is_absolute() else Path(name)
        if not path.is_file():
            raise DatasheetError(f"no included limits file {path}")
        locked += tomllib.loads(path.read_text()).get("spec", [])
    rows = [dict(row, kind="stretch" if row.get("stretch") else "binding") for row in locked]
    rows += [dict(row, kind="own") for row in own.get("spec", [])]
    return rows


def read_values(path):
    """The figures of values.csv as {row: [(where, value, netlist)]}; a figure that is not a number stops."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no figures file {path}; run the sign-off first")
    values = {}
    with open(path, newline="") as table:
        reader = csv.DictReader(table)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} has no columns row, where and value")
        for line, entry in enumerate(reader, start=2):
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                value = math.nan
            if not math.isfinite(value):
                raise DatasheetError(f"{path} line {line}: the figure of {entry['row']} is {entry['value']!r}")
            values.setdefault(entry["row"], []).append((entry["where"], value, entry.get("netlist") or ""))
    return values


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no report {path}; run the sign-off first")
    try:
        report = json.loads(path.read_text())
        spec = report["checks"]["spec"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path} is not a sign-off report with a spec check: {error}") from None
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


def summarise(row, figures, spec):
    """The row's limit, worst figure, its corner, margin and status."""
    name, unit = row["name"], row.get("unit", "")
    bound, sense = (row["min"], "at least") if "min" in row else (row["max"], "at most")
    found = {"row": name, "kind": row["kind"], "limit": f"{sense} {bound:g} {unit}".strip()}
    reason = _unmeasured(name, spec)
    if not figures:
        if reason is None:
            raise DatasheetError(f"the report counts row {name} as measured, but the run gave no figure for it")
        return dict(found, worst="", corner="", margin="", status=f"not measured: {reason}")

    pick = min if "min" in row else max
    where, worst, netlist = pick(figures, key=lambda figure: figure[1])
    margin = worst - bound if "min" in row else bound - worst
    status = "met" if margin >= 0 else "missed"
    if netlist and netlist != "extracted":
        status += f" on the {netlist}"
    return dict(found, worst=f"{worst:.4g} {unit}".strip(), corner=where, margin=f"{margin:+.3g} {unit}".strip(),
                status=status)


def table(run=RUN, config=CONFIG):
    report, spec = read_report(Path(run) / "report.json")
    values = read_values(Path(run) / "spec" / "values.csv")
    return report, [summarise(row, values.get(row["name"], []), spec) for row in read_rows(config)]


def render(report, rows, run_date, command=COMMAND):
    lines = [
        f".. Generated by doc/make_datasheet.py from the sign-off run of {run_date}; do not edit.",
        "",
        f"This table is generated from the whole sign-off run ``{command}`` of {run_date}, whose verdict "
        f"was SIGNOFF {report.get('verdict', '?')}. Each figure is the worst over the row's corners or "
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
    parser.add_argument("--output", default=OUTPUT, type=Path)
    arguments = parser.parse_args(argv)
    try:
        report, rows = table(arguments.run, arguments.config)
    except DatasheetError as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1
    finished = datetime.datetime.fromtimestamp((arguments.run / "report.json").stat().st_mtime, datetime.timezone.utc)
    arguments.output.write_text(render(report, rows, finished.strftime("%Y-%m-%d %H:%M UTC"), arguments.command))
    return 0


if __name__ == "__main__":
    sys.exit(main())
