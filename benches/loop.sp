* loop: phase margins of the differential loop and of the CMFB loop in capacitive unity feedback
* Each OTA has 1 pF from each output to the opposite input and its inputs biased to vcmi through
* 10 MOhm, with its own systematic offset found by the search of the ac bench and applied. The
* differential loop of telescopic_ota is broken between each output and its feedback capacitor. The
* CMFB loop of telescopic_ota_probe is broken at cmfb, once with the feedback network and once with
* no feedback capacitors and the inputs held at vcmi; cm_pm_deg is the lower of the two margins.

.param vcm_v = 0.58
.param cs_f = 149.2f
.param clock_s = 10n

.include loop_probe.inc

* supply and output common-mode reference
Vdd vdd 0 {vdd}
Vvcm vcm 0 {vcm_v}

* clocks held in phase 2
Vphi1 phi1 0 0
Vphi1_b phi1_b 0 {vdd}
Vphi2 phi2 0 {vdd}
Vphi2_b phi2_b 0 0

* differential loop: telescopic_ota, probed at each output
Xota vdd 0 inp inn outp outn vcm vcmi iref phi1 phi1_b phi2 phi2_b cmfb vbp telescopic_ota
Iref vdd iref 10u
Ebias bias 0 vcmi 0 1
Vid vid 0 0
Einp inp_src bias vid 0 0.5
Einn inn_src bias vid 0 -0.5
Rinp inp_src inp 10Meg
Rinn inn_src inn 10Meg
Xprobep outp fbp loop_probe
Xproben outn fbn loop_probe
Cfbp fbp inn 1p
Cfbn fbn inp 1p
Rhelp cmfb help_r 1Meg
Vhelp help_r help_s 0
Bhelp help_s 0 V = v(vbp) + (v(outp) + v(outn)) / 2 - v(vcm) + i(vhelp) * {clock_s / (2 * cs_f)}
Cload outp outn 1p

* CMFB loop: telescopic_ota_probe, probed at cmfb, its boost jumpers bridged
Xcm vdd 0 cinp cinn coutp coutn vcm cvcmi ciref phi1 phi1_b phi2 phi2_b ccmfb_net ccmfb_gate cvbp
+ cvgn_aux_p cvgn_gate_p cvgn_aux_n cvgn_gate_n cvgp_aux_p cvgp_gate_p cvgp_aux_n cvgp_gate_n telescopic_ota_probe
Vjumpnp cvgn_gate_p cvgn_aux_p 0
Vjumpnn cvgn_gate_n cvgn_aux_n 0
Vjumppp cvgp_gate_p cvgp_aux_p 0
Vjumppn cvgp_gate_n cvgp_aux_n 0
Xprobecm ccmfb_net ccmfb_gate loop_probe
Iciref vdd ciref 10u
Ecbias cbias 0 cvcmi 0 1
Vcid cvid 0 0
Ecinp cinp_src cbias cvid 0 0.5
Ecinn cinn_src cbias cvid 0 -0.5
Rcinp cinp_src cinp 10Meg
Rcinn cinn_src cinn 10Meg
Ccfbp coutp cinn 1p
Ccfbn coutn cinp 1p
* the inputs are held at AC ground by 1 F only in the run without the feedback network
Ccholdp cinp 0 1e-21
Ccholdn cinn 0 1e-21
* the helper sits on the network side of the break, so that the probe breaks its path too
Rchelp ccmfb_net chelp_r 1Meg
Vchelp chelp_r chelp_s 0
Bchelp chelp_s 0 V = v(cvbp) + (v(coutp) + v(coutn)) / 2 - v(vcm) + i(vchelp) * {clock_s / (2 * cs_f)}
Ccload coutp coutn 1p

.control
set num_threads=1

* offset of telescopic_ota, coarse then fine, as in the ac bench
dc vid -20m 20m 100u
let vod = v(outp) - v(outn)
meas dc vos_coarse when vod=0
let fine_low = vos_coarse - 150u
let fine_high = vos_coarse + 150u
dc vid $&fine_low $&fine_high 1u
let vod = v(outp) - v(outn)
meas dc offset when vod=0
alter vid dc = offset

* offset of telescopic_ota_probe, coarse then fine
dc vcid -20m 20m 100u
let vod = v(coutp) - v(coutn)
meas dc cm_vos_coarse when vod=0
let fine_low = cm_vos_coarse - 150u
let fine_high = cm_vos_coarse + 150u
dc vcid $&fine_low $&fine_high 1u
let vod = v(coutp) - v(coutn)
meas dc cm_offset when vod=0
alter vcid dc = cm_offset

* operating point at balance; the capacitors leave it the same with and without the network
op
let helper_drop_mv = max(abs(i(vhelp)), abs(i(vchelp))) * 1e9
let bare_out_cm_v = (v(coutp) + v(coutn)) / 2
let bare_vod_mv = (v(coutp) - v(coutn)) * 1e3
echo "helper_drop_mv = $&helper_drop_mv"
echo "bare_out_cm_v = $&bare_out_cm_v"
echo "bare_vod_mv = $&bare_vod_mv"

* differential loop
set probe_p = xprobep
set probe_n = xproben
set probe_sign = -1
.include loop_probe_measure.inc
let crossover_mhz = probe_crossover / 1e6
echo "pm_deg = $&probe_margin"
echo "crossover_mhz = $&crossover_mhz"

* CMFB loop with the feedback network
set probe_p = xprobecm
set probe_n = xprobecm
set probe_sign = 1
.include loop_probe_measure.inc
set cm_network = "$&probe_margin"

* CMFB loop without it, the inputs held at vcmi
alter ccfbp = 1e-21
alter ccfbn = 1e-21
alter ccholdp = 1
alter ccholdn = 1
.include loop_probe_measure.inc
set cm_bare = "$&probe_margin"
echo "cm_pm_network_deg = $cm_network"
echo "cm_pm_bare_deg = $cm_bare"

* the lower of the two
compose cm_margins values ($cm_network) ($cm_bare)
let cm_pm_deg = vecmin(cm_margins)
echo "cm_pm_deg = $&cm_pm_deg"
.endc
.end
