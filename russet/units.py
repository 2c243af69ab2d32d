"""User sizes in micrometres and counts, checked and turned into the integer nanometres of our designs."""

from . import tech


def to_nm(value_um, what):
    """Micrometres to nanometres on the kit's 5 nm grid; anything else is refused."""
    if isinstance(value_um, bool) or not isinstance(value_um, (int, float)):
        raise ValueError(f"{what} must be a number of micrometres, not {value_um!r}")
    nm = round(value_um * 1000)
    if abs(nm - value_um * 1000) > 1e-6 or nm % tech.GRID:
        raise ValueError(f"{what} of {value_um} um is off the kit's {tech.GRID} nm grid")
    return nm


def device_size(width, length, kit):
    """Finger width and gate length in nm for a device of the named kit."""
    tech.check_kit(kit)
    width_nm, length_nm = to_nm(width, "finger width"), to_nm(length, "gate length")
    tech.check_size(width_nm, length_nm)
    return width_nm, length_nm


def whole_number(value, what):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise ValueError(f"{what} must be a whole number of at least 1, not {value!r}")
    return value
