"""Sweep the kit's thin-oxide MOS models with ngspice into the gm/Id tables in data/gmid/.

Each run simulates one device type at one process and temperature: one instance per gate length
shares the gate and drain nodes, and a DC sweep of the gate at each drain voltage records the
model's own operating-point values (PSP 103 through OSDI). The runs go to a pool of ngspice
processes, each in its own folder under build/gmid/, and each run's sweep becomes one table.
"""

import argparse
import math
import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from russet import spice

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "data" / "gmid"
RUNS = ROOT / "build" / "gmid"

KIT = "ihp-sg13g2"
LIBRARY = "cornerMOSlv.lib"
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 85)

FINGER_WIDTH_UM = 10
FINGERS = 10
WIDTH_UM = FINGER_WIDTH_UM * FINGERS
LENGTHS_UM = ("0.13", "0.2", "0.3", "0.5", "1", "2")
DRAIN_VOLTAGES = ("0.1", "0.2", "0.3", "0.4", "0.5")
GATE_STEP_MV = 25
GATE_STOP_MV = 1200
GATE_VOLTAGES = [f"{millivolts / 1000:g}" for millivolts in range(0, GATE_STOP_MV + 1, GATE_STEP_MV)]

# Operating-point values read from each PSP instance
READS = ("ids", "gm", "gds", "vdss", "cgg", "cgsol", "cgdol", "ige")

COLUMNS = ("length", "vds", "vgs", "gm_id", "id_w", "gm_gds", "vdsat_mv", "cgg_wl", "ig_wl")
MOST_WORKERS = 4


def corner_name(process, temperature):
    """The project's corner name without the supply, such as tt_27c or ss_m40c."""
    sign = "m" if temperature < 0 else ""
    return f"{process}_{sign}{abs(temperature)}c"


def instance(device, index):
    """The PSP instance inside the kit's subcircuit, as ngspice names it."""
    return f"n.x{index}.n{device}"


def deck(device, process, temperature):
    """The ngspice deck of one run."""
    sign = -1 if device.endswith("pmos") else 1
    lines = [
        f"gm/Id sweep of {device} at {corner_name(process, temperature)}",
        f".lib {LIBRARY} mos_{process}",
        f".temp {temperature}",
    ]
    for index, length in enumerate(LENGTHS_UM, start=1):
        lines.append(f"X{index} d g 0 0 {device} w={WIDTH_UM}u l={length}u ng={FINGERS}")
    lines += ["Vd d 0 0", "Vg g 0 0", "", ".control"]

    vectors = " ".join(f"@{instance(device, index)}[{read}]"
                       for index in range(1, len(LENGTHS_UM) + 1) for read in READS)
    # ngspice's OpenMP build runs two threads unless num_threads says otherwise, whatever OMP_NUM_THREADS
    # says, and two such runs sharing two cores then take many times as long as one.
    lines += ["set num_threads=1", f"save {vectors}", "set wr_singlescale", "set wr_vecnames", "set numdgt=9"]
    stop = sign * GATE_STOP_MV / 1000
    step = sign * GATE_STEP_MV / 1000
    for vds in DRAIN_VOLTAGES:
        lines += [
            f"alter vd dc = {sign * float(vds):g}",
            f"dc vg 0 {stop:g} {step:g}",
            f"wrdata sweep_vds{vds}.txt {vectors}",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(device, process, temperature, runs):
    """Run one deck in a fresh folder under runs and return its sweeps, keyed by drain voltage."""
    corner = corner_name(process, temperature)
    folder = runs / f"{device}_{corner}"
    if folder.exists():
        shutil.rmtree(folder)
    try:
        spice.run(folder, deck(device, process, temperature), "sweep.cir")
    except spice.SpiceError as error:
        raise RuntimeError(str(error)) from None
    return {vds: read_sweep(folder / f"sweep_vds{vds}.txt", device) for vds in DRAIN_VOLTAGES}


def read_sweep(path, device):
    """The rows of one wrdata file as {length: [values per gate voltage]}, checked against the grid."""
    if not path.is_file():
        raise RuntimeError(f"{path} was not written, see sweep.cir.out beside it")
    lines = path.read_text().splitlines()
    names = lines[0].split() if lines else []
    wanted = [f"@{instance(device, index)}[{read}]"
              for index in range(1, len(LENGTHS_UM) + 1) for read in READS]
    if names[1:] != wanted:
        raise RuntimeError(f"{path}: unexpected columns {names}")
    if len(lines) - 1 != len(GATE_VOLTAGES):
        raise RuntimeError(f"{path}: {len(lines) - 1} gate voltages, expected {len(GATE_VOLTAGES)}")

    sweep = {length: [] for length in LENGTHS_UM}
    for number, (line, vgs) in enumerate(zip(lines[1:], GATE_VOLTAGES), start=2):
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            values = []
        if len(values) != len(names) or not all(map(math.isfinite, values)) \
                or abs(abs(values[0]) - float(vgs)) > 1e-6:
            raise RuntimeError(f"{path} line {number}: expected finite values at a gate of {vgs} V: "
                               f"{line.strip()!r}")
        for index, length in enumerate(LENGTHS_UM):
            start = 1 + index * len(READS)
            sweep[length].append(dict(zip(READS, values[start:start + len(READS)])))
    return sweep


def figures(point, length, where):
    """The table's figures of one operating point, in the table's units."""
    # PSP reports a PMOS in its own polarity, so both devices must show a positive current. The model's
    # gm of a long device turns slightly negative near Vgs = 0 in the cold, and the table keeps it.
    for read in ("ids", "gds", "vdss", "cgg"):
        if not point[read] > 0:
            raise RuntimeError(f"{where}: {read} = {point[read]} is not positive")
    area_um2 = WIDTH_UM * float(length)
    gate_capacitance = point["cgg"] + point["cgsol"] + point["cgdol"]
    return (
        point["gm"] / point["ids"],
        point["ids"] / WIDTH_UM * 1e6,
        point["gm"] / point["gds"],
        point["vdss"] * 1e3,
        gate_capacitance / area_um2 * 1e15,
        abs(point["ige"]) / area_um2 * 1e12,
    )


def number(value):
    """Three significant digits, in the shortest form that Python reads back."""
    text = f"{value:.3g}"
    mantissa, _, exponent = text.partition("e")
    return f"{mantissa}e{int(exponent)}" if exponent else text


def header(device, process, temperature):
    corner = corner_name(process, temperature)
    if device.endswith("nmos"):
        polarity = "# Source and bulk at 0 V, so vgs, vds and the drain current have their NMOS signs."
    else:
        polarity = ("# PMOS figures are magnitudes with the bulk at the source: vgs is Vsg, vds is Vsd and\n"
                    "# Id flows from source to drain.")
    return [
        f"# gm/Id table of {device} at {corner} (process {process}, {temperature} C).",
        "# Generated by data/make_gmid.py with 'make gmid'; edits are lost when the tables are made again.",
        f"# Kit {KIT}, models '.lib {LIBRARY} mos_{process}' (PSP 103.6 through OSDI), simulated with ngspice.",
        f"# One device of W = {WIDTH_UM} um in ng = {FINGERS} fingers of {FINGER_WIDTH_UM} um. "
        "The model's threshold moves",
        f"# with the finger width, and {FINGER_WIDTH_UM} um is the widest finger that it covers. "
        "The model also adds",
        f"# some gate capacitance once per device, which {FINGERS} fingers spread thin.",
        polarity,
        f"# Vgs runs from 0 V to {GATE_STOP_MV / 1000:g} V in steps of {GATE_STEP_MV} mV. "
        "Figures carry three significant digits.",
        "# Columns: length in um, vds and vgs in V, gm_id = gm/Id in 1/V, id_w = Id/W in uA/um,",
        "# gm_gds = gm/gds, vdsat_mv = the model's vdss in mV, cgg_wl = the whole gate capacitance",
        "# (intrinsic cgg with both overlaps) over W L in fF/um2, ig_wl = |Ig| over W L in pA/um2.",
        "# Id is the model's channel current ids, Ig its total gate current ige. Near vgs = 0 the gm of a",
        "# long device in the cold can turn slightly negative in the model, and the table keeps it.",
        "length " + " ".join(LENGTHS_UM),
        "vds " + " ".join(DRAIN_VOLTAGES),
        "vgs " + " ".join(GATE_VOLTAGES),
        "\t".join(COLUMNS),
    ]


def table_text(device, process, temperature, sweeps):
    corner = corner_name(process, temperature)
    lines = header(device, process, temperature)
    for length in LENGTHS_UM:
        for vds in DRAIN_VOLTAGES:
            for vgs, point in zip(GATE_VOLTAGES, sweeps[vds][length]):
                where = f"{device} {corner} L = {length} um Vds = {vds} V Vgs = {vgs} V"
                values = [number(value) for value in figures(point, length, where)]
                lines.append("\t".join([length, vds, vgs, *values]))
    return "\n".join(lines) + "\n"


def table_path(device, process, temperature, tables=TABLES):
    return Path(tables) / f"{device}_{corner_name(process, temperature)}.tsv"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="data/make_gmid.py", description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=min(MOST_WORKERS, len(os.sched_getaffinity(0))),
                        help=f"ngspice processes at once, 1 to {MOST_WORKERS} (default: the usable cores)")
    parser.add_argument("--tables", type=Path, default=TABLES, help="folder of the tables (default: data/gmid)")
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder of the run folders (default: build/gmid)")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MOST_WORKERS:
        parser.error(f"--jobs must be from 1 to {MOST_WORKERS}, not {args.jobs}")

    try:
        spice.kit_folder()
    except spice.SpiceError as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 2
    if not shutil.which("ngspice"):
        print(f"{parser.prog}: ngspice is not on PATH", file=sys.stderr)
        return 2

    # Every run must succeed before any table is written, so that a failed sweep leaves the tables whole.
    runs = [(device, process, temperature)
            for device in DEVICES for process in PROCESSES for temperature in TEMPERATURES]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(simulate, *run, args.runs) for run in runs]
        try:
            texts = [table_text(*run, future.result()) for run, future in zip(runs, futures)]
        except RuntimeError as error:
            for future in futures:
                future.cancel()
            print(f"{parser.prog}: {error}", file=sys.stderr)
            return 1

    args.tables.mkdir(parents=True, exist_ok=True)
    for run, text in zip(runs, texts):
        path = table_path(*run, args.tables)
        path.write_text(text)
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
