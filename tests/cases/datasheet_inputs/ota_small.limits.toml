# A small specification of the telescopic OTA, three corners, for the datasheet generator's tests.

kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt_27c_1v20"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_85c_1v08"
process = "ss"
vdd = 1.08
temp = 85

[[corner]]
name = "ff_m40c_1v32"
process = "ff"
vdd = 1.32
temp = -40

[[spec]]
name = "dc_gain"
figure = "ac.dc_gain_db"
min = 60
unit = "dB"

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 60
unit = "deg"

[[spec]]
name = "current"
figure = "op.total_current_ua"
max = 300
unit = "uA"

[[spec]]
name = "offset_sigma"
figure = "offset.vos_mv"
max = 2
unit = "mV"
samples = 3
statistic = "sigma"
corners = ["tt_27c_1v20"]
reason = "mismatch samples at the nominal corner"

[[spec]]
name = "area"
figure = "telescopic_ota.area_um2"
max = 5000
unit = "um2"
stretch = true
