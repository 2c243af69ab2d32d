# Review runs of the telescopic OTA on its schematic, outside CI: signoff sim tests/cases/telescopic_ota_review.toml BENCH --schematic

include = "signoff/telescopic_ota.limits.toml"
name = "telescopic_ota"

[[cell]]
name = "telescopic_ota"
layout = ""
schematic = "cells/telescopic_ota.spice"
ports = "vdd vss inp inn outp outn vcm vcmi iref phi1 phi1_b phi2 phi2_b cmfb vbp"

[[bench]]
name = "devices"
deck = "tests/cases/ota_devices.sp"

[[bench]]
name = "dead_helper"
deck = "tests/cases/ota_dead_helper.sp"

[[bench]]
name = "cmfb_steady"
deck = "tests/cases/ota_cmfb_steady.sp"
post = "python3 -m russet.measure.clocked cmfb_steady"

[[bench]]
name = "edges"
deck = "tests/cases/ota_edges.sp"

[[bench]]
name = "power_up"
deck = "tests/cases/ota_power_up.sp"
