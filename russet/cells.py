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

# mirror_small is the 1:1 PMOS stack of the ratio bench, sized for 10 uA with low Vdsat. mirror_ota is the
# PMOS load: 110 uA sources of 70.4 um by 0.5 um with their cascodes, mirrored 1:11 from a 10 uA bias branch,
# the output sources on cmfb and each output's cascode gate on its own auxiliary amplifier.
MIRRORS = {
    "mirror_small": {"kind": "pmos", "source_width": 6.0, "source_length": 1.0, "cascode_width": 6.0,
                     "cascode_length": 0.3, "reference_units": 4, "ratio": 1},
    "mirror_ota": {"kind": "pmos", "source_width": 1.6, "source_length": 0.5, "cascode_width": 1.6,
                   "cascode_length": 0.3, "reference_units": 2, "ratio": 11, "outputs": 2,
                   "source_gates": ("vbp", "cmfb", "cmfb"), "cascode_gates": ("gc_ref", "gc1", "gc2")},
}

# Intended unit patterns of the primitives' matched rows (two-finger units, D a dummy unit) for the layout
# check, written out from the catalogue parameters above. The groups' rows, taken in order, are the cell's
# rows from the bottom: a mirror stack's source row, then its cascode row.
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
    "mirror_small": {
        "ring": "ntap",
        "rail": "vdd",
        "groups": [{
            "terminal": "drain",
            "letters": {"m_ref": "R", "m1": "A"},
            "rows": ["DARARRARAD"],
            "columns": False,
        }, {
            "terminal": "drain",
            "letters": {"d_ref": "R", "d1": "A"},
            "rows": ["DARARRARAD"],
            "columns": False,
        }],
    },
    "mirror_ota": {
        "ring": "ntap",
        "rail": "vdd",
        "groups": [{
            "terminal": "drain",
            "letters": {"m_ref": "R", "m1": "A", "m2": "B"},
            "rows": ["DABABABABABABRABABABABABBABABABABARBABABABABABAD"],
            "columns": False,
        }, {
            "terminal": "drain",
            "letters": {"d_ref": "R", "d1": "A", "d2": "B"},
            "rows": ["DABABABABABABRABABABABABBABABABABARBABABABABABAD"],
            "columns": False,
        }],
    },
}
