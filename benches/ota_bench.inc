* Circuit shared by the OTA's DC and small-signal benches: telescopic_ota with 1 pF between its outputs,
* the CMFB clocks held in phase 2, the helper on cmfb, and the inputs at vcmi plus or minus half of vid.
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

* inputs at vcmi plus or minus half of vid, each through 10 MOhm; vid is Vid plus the servo
* and the walk of the swing sweep, which stays at 0 V elsewhere
Ebias bias 0 vcmi 0 1
Vid vid servo_out 0
Eservo servo_out walk_out servo_gated 0 0
Bwalk walk_out 0 V = v(walk_step) * v(walk)
Vwalk walk 0 0
Vwalk_step walk_step 0 0
Einp inp_src bias vid 0 0.5
Einn inn_src bias vid 0 -0.5
Rinp inp_src inp 10Meg
Rinn inn_src inn 10Meg

* servo on vid, idle until a bench sets Eservo's gain, -1 at balance: it feeds vod back through a pole at
* 0.16 nHz, so that an operating point at balance is not ill-conditioned by the open-loop gain, and leaves
* every AC and transient run untouched; Bgate opens it from the second point of a walk on
Esense sense 0 outp outn 1
Rservo sense servo 1
Cservo servo 0 1e9
Bgate servo_gated 0 V = v(servo) * (1 - u(v(walk) - 0.5))

* helper on cmfb; i(vhelp) is the current from cmfb into the helper
Rhelp cmfb help_r 1Meg
Vhelp help_r help_s 0
Bhelp help_s 0 V = v(vbp) + (v(outp) + v(outn)) / 2 - v(vcm) + i(vhelp) * {clock_s / (2 * cs_f)}

* load
Cload outp outn 1p
