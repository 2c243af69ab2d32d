"""Builds every layout and schematic netlist of the catalogue into a build folder."""

import argparse
import sys
from pathlib import Path

from . import cells, export, netlist
from .primitives.cap_array import cap_array
from .primitives.diff_pair import diff_pair
from .primitives.mirror_stack import mirror_stack
from .primitives.mos_row import mos_row
from .primitives.tail_source import tail_source


def build_layouts(folder):
    folder = Path(folder)
    for name, params in cells.PAIRS.items():
        export.write_gds(diff_pair(name, **params).design, folder / f"{name}.gds")
    for name, params in cells.ROWS.items():
        export.write_gds(mos_row(name, **params), folder / f"{name}.gds")
    for name, params in cells.TAILS.items():
        export.write_gds(tail_source(name, **params).design, folder / f"{name}.gds")
    for name, params in cells.MIRRORS.items():
        export.write_gds(mirror_stack(name, **params).design, folder / f"{name}.gds")
    for name, params in cells.CAPS.items():
        export.write_gds(cap_array(name, **params).design, folder / f"{name}.gds")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m russet.build", description=__doc__)
    parser.add_argument("what", choices=["layouts", "cells", "all"])
    parser.add_argument("--out", default="build", help="build folder (default: build)")
    args = parser.parse_args(argv)
    try:
        export.make_folder(args.out)
        if args.what in ("layouts", "all"):
            build_layouts(Path(args.out) / "gds")
        if args.what in ("cells", "all"):
            netlist.write(Path(args.out) / "cells")
    except (ValueError, OSError) as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
