# The OTA's benches on the stand-in with one device per finger, for timing them at the extracted device count.
# 'make stand-in' writes the two netlists; the benches and the project's rows are those of signoff/telescopic_ota.toml.

include = "signoff/telescopic_ota.limits.toml"
name = "telescopic_ota"

# Dynamic gmin stepping lowers gmin tenfold a step by default. A factor of two lets it reach the operating
# points that lie far from the node sets, where it would otherwise fall back to source stepping. Newton
# steps that start from a node set stop as soon as they move less than reltol, so with the default of 1e-3
# a bias net may end 0.6 mV from its solution and ugbw 0.1 % off; 1e-4 keeps every DC figure to its last
# printed digit. The settle bench runs its step response at 1e-3, the cmfb and yield benches their
# clocked runs at 1e-4, each set in the deck.
[spice]
options = "gminfactor=2 reltol=1e-4"

[[cell]]
name = "telescopic_ota"
layout = ""
schematic = "build/stand_in/telescopic_ota.spice"
ports = "vdd vss inp inn outp outn vcm vcmi iref phi1 phi1_b phi2 phi2_b cmfb vbp"

[[cell]]
name = "telescopic_ota_probe"
layout = ""
schematic = "build/stand_in/telescopic_ota_probe.spice"
ports = "vdd vss inp inn outp outn vcm vcmi iref phi1 phi1_b phi2 phi2_b cmfb_net cmfb_gate vbp vgn_aux_p vgn_gate_p vgn_aux_n vgn_gate_n vgp_aux_p vgp_gate_p vgp_aux_n vgp_gate_n"

[[bench]]
name = "op"
deck = "benches/op.sp"
as_printed = ["helper_drop_mv"]

[[bench]]
name = "ac"
deck = "benches/ac.sp"
may_fail = ["vos_coarse", "vos_coarse_down", "vos_rail", "vos_rail_down"]
as_printed = ["helper_drop_mv"]

[[bench]]
name = "loop"
deck = "benches/loop.sp"
may_fail = ["vos_coarse", "vos_coarse_down", "vos_rail", "vos_rail_down"]
as_printed = ["helper_drop_mv"]

[[bench]]
name = "boost"
deck = "benches/boost.sp"
may_fail = ["vos_coarse", "vos_coarse_down", "vos_rail", "vos_rail_down"]
as_printed = ["helper_drop_mv"]

[[bench]]
name = "cmfb"
deck = "benches/cmfb.sp"
post = "python3 -m russet.measure.clocked cmfb"

[[bench]]
name = "settle"
deck = "benches/settle.sp"
may_fail = ["vos_coarse", "vos_coarse_down", "vos_rail", "vos_rail_down"]
as_printed = ["helper_drop_mv"]
post = "python3 -m russet.measure.clocked settle"

[[bench]]
name = "swing"
deck = "benches/swing.sp"
as_printed = ["helper_drop_mv"]
post = "python3 -m russet.measure.swing"

[[bench]]
name = "offset"
deck = "benches/offset.sp"
as_printed = ["helper_drop_mv"]
may_fail = ["vos_coarse", "vos_coarse_down", "vos_rail", "vos_rail_down", "offset"]

[[bench]]
name = "yield"
deck = "benches/yield.sp"
as_printed = ["helper_drop_mv"]
post = "python3 -m russet.measure.yield_rule"
may_fail = ["vos_coarse", "vos_coarse_down", "vos_rail", "vos_rail_down", "offset"]

[[spec]]
name = "op_helper_drop"
figure = "op.helper_drop_mv"
max = 1
unit = "mV"
about = "drop across the 1 MOhm of the bench helper on cmfb, so that a helper fighting the circuit shows"

[[spec]]
name = "ac_helper_drop"
figure = "ac.helper_drop_mv"
max = 1
unit = "mV"
about = "the same drop in the ac bench, at the balanced point"

[[spec]]
name = "loop_helper_drop"
figure = "loop.helper_drop_mv"
max = 1
unit = "mV"
about = "the larger drop of the two helpers in the loop bench, at the balanced point"

[[spec]]
name = "boost_helper_drop"
figure = "boost.helper_drop_mv"
max = 1
unit = "mV"
about = "the same drop in the boost bench, at the balanced point"

[[spec]]
name = "cm_agree"
figure = "cmfb.cm_agree_mv"
max = 2
unit = "mV"
about = "settled output common mode of the clocked cmfb bench against the helper-held operating point of the same instance, the larger over both starts"

[[spec]]
name = "settle_helper_drop"
figure = "settle.helper_drop_mv"
max = 1
unit = "mV"
about = "the helper's drop in the settle bench, at the balanced point before the steps"

[[spec]]
name = "swing_helper_drop"
figure = "swing.helper_drop_mv"
max = 1
unit = "mV"
about = "the same drop in the swing bench, the largest over its fine sweep"

[[spec]]
name = "offset_helper_drop"
figure = "offset.helper_drop_mv"
max = 1
unit = "mV"
samples = 40
corners = ["tt_27c_1v20"]
reason = "the offset bench runs only on the mismatch samples of the offset_sigma row"
about = "the same drop in the offset bench, at each sample's balanced point"

[[spec]]
name = "yield_helper_drop"
figure = "yield.helper_drop_mv"
max = 1
unit = "mV"
samples = 40
corners = ["tt_27c_1v20"]
at = {vdd = 1.08}
reason = "the yield bench runs only on the mismatch samples of the mc_yield row"
about = "the same drop in the yield bench, the larger of the balanced point and the swing sweep"
