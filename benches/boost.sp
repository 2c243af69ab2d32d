* boost: margins of the four gain-boost loops of telescopic_ota_probe in capacitive unity feedback
* The circuit is that of the loop bench, with its systematic offset found by the search of
* offset_search.inc and applied, and cmfb bridged. Each cascode pair is probed at its gate jumpers,
* between the auxiliary amplifier's outputs and the cascode gates, in differential and in common mode. boost_pm_deg is the lowest of the four margins,
* and aux_n_mhz and aux_p_mhz are the unity-gain frequencies of the two differential boost loops.

.param vcm_v = 0.58
.param cs_f = 149.2f
.param clock_s = 10n

.include loop_probe.inc

* supply, reference current and output common-mode reference
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vvcm vcm 0 {vcm_v}

* clocks held in phase 2
Vphi1 phi1 0 0
Vphi1_b phi1_b 0 {vdd}
Vphi2 phi2 0 {vdd}
Vphi2_b phi2_b 0 0

* the probe variant with a probe at each gate jumper and cmfb bridged
Xota vdd 0 inp inn outp outn vcm vcmi iref phi1 phi1_b phi2 phi2_b cmfb cmfb_gate vbp
+ vgn_aux_p vgn_gate_p vgn_aux_n vgn_gate_n vgp_aux_p vgp_gate_p vgp_aux_n vgp_gate_n telescopic_ota_probe
Vjumpcmfb cmfb_gate cmfb 0
Xprobenp vgn_aux_p vgn_gate_p loop_probe
Xprobenn vgn_aux_n vgn_gate_n loop_probe
Xprobepp vgp_aux_p vgp_gate_p loop_probe
Xprobepn vgp_aux_n vgp_gate_n loop_probe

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

* capacitive unity feedback
Cfbp outp inn 1p
Cfbn outn inp 1p

* helper on cmfb; i(vhelp) is the current from cmfb into the helper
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

  * operating point at balance
  op
  let helper_drop_mv = abs(i(vhelp)) * 1e9
  echo "helper_drop_mv = $&helper_drop_mv"

  * NMOS cascode pair
  set probe_p = xprobenp
  set probe_n = xprobenn
  set probe_sign = -1
  .include loop_probe_measure.inc
  set n_dm = "$&probe_margin"
  let aux_n_mhz = probe_crossover / 1e6
  echo "aux_n_mhz = $&aux_n_mhz"
  set probe_sign = 1
  .include loop_probe_measure.inc
  set n_cm = "$&probe_margin"

  * PMOS cascode pair
  set probe_p = xprobepp
  set probe_n = xprobepn
  set probe_sign = -1
  .include loop_probe_measure.inc
  set p_dm = "$&probe_margin"
  let aux_p_mhz = probe_crossover / 1e6
  echo "aux_p_mhz = $&aux_p_mhz"
  set probe_sign = 1
  .include loop_probe_measure.inc
  set p_cm = "$&probe_margin"

  echo "boost_n_dm_deg = $n_dm"
  echo "boost_n_cm_deg = $n_cm"
  echo "boost_p_dm_deg = $p_dm"
  echo "boost_p_cm_deg = $p_cm"

  * the lowest of the four
  compose boost_margins values ($n_dm) ($n_cm) ($p_dm) ($p_cm)
  let boost_pm_deg = vecmin(boost_margins)
  echo "boost_pm_deg = $&boost_pm_deg"
end
.endc
.end
