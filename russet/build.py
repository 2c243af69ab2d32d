"""Builds every layout and schematic netlist of the catalogue into a build folder.

Every output path is checked first, then every layout and netlist is made in memory, and only when all
of them are good are they written. A refused input or output path therefore leaves nothing behind.
"""

import argparse
import sys
from pathlib import Path

from . import cells, export, netlist
from .primitives.cap_array import cap_array
from .primitives.diff_pair import diff_pair
from .primitives.mirror_stack import mirror_stack
from .primitives.mos_row import mos_row
from .primitives.tail_source import tail_source


def layout_names():
    return [*cells.PAIRS, *cells.ROWS, *cells.TAILS, *cells.MIRRORS, *cells.CAPS]


def all_layouts():
    """Every layout of the catalogue as a laygo2 design, by cell name."""
    found = {name: diff_pair(name, **params).design for name, params in cells.PAIRS.items()}
    found.update({name: mos_row(name, **params) for name, params in cells.ROWS.items()})
    found.update({name: tail_source(name, **params).design for name, params in cells.TAILS.items()})
    found.update({name: mirror_stack(name, **params).design for name, params in cells.MIRRORS.items()})
    found.update({name: cap_array(name, **params).design for name, params in cells.CAPS.items()})
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m russet.build", description=__doc__)
    parser.add_argument("what", choices=["layouts", "cells", "all", "stand-in"],
                        help="stand-in writes the OTA and its probe variant with one device per finger into "
                             "OUT/stand_in")
    parser.add_argument("--out", default="build", help="build folder (default: build)")
    parser.add_argument("--design", default=str(netlist.DESIGN_FILE),
                        help="design file of the telescopic OTA (default: design/telescopic_ota.yaml)")
    args = parser.parse_args(argv)
    layouts, schematics = args.what in ("layouts", "all"), args.what in ("cells", "all")
    try:
        # output paths
        out = export.check_folder(args.out)
        gds = {name: export.check_output_file(out / "gds" / f"{name}.gds") for name in layout_names()} \
            if layouts else {}
        spice = netlist.output_paths(out / "cells") if schematics else {}
        if args.what == "stand-in":
            spice = {name: export.check_output_file(out / "stand_in" / f"{name}.spice")
                     for name in ("telescopic_ota", "telescopic_ota_probe")}

        # every output in memory
        designs = all_layouts() if layouts else {}
        texts = netlist.all_netlists(args.design) if schematics else {}
        if args.what == "stand-in":
            texts = netlist.stand_in_netlists(args.design)

        for name, design in designs.items():
            export.write_gds(design, gds[name])
        for name, text in texts.items():
            export.write_output(spice[name], text)
    except (ValueError, OSError) as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
