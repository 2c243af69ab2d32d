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


# The loop figures: each frequency catches a factor of two, each margin a swapped or misread phase.
# crossover_mhz is the loop bench's crossover against the lower bound of the f_aux window.
LOOP_TOLERANCES = {
    "aux_n_mhz": ("relative", 0.40),
    "aux_p_mhz": ("relative", 0.40),
    "crossover_mhz": ("relative", 0.40),
    "boost_pm_deg": ("absolute", 10.0),
    "cm_pm_deg": ("absolute", 10.0),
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


def loop_predicted(figures):
    """The sizing's loop figures at one corner (the figures of its CornerResult), under the benches' names.

    The window of each auxiliary amplifier comes with them, as window_low_mhz (the predicted loop
    crossover, 0.8 times ugbw) and window_n_high_mhz and window_p_high_mhz (0.4 times the sensed node pole).
    """
    prediction = {
        "aux_n_mhz": _finite(figures, "aux_n_f_unity", "sizing") / 1e6,
        "aux_p_mhz": _finite(figures, "aux_p_f_unity", "sizing") / 1e6,
        "crossover_mhz": _finite(figures, "aux_low_mhz", "sizing"),
        "boost_pm_deg": _finite(figures, "boost_pm_deg", "sizing"),
        "cm_pm_deg": _finite(figures, "cm_pm_deg", "sizing"),
        "window_low_mhz": _finite(figures, "aux_low_mhz", "sizing"),
    }
    for side in ("n", "p"):
        prediction[f"window_{side}_high_mhz"] = 0.4 * _finite(figures, f"aux_{side}_node_pole", "sizing") / 1e6
    return prediction


def window_misses(prediction, simulation):
    """One line for each simulated auxiliary frequency outside the sizing's window of its side."""
    found = []
    low = _finite(prediction, "window_low_mhz", "prediction")
    for side in ("n", "p"):
        high = _finite(prediction, f"window_{side}_high_mhz", "prediction")
        if not low < high:
            raise ComparisonError(f"the window of the {side} side is closed: {low:.4g} MHz to {high:.4g} MHz")
        got = _finite(simulation, f"aux_{side}_mhz", "simulation")
        if not low < got < high:
            found.append(f"aux_{side}_mhz: simulated {got:.4g} MHz is outside the window {low:.4g} MHz to "
                         f"{high:.4g} MHz")
    return found


# The swing and offset benches against the sizing: the gain at the swing edges, the swing and the
# offset sigma of 40 samples, whose own scatter is about 11 %.
SWING_TOLERANCES = {
    "edge_gain_db": ("absolute", 3.0),
    "swing_vpp": ("relative", 0.20),
    "offset_sigma_mv": ("relative", 0.35),
}


def misses(prediction, simulation, tolerances=TOLERANCES):
    """One line for each figure outside its tolerance; an empty list when all agree."""
    found = []
    for name, (kind, size) in tolerances.items():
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


def predicted_swing(document, corner, sample_corner="tt_27c_1v20"):
    """The sizing's edge gain and swing at a 1.08 V corner, and its offset sigma at the sample corner."""
    figures = (document.get("corners") or {}).get(corner)
    if not isinstance(figures, dict):
        raise ComparisonError(f"the design file holds no predictions at {corner}")
    sigma = next((row.get("predicted") for row in document.get("predictions") or []
                  if row.get("row") == "offset.vos_mv" and row.get("corner") == sample_corner), None)
    return {
        "edge_gain_db": _finite(figures, "edge_gain_db", "design file"),
        "swing_vpp": _finite(figures, "swing_vpp", "design file"),
        "offset_sigma_mv": _finite({"offset_sigma_mv": sigma}, "offset_sigma_mv", "design file"),
    }


def _finite(figures, name, side):
    value = figures.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ComparisonError(f"the {side} gives no finite {name}, it gives {value!r}")
    return float(value)
