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

* inputs at vcmi plus or minus half of vid, each through 10 MOhm
Ebias bias 0 vcmi 0 1
Vid vid 0 0
Einp inp_src bias vid 0 0.5
Einn inn_src bias vid 0 -0.5
Rinp inp_src inp 10Meg
Rinn inn_src inn 10Meg

* helper on cmfb; i(vhelp) is the current from cmfb into the helper
Rhelp cmfb help_r 1Meg
Vhelp help_r help_s 0
Bhelp help_s 0 V = v(vbp) + (v(outp) + v(outn)) / 2 - v(vcm) + i(vhelp) * {clock_s / (2 * cs_f)}

* load
Cload outp outn 1p
