"""User sizes in micrometres and counts, checked and turned into the integer nanometres of our designs."""

import math

from . import tech


def to_nm(value_um, what, allowed=None):
    """Micrometres to nanometres on the kit's 5 nm grid; anything else is refused."""
    if isinstance(value_um, bool) or not isinstance(value_um, (int, float)):
        raise ValueError(f"{what} must be a number of micrometres, not {value_um!r}")
    if not math.isfinite(value_um):
        within = f" in {allowed}" if allowed else ""
        raise ValueError(f"{what} must be a finite number of micrometres{within}, not {value_um!r}")
    nm = round(value_um * 1000)
    if abs(nm - value_um * 1000) > 1e-6 or nm % tech.GRID:
        raise ValueError(f"{what} of {value_um} um is off the kit's {tech.GRID} nm grid")
    return nm


def device_size(width, length, kit):
    """Finger width and gate length in nm for a device of the named kit."""
    tech.check_kit(kit)
    width_nm = to_nm(width, "finger width", tech.allowed_width())
    length_nm = to_nm(length, "gate length", tech.allowed_length())
    tech.check_size(width_nm, length_nm)
    return width_nm, length_nm


def whole_number(value, what, most=None):
    """A count of at least 1 and, where given, at most `most`."""
    allowed = "of at least 1" if most is None else f"from 1 to {most}"
    if isinstance(value, bool) or not isinstance(value, int) or value < 1 or (most is not None and value > most):
        raise ValueError(f"{what} must be a whole number {allowed}, not {value!r}")
    return value
