"""The sizing's predictions at one corner against figures of a schematic run, each within its tolerance."""

import math

# Each figure with the kind and size of its tolerance; each catches a factor of two, the gain 3 dB.
TOLERANCES = {
    "gm1_ms": ("relative", 0.20),
    "dc_gain_db": ("absolute", 3.0),
    "ugbw_mhz": ("relative", 0.20),
    "total_current_ua": ("relative", 0.05),
    "c_out_pf": ("relative", 0.20),
}


class ComparisonError(ValueError):
    """A figure that is missing or not a finite number, on either side."""


def predicted(document, corner):
    """The sizing's figures at a corner of its design file, under the names of the benches.

    The output capacitance is the Ceff of GB = gm1 / (2 pi Ceff), from the predicted gm1 and ugbw.
    """
    figures = (document.get("corners") or {}).get(corner)
    if not isinstance(figures, dict):
        raise ComparisonError(f"the design file holds no predictions at {corner}")
    gm1, ugbw = _finite(figures, "gm1_ms", "design file"), _finite(figures, "ugbw_mhz", "design file")
    return {
        "gm1_ms": gm1,
        "dc_gain_db": _finite(figures, "a0_db", "design file"),
        "ugbw_mhz": ugbw,
        "total_current_ua": _finite(figures, "total_current_ua", "design file"),
        "c_out_pf": gm1 * 1e-3 / (2 * math.pi * ugbw * 1e6) * 1e12,
    }


def misses(prediction, simulation):
    """One line for each figure outside its tolerance; an empty list when all agree."""
    found = []
    for name, (kind, size) in TOLERANCES.items():
        want = _finite(prediction, name, "prediction")
        got = _finite(simulation, name, "simulation")
        if kind == "relative":
            if want <= 0:
                raise ComparisonError(f"the predicted {name} of {want} leaves no relative tolerance")
            off = abs(got - want) / want
            if off > size:
                found.append(f"{name}: simulated {got:.4g} is {off:.0%} from the predicted {want:.4g}, "
                             f"more than {size:.0%}")
        elif abs(got - want) > size:
            found.append(f"{name}: simulated {got:.4g} is {abs(got - want):.2f} from the predicted {want:.4g}, "
                         f"more than {size:g}")
    return found


def _finite(figures, name, side):
    value = figures.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ComparisonError(f"the {side} gives no finite {name}, it gives {value!r}")
    return float(value)
