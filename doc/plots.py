"""Draws the datasheet's Bode plot from the ac bench's response at tt_27c_1v20 in a sign-off run."""

import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RESPONSE = ROOT / "build" / "signoff" / "telescopic_ota" / "spec" / "ac" / "tt_27c_1v20" / "ac_response.txt"
OUTPUT = ROOT / "doc" / "bode_tt_27c_1v20.png"


def read_response(path):
    """Frequency, gain in dB and phase in degrees, from the wrdata file of the ac bench."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no response file {path}; run the sign-off first")
    rows = []
    for line in path.read_text().splitlines()[1:]:
        values = [float(word) for word in line.split()]
        if len(values) != 3 or not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}: {line.strip()!r} is not frequency, gain and phase")
        rows.append(values)
    if len(rows) < 10:
        raise ValueError(f"{path} holds {len(rows)} points, too few for a plot")
    return [list(column) for column in zip(*rows)]


def draw(path=RESPONSE, output=OUTPUT):
    frequency, gain, phase = read_response(path)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    top.semilogx(frequency, gain, color="tab:blue")
    top.axhline(0, color="grey", linewidth=0.6)
    top.set_ylabel("gain (dB)")
    top.grid(True, which="both", linewidth=0.3)
    bottom.semilogx(frequency, phase, color="tab:red")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.grid(True, which="both", linewidth=0.3)
    top.set_title("telescopic_ota, ac bench at tt_27c_1v20, 1 pF between the outputs", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/plots.py", description=__doc__)
    parser.add_argument("--response", default=RESPONSE, type=Path)
    parser.add_argument("--output", default=OUTPUT, type=Path)
    arguments = parser.parse_args(argv)
    try:
        draw(arguments.response, arguments.output)
    except ValueError as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
