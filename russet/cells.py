"""The cells that the build draws and nets, each with the parameters of its generator."""

PAIRS = {
    "pair_small": {"width": 1.0, "length": 0.5, "units": 2},
    "pair_ota": {"width": 5.0, "length": 0.3, "units": 8},
}

ROWS = {
    "row_nmos": {"kind": "nmos", "width": 0.5, "length": 0.13, "fingers": 4},
    "row_pmos": {"kind": "pmos", "width": 2.0, "length": 0.3, "fingers": 6},
}


# What each built cell is meant to hold, written apart from the generators for the layout check
# (russet.checks.layout). An entry gives the guard ring around every device (ptap for NMOS, ntap for
# PMOS), the rail that every dummy terminal is on, and its groups. A group names the terminal whose net
# tells its devices apart (gate, or drain for devices on one gate net), a letter for each such net, the
# intended patterns of its rows in two-finger units from the bottom row up, with D for a dummy unit, and
# whether every unit column holds one unit of each letter. A plain row is one group of one letter with
# columns false, so that its ring, order and end dummies are still checked.
def _pair_rows(units):
    return ["D" + "AB" * units + "D", "D" + "BA" * units + "D"]


def _plain_row(fingers):
    return ["D" + "A" * (fingers // 2) + "D"]


LAYOUT_INTENT = {
    "pair_small": {
        "ring": "ptap",
        "rail": "vss",
        "groups": [{
            "terminal": "gate",
            "letters": {"ga": "A", "gb": "B"},
            "rows": _pair_rows(PAIRS["pair_small"]["units"]),
            "columns": True,
        }],
    },
    "pair_ota": {
        "ring": "ptap",
        "rail": "vss",
        "groups": [{
            "terminal": "gate",
            "letters": {"ga": "A", "gb": "B"},
            "rows": _pair_rows(PAIRS["pair_ota"]["units"]),
            "columns": True,
        }],
    },
    "row_nmos": {
        "ring": "ptap",
        "rail": "vss",
        "groups": [{
            "terminal": "gate",
            "letters": {"g": "A"},
            "rows": _plain_row(ROWS["row_nmos"]["fingers"]),
            "columns": False,
        }],
    },
    "row_pmos": {
        "ring": "ntap",
        "rail": "vdd",
        "groups": [{
            "terminal": "gate",
            "letters": {"g": "A"},
            "rows": _plain_row(ROWS["row_pmos"]["fingers"]),
            "columns": False,
        }],
    },
}
