"""The cells that the build draws and nets, each with the parameters of its generator."""

PAIRS = {
    "pair_small": {"width": 1.0, "length": 0.5, "units": 2},
    "pair_ota": {"width": 5.0, "length": 0.3, "units": 8},
}

ROWS = {
    "row_nmos": {"kind": "nmos", "width": 0.5, "length": 0.13, "fingers": 4},
    "row_pmos": {"kind": "pmos", "width": 2.0, "length": 0.3, "fingers": 6},
}

# The OTA's tail is 220 uA mirrored 22:1 from the 10 uA reference, its devices 132 um by 0.5 um and 6 um by 0.5 um.
TAILS = {
    "tail_small": {"width": 1.0, "length": 0.5, "reference_units": 1, "ratio": 4},
    "tail_ota": {"width": 3.0, "length": 0.5, "reference_units": 1, "ratio": 22},
}

# Intended unit patterns of the primitives' matched rows (two-finger units, D a dummy unit), bottom row
# first, for the layout check. Each pattern is written out from the catalogue parameters above.
LAYOUT_INTENT_PRIMITIVES = {
    "tail_small": {
        "ring": "ptap",
        "rail": "vss",
        "groups": [{
            "terminal": "drain",
            "letters": {"d_ref": "R", "d_tail": "A"},
            "rows": ["DAARAAD"],
            "columns": False,
        }],
    },
    "tail_ota": {
        "ring": "ptap",
        "rail": "vss",
        "groups": [{
            "terminal": "drain",
            "letters": {"d_ref": "R", "d_tail": "A"},
            "rows": ["DAAAAAAAAAAARAAAAAAAAAAAD"],
            "columns": False,
        }],
    },
}
