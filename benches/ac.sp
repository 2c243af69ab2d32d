* ac: systematic offset, DC gain at balance and unity-gain frequency of telescopic_ota with 1 pF between the outputs
* The differential input is swept around vcmi until the outputs balance, as in "High Gain Single-Stage
* Op Amps" (section Laboratory Support, offset voltage); that offset is then applied and the AC run made.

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

* the AC signal reaches the gates through 1 F, which the 10 MOhm would otherwise filter near 50 kHz
Vac vac 0 0 ac 1
Eacp acp 0 vac 0 0.5
Eacn acn 0 vac 0 -0.5
Cacp acp inp 1
Cacn acn inn 1

* helper on cmfb; i(vhelp) is the current from cmfb into the helper
Rhelp cmfb help_r 1Meg
Vhelp help_r help_s 0
Bhelp help_s 0 V = v(vbp) + (v(outp) + v(outn)) / 2 - v(vcm) + i(vhelp) * {clock_s / (2 * cs_f)}

* load
Cload outp outn 1p

.control
set num_threads=1

* coarse offset search
dc vid -20m 20m 50u
let vod = v(outp) - v(outn)
meas dc vos_coarse when vod=0

* fine offset search around it
let fine_low = vos_coarse - 100u
let fine_high = vos_coarse + 100u
dc vid $&fine_low $&fine_high 0.5u
let vod = v(outp) - v(outn)
meas dc offset when vod=0
let vos_sys_mv = offset * 1e3
echo "vos_sys_mv = $&vos_sys_mv"
alter vid dc = offset

* operating point at balance
op
let helper_drop_mv = abs(i(vhelp)) * 1e9
let vod_mv = (v(outp) - v(outn)) * 1e3
echo "helper_drop_mv = $&helper_drop_mv"
echo "balance_vod_mv = $&vod_mv"

* open-loop response
ac dec 20 1 10G
let gain_db = db(v(outp) - v(outn))
meas ac gain_1hz find gain_db at=1
let dc_gain_db = gain_1hz
meas ac unity when gain_db=0 cross=1
let ugbw_mhz = unity / 1e6
echo "dc_gain_db = $&dc_gain_db"
echo "ugbw_mhz = $&ugbw_mhz"
.endc
.end
