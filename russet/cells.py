"""The cells that the build draws and nets, each with the parameters of its generator."""

PAIRS = {
    "pair_small": {"width": 1.0, "length": 0.5, "units": 2},
    "pair_ota": {"width": 5.0, "length": 0.3, "units": 8},
}

ROWS = {
    "row_nmos": {"kind": "nmos", "width": 0.5, "length": 0.13, "fingers": 4},
    "row_pmos": {"kind": "pmos", "width": 2.0, "length": 0.3, "fingers": 6},
}


def _pair_rows(units):
    return ["D" + "AB" * units + "D", "D" + "BA" * units + "D"]


def _plain_row(fingers):
    return ["D" + "A" * (fingers // 2) + "D"]


# What each built cell is meant to hold, for the layout check (russet.checks.layout), kept apart from the
# generators. Units are two fingers. A plain row is one group of one letter with "columns": False. Under
# "terminal": "drain" a finger's drain is its side farther from the rail, and each row belongs to one group.
# A built layout without an entry fails the check.
LAYOUT_INTENT = {
    "pair_small": {
        "ring": "ptap",            # guard ring around every device: ptap (NMOS) or ntap (PMOS)
        "rail": "vss",             # net of every dummy terminal
        "groups": [{               # matched groups; a plain row is one group of one letter
            "terminal": "gate",    # the terminal whose net tells the devices apart: gate or drain
            "letters": {"ga": "A", "gb": "B"},
            "rows": _pair_rows(PAIRS["pair_small"]["units"]),   # unit patterns, bottom row first, D a dummy
            "columns": True,       # every unit column holds one unit of each letter (a cross-coupled pair)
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
