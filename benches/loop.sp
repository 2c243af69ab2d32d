* loop: phase margins of the differential loop and of the CMFB loop in capacitive unity feedback
* One telescopic_ota_probe with its boost jumpers bridged has 1 pF from each output to the opposite input,
* its inputs biased to vcmi through 10 MOhm, and its systematic offset found by the search of
* offset_search.inc and applied. The differential loop is broken between each output and its feedback
* capacitor. The CMFB loop is broken at cmfb, once with the feedback network and once with no feedback
* capacitors and the inputs held at vcmi; cm_pm_deg is the lower of the two margins. A probe carries no
* AC source while another loop is measured, so each loop sees the same circuit.

.param vcm_v = 0.58
.param cs_f = 149.2f
.param clock_s = 10n

.include loop_probe.inc

* the probe variant with its boost jumpers bridged and a loop probe at cmfb
Xota vdd 0 inp inn outp outn vcm vcmi iref phi1 phi1_b phi2 phi2_b cmfb cmfb_gate vbp
+ vgn_aux_p vgn_gate_p vgn_aux_n vgn_gate_n vgp_aux_p vgp_gate_p vgp_aux_n vgp_gate_n telescopic_ota_probe
Vjumpnp vgn_gate_p vgn_aux_p 0
Vjumpnn vgn_gate_n vgn_aux_n 0
Vjumppp vgp_gate_p vgp_aux_p 0
Vjumppn vgp_gate_n vgp_aux_n 0
Xprobecm cmfb cmfb_gate loop_probe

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

* capacitive unity feedback, probed at each output
Xprobep outp fbp loop_probe
Xproben outn fbn loop_probe
Cfbp fbp inn 1p
Cfbn fbn inp 1p

* the inputs are held at AC ground by 1 F only in the run without the feedback network
Choldp inp 0 1e-21
Choldn inn 0 1e-21

* helper on the network side of the probe at cmfb, so that the probe breaks its path too
Rhelp cmfb help_r 1Meg
Vhelp help_r help_s 0
Bhelp help_s 0 V = v(vbp) + (v(outp) + v(outn)) / 2 - v(vcm) + i(vhelp) * {clock_s / (2 * cs_f)}

* load
Cload outp outn 1p

.include ota_probe_nodeset.inc

.control
set num_threads=1

* node sets at this run's temperature
alterparam nodeset_temp = $temp
reset

.include offset_search.inc

* every figure needs the balance; a run without one prints none and is voided
if offset < 0.5
  alter vid dc = offset

  * operating point at balance; the capacitors leave it the same with and without the network
  op
  let helper_drop_mv = abs(i(vhelp)) * 1e9
  let bare_out_cm_v = (v(outp) + v(outn)) / 2
  let bare_vod_mv = (v(outp) - v(outn)) * 1e3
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
  alter cfbp = 1e-21
  alter cfbn = 1e-21
  alter choldp = 1
  alter choldn = 1
  .include loop_probe_measure.inc
  set cm_bare = "$&probe_margin"
  echo "cm_pm_network_deg = $cm_network"
  echo "cm_pm_bare_deg = $cm_bare"

  * the lower of the two
  compose cm_margins values ($cm_network) ($cm_bare)
  let cm_pm_deg = vecmin(cm_margins)
  echo "cm_pm_deg = $&cm_pm_deg"
end
.endc
.end
