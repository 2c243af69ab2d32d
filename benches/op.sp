* op: operating point of telescopic_ota with the 10 uA reference, clocks held in phase 2 and the helper on cmfb

.include ota_bench.inc
.include ota_nodeset.inc

.control
set num_threads=1

* node sets at this run's temperature
alterparam nodeset_temp = $temp
reset

* vid = 0 is the balance within nanovolts, which the servo holds
alter eservo gain = -1
op
let total_current_ua = -i(vdd) * 1e6
let helper_drop_mv = abs(i(vhelp)) * 1e9
let x_v = (v(xota.xp) + v(xota.xn)) / 2
let y_v = (v(xota.yp) + v(xota.yn)) / 2
let tail_v = v(xota.tail)
let vcmi_v = v(vcmi)
let out_cm_v = (v(outp) + v(outn)) / 2
echo "total_current_ua = $&total_current_ua"
echo "helper_drop_mv = $&helper_drop_mv"
echo "x_v = $&x_v"
echo "y_v = $&y_v"
echo "tail_v = $&tail_v"
echo "vcmi_v = $&vcmi_v"
echo "out_cm_v = $&out_cm_v"
.endc
.end
