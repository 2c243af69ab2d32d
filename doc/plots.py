"""Draws the datasheet's Bode plot from the ac bench's response at tt_27c_1v20 in a sign-off run.

The ac bench writes the response with ngspice's wrdata: a header line of the vector names, then one line
of frequency, gain in dB and phase in degrees for each point, each number in full exponent form. The plot
is drawn only from a whole response, one that rises in frequency and whose gain falls through 0 dB.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RESPONSE = ROOT / "build" / "signoff" / "telescopic_ota" / "spec" / "ac" / "tt_27c_1v20" / "ac_response.txt"
OUTPUT = ROOT / "doc" / "bode_tt_27c_1v20.png"

# The script runs as doc/plots.py, so the project's own package is found from its root.
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from russet.export import OutputError, check_output_file, make_folder  # noqa: E402

HEADER = ["frequency", "gain_db", "phase_deg"]
NUMBER = re.compile(r"-?\d\.(\d+)e[+-]\d{2,3}")
LEAST_POINTS = 10


class ResponseError(ValueError):
    """A response file that cannot give the plot."""


def _numbers(line, digits):
    """The line's numbers, or None unless it holds three in the form that wrdata writes, with these digits."""
    words = line.split()
    matches = [NUMBER.fullmatch(word) for word in words]
    if len(words) != 3 or not all(match and len(match[1]) == digits for match in matches):
        return None
    return [float(word) for word in words]


def read_response(path):
    """Frequency, gain in dB and phase in degrees, from the wrdata file of the ac bench."""
    path = Path(path)
    if not path.is_file():
        raise ResponseError(f"no response file {path}; run the sign-off first")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ResponseError(f"cannot read {path}: {error}") from None

    lines = text.splitlines()
    if not lines or lines[0].split() != HEADER:
        raise ResponseError(f"{path} does not start with the line '{' '.join(HEADER)}' that the ac bench writes")
    if not text.endswith("\n"):
        raise ResponseError(f"{path} line {len(lines)}: {lines[-1].strip()!r} is cut, "
                            "as the file ends without a newline")

    # every number carries as many digits as the first one, so a line cut inside a number shows
    first = NUMBER.match(lines[1].split()[0]) if len(lines) > 1 and lines[1].split() else None
    digits = len(first[1]) if first else None
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        values = _numbers(line, digits)
        if values is None or not all(math.isfinite(value) for value in values):
            raise ResponseError(f"{path} line {number}: {line.strip()!r} is not frequency, gain and phase "
                                "as wrdata writes them")
        rows.append(values)
    if len(rows) < LEAST_POINTS:
        raise ResponseError(f"{path} holds {len(rows)} points, too few for a plot")

    frequency, gain, phase = [list(column) for column in zip(*rows)]
    for number, (before, after) in enumerate(zip([None, *frequency], frequency), start=2):
        if after <= 0:
            raise ResponseError(f"{path} line {number}: the frequency {after:g} Hz is not positive")
        if before is not None and after <= before:
            raise ResponseError(f"{path} line {number}: the frequency {after:g} Hz does not rise from {before:g} Hz")
    if gain[0] <= 0:
        raise ResponseError(f"{path}: the gain starts at {gain[0]:.4g} dB, not above 0 dB")
    if min(gain) >= 0:
        raise ResponseError(f"{path}: the gain stays above 0 dB up to {frequency[-1]:.4g} Hz, "
                            f"where it is {gain[-1]:.4g} dB, so the response stops short of unity gain")
    return frequency, gain, phase


def save(figure, output):
    """Save the figure as a PNG at output, making its folder."""
    # The figure goes to a file beside the output and is then renamed, so that a failed save leaves
    # neither a partly written plot nor a damaged older one.
    partial = output.with_name(f".{output.name}.partial")
    try:
        make_folder(output.parent, output)
        figure.savefig(partial, format="png")
        partial.replace(output)
    except OSError as error:
        partial.unlink(missing_ok=True)
        raise OutputError(f"cannot write {output}: {error.strerror or error}") from None


def draw(path=RESPONSE, output=OUTPUT):
    output = check_output_file(output)
    if output.suffix != ".png":
        raise OutputError(f"cannot write {output}: the plot is written as a .png file")
    frequency, gain, phase = read_response(path)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    try:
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
        save(figure, output)
    finally:
        plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/plots.py", description=__doc__.splitlines()[0])
    parser.add_argument("--response", default=RESPONSE, type=Path)
    # kept as text, so that an empty path is refused as such and not read as the current folder
    parser.add_argument("--output", default=OUTPUT)
    arguments = parser.parse_args(argv)
    try:
        draw(arguments.response, arguments.output)
    except ValueError as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
