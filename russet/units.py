"""Conversion of user lengths in micrometres to the integer nanometres of our designs."""

from . import tech


def to_nm(value_um, what):
    """Micrometres to nanometres on the kit's 5 nm grid; anything else is refused."""
    if isinstance(value_um, bool) or not isinstance(value_um, (int, float)):
        raise ValueError(f"{what} must be a number of micrometres, not {value_um!r}")
    nm = round(value_um * 1000)
    if abs(nm - value_um * 1000) > 1e-6 or nm % tech.GRID:
        raise ValueError(f"{what} of {value_um} um is off the kit's {tech.GRID} nm grid")
    return nm
