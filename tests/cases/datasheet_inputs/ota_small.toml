# The OTA's small sign-off for the datasheet generator's tests: three corners, three samples.

include = "tests/cases/datasheet_inputs/ota_small.limits.toml"
name = "ota_small"

[[cell]]
name = "telescopic_ota"
layout = ""
schematic = "cells/telescopic_ota.spice"
ports = "vdd vss inp inn outp outn vcm vcmi iref phi1 phi1_b phi2 phi2_b cmfb vbp"

[[bench]]
name = "op"
deck = "benches/op.sp"
as_printed = ["helper_drop_mv"]

[[bench]]
name = "ac"
deck = "benches/ac.sp"
as_printed = ["helper_drop_mv"]

[[bench]]
name = "offset"
deck = "benches/offset.sp"
as_printed = ["helper_drop_mv"]
may_fail = ["vos_coarse", "offset", "vos_coarse_down"]

[[spec]]
name = "op_helper_drop"
figure = "op.helper_drop_mv"
max = 1
unit = "mV"

[[spec]]
name = "cold_hot_current"
figure = "op.total_current_ua"
max = 300
unit = "uA"
corners = ["tt_27c_1v20"]
at = {vdd = 1.08, temp = [-40, 85]}
reason = "the low supply at both ends of temperature"

[[spec]]
name = "offset_helper_drop"
figure = "offset.helper_drop_mv"
max = 1
unit = "mV"
samples = 3
corners = ["tt_27c_1v20"]
reason = "the offset bench runs only on the mismatch samples of the offset_sigma row"

[[spec]]
name = "low_supply_helper_drop"
figure = "op.helper_drop_mv"
max = 1
unit = "mV"
samples = 3
corners = ["tt_27c_1v20"]
at = {vdd = 1.08}
reason = "mismatch samples at the nominal corner, supply lowered"
