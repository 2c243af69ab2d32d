"""Figures that a bench deck prints as "name = number" lines in its simulation log."""

import math
import re

_LEADING_NAME = re.compile(r"\s*([A-Za-z_]\w*)")
_FIGURE_LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*")


class FigureError(ValueError):
    """A wanted figure that is missing, repeated or not a plain finite number."""


def read_figures(text, names):
    """The wanted figures in text, as a dict from name to float in the order of names.

    A log holds much besides the figures, so lines that do not start with a wanted name are passed
    over. A line that does must be a plain "name = number" with a finite number, and each wanted
    name must appear exactly once. Anything else raises FigureError.
    """
    wanted = list(names)
    found = {}

    for number, line in enumerate(text.splitlines(), start=1):
        leading = _LEADING_NAME.match(line)
        if not leading or leading.group(1) not in wanted:
            continue
        name = leading.group(1)

        figure = _FIGURE_LINE.fullmatch(line)
        value = _to_float(figure.group(2)) if figure else None
        if value is None:
            raise FigureError(f"line {number} is not a plain '{name} = number': {line.strip()!r}")
        if name in found:
            raise FigureError(f"figure {name} is printed twice, again on line {number}")
        found[name] = value

    missing = [name for name in wanted if name not in found]
    if missing:
        raise FigureError(f"figures not printed: {', '.join(missing)}")
    return {name: found[name] for name in wanted}


def _to_float(word):
    try:
        value = float(word)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def print_figures(figures):
    """Print figures as the "name = number" lines that signoff and read_figures take."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

