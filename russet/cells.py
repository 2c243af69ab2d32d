"""The cells that the build draws and nets, each with the parameters of its generator."""

PAIRS = {
    "pair_small": {"width": 1.0, "length": 0.5, "units": 2},
    "pair_ota": {"width": 5.0, "length": 0.3, "units": 8},
}

ROWS = {
    "row_nmos": {"kind": "nmos", "width": 0.5, "length": 0.13, "fingers": 4},
    "row_pmos": {"kind": "pmos", "width": 2.0, "length": 0.3, "fingers": 6},
}

CAPS = {
    "cap_small": {"caps": {"ca": 1, "cb": 2}, "unit": 4.0},
    "cap_ota": {"caps": {"cc_p": 2, "cc_n": 2, "cs_p": 2, "cs_n": 2}, "unit": 6.4},
}
