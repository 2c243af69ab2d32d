"""The cells that the build draws and nets, each with the parameters of its generator."""

PAIRS = {
    "pair_small": {"width": 1.0, "length": 0.5, "units": 2},
    "pair_ota": {"width": 5.0, "length": 0.3, "units": 8},
}

ROWS = {
    "row_nmos": {"kind": "nmos", "width": 0.5, "length": 0.13, "fingers": 4},
    "row_pmos": {"kind": "pmos", "width": 2.0, "length": 0.3, "fingers": 6},
}

# tail_ota mirrors 22:1 like the OTA's tail, with devices of 132 um by 0.5 um and 6 um by 0.5 um. The OTA's
# own tail and reference are wider.
TAILS = {
    "tail_small": {"width": 1.0, "length": 0.5, "reference_units": 1, "ratio": 4},
    "tail_ota": {"width": 3.0, "length": 0.5, "reference_units": 1, "ratio": 22},
}

# mirror_small is the 1:1 PMOS stack of the ratio bench, sized for 10 uA with low Vdsat. mirror_ota is a
# cascoded PMOS load with two outputs: 110 uA sources of 70.4 um by 0.5 um with their cascodes, mirrored 1:11
# from a 10 uA bias branch, the output sources on cmfb and each output's cascode gate on its own auxiliary
# amplifier. The OTA's own load splits each source between cmfb and vbp and has shorter cascodes.
# mirror_nmos is a small NMOS stack with two outputs, so that the NMOS variant is signed off too.
MIRRORS = {
    "mirror_small": {"kind": "pmos", "source_width": 6.0, "source_length": 1.0, "cascode_width": 6.0,
                     "cascode_length": 0.3, "reference_units": 4, "ratio": 1},
    "mirror_ota": {"kind": "pmos", "source_width": 1.6, "source_length": 0.5, "cascode_width": 1.6,
                   "cascode_length": 0.3, "reference_units": 2, "ratio": 11, "outputs": 2,
                   "source_gates": ("vbp", "cmfb", "cmfb"), "cascode_gates": ("gc_ref", "gc1", "gc2")},
    "mirror_nmos": {"kind": "nmos", "source_width": 1.0, "source_length": 0.5, "cascode_width": 1.0,
                    "cascode_length": 0.3, "reference_units": 1, "ratio": 2, "outputs": 2},
}


CAPS = {
    "cap_small": {"caps": {"ca": 1, "cb": 2}, "unit": 4.0},
    "cap_ota": {"caps": {"cc_p": 2, "cc_n": 2, "cs_p": 2, "cs_n": 2}, "unit": 6.4},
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
    "mirror_nmos": {
        "ring": "ptap",
        "rail": "vss",
        "groups": [{
            "terminal": "drain",
            "letters": {"m_ref": "R", "m1": "A", "m2": "B"},
            "rows": ["DABRBAD"],
            "columns": False,
        }, {
            "terminal": "drain",
            "letters": {"d_ref": "R", "d1": "A", "d2": "B"},
            "rows": ["DABRBAD"],
            "columns": False,
        }],
    },
}

# A capacitor array's intent names its capacitors with their unit counts and the net of its dummy units.
LAYOUT_INTENT.update({name: {"capacitors": dict(params["caps"]), "dummy": params.get("dummy_net", "vss")}
                      for name, params in CAPS.items()})
