* swing: differential output span of telescopic_ota around balance where the incremental gain stays at 60 dB or more
* The differential input is swept finely across the output range around the systematic offset and the
* sweep is written to swing_sweep.txt. The post script russet.measure.swing takes its derivative and finds the span.

.include ota_bench.inc
.include ota_nodeset.inc

* supply, for the post script's check of the sweep
.csparam supply_v = {vdd}

.control
set num_threads=1

* node sets at this run's temperature
alterparam nodeset_temp = $temp
reset

* vid = 0 is the balance within nanovolts, which the servo holds at the first point of each walk
alter eservo gain = -1
set sweep_center = 0
.include swing_sweep.inc
let helper_drop_mv = sweep_helper_a * 1e9
echo "helper_drop_mv = $&helper_drop_mv"
echo "supply_v = $&supply_v"
.endc
.end
