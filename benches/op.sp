* op: operating point of telescopic_ota with the 10 uA reference, clocks held in phase 2 and the helper on cmfb
* The helper stands for the switched-capacitor loop in steady state: it drives cmfb through 1 MOhm to
* vbp + (output common mode - vcm) + I T / (2 Cs), with I its own current and T the clock period.

.param vcm_v = 0.58
.param cs_f = 149.2f
.param clock_s = 10n

Xota vdd 0 inp inn outp outn vcm vcmi iref phi1 phi1_b phi2 phi2_b cmfb vbp telescopic_ota

* supply, reference current and output common-mode reference
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vvcm vcm 0 {vcm_v}

* clocks held in phase 2
Vphi1 phi1 0 0
Vphi1_b phi1_b 0 {vdd}
Vphi2 phi2 0 {vdd}
Vphi2_b phi2_b 0 0

* inputs biased to vcmi through 10 MOhm
Ebias bias 0 vcmi 0 1
Rinp bias inp 10Meg
Rinn bias inn 10Meg

* helper on cmfb; i(vhelp) is the current from cmfb into the helper
Rhelp cmfb help_r 1Meg
Vhelp help_r help_s 0
Bhelp help_s 0 V = v(vbp) + (v(outp) + v(outn)) / 2 - v(vcm) + i(vhelp) * {clock_s / (2 * cs_f)}

* load
Cload outp outn 1p

.control
set num_threads=1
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
