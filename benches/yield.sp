* yield: every binding figure of one mismatch sample, on one telescopic_ota_probe with its jumpers bridged
* Each instance draws its own mismatch, so one instance carries the whole sample. The offset search of the
* offset bench balances it, and at that balance the deck reads the supply current, the swing sweep of the
* swing bench, the open-loop response of the ac bench, and the differential and CMFB loops of the loop
* bench through the loop probes. Last, one start of the cmfb bench's kind runs the clocks for 15 cycles
* from cmfb at 0 V. python3 -m russet.measure.yield_rule reads the swing and the start and prints pass.

.param vcm_v = 0.58
.param cs_f = 149.2f
.param clock_s = 10n
.param cycles = 15

.include loop_probe.inc

* the probe variant, its boost jumpers bridged and a loop probe at cmfb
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

* the clocks of the cmfb bench; they sit in phase 2 at time zero, which holds phase 2 for the DC and AC runs
.param edge_s = 0.1n
.param gap_s = 0.4n
.param flat_s = {clock_s / 2 - 2 * edge_s - gap_s}
Vphi2 phi2 0 pulse({vdd} 0 {flat_s} {edge_s} {edge_s} {clock_s - flat_s - 2 * edge_s} {clock_s})
Vphi2_b phi2_b 0 pulse(0 {vdd} {flat_s} {edge_s} {edge_s} {clock_s - flat_s - 2 * edge_s} {clock_s})
Vphi1 phi1 0 pulse(0 {vdd} {flat_s + edge_s + gap_s} {edge_s} {edge_s} {flat_s} {clock_s})
Vphi1_b phi1_b 0 pulse({vdd} 0 {flat_s + edge_s + gap_s} {edge_s} {edge_s} {flat_s} {clock_s})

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

* AC input of the ac bench through 1 F; with no AC drive the same capacitors hold the inputs at AC ground
Vac vac 0 0 ac 1
Eacp acp 0 vac 0 0.5
Eacn acn 0 vac 0 -0.5
Cacp acp inp 1
Cacn acn inn 1

* capacitive unity feedback of the loop bench, probed at each output; 1e-21 F stands for no network
Xprobep outp fbp loop_probe
Xproben outn fbn loop_probe
Cfbp fbp inn 1e-21
Cfbn fbn inp 1e-21

* helper on the network side of the probe at cmfb; i(vhelp) is the current from cmfb into the helper
Rhelp cmfb help_r 1Meg
Vhelp help_r help_s 0
Bhelp help_s 0 V = v(vbp) + (v(outp) + v(outn)) / 2 - v(vcm) + i(vhelp) * {clock_s / (2 * cs_f)}

* load
Cload outp outn 1p

.include ota_probe_nodeset.inc

* start of the clocked run
.ic v(cmfb) = 0
.csparam stop_s = {cycles * clock_s}
.csparam supply_v = {vdd}

.control
set num_threads=1

* node sets at this run's temperature
alterparam nodeset_temp = $temp
reset
set wr_singlescale
set wr_vecnames

.include offset_search.inc

* operating point at balance, or at zero input where there is none
if offset < 0.5
  set balance = 1
  let vos_mv = offset * 1e3
  echo "vos_mv = $&vos_mv"
  set sweep_center = "$&offset"
  alter vid dc = offset
else
  set balance = 0
end
echo "balance_found = $balance"
op
let total_current_ua = -i(vdd) * 1e6
let vcm_ref_v = v(vcm)
let balance_drop = abs(i(vhelp))
set balance_drop = "$&balance_drop"
echo "total_current_ua = $&total_current_ua"
echo "vcm_ref_v = $&vcm_ref_v"
echo "supply_v = $&supply_v"

* every other figure needs the balance
if $balance > 0

  * swing sweep
  .include swing_sweep.inc
  let helper_drop_mv = max($balance_drop, sweep_helper_a) * 1e9
  echo "helper_drop_mv = $&helper_drop_mv"

  * open-loop response, as in the ac bench
  ac dec 20 1 10G
  let gain_db = db(v(outp) - v(outn))
  meas ac gain_1hz find gain_db at=1
  let dc_gain_db = gain_1hz
  meas ac unity when gain_db=0 cross=1
  let ugbw_mhz = unity / 1e6
  echo "dc_gain_db = $&dc_gain_db"
  echo "ugbw_mhz = $&ugbw_mhz"

  * feedback network in, AC drive off
  alter @vac[acmag] = 0
  alter cacp = 1e-21
  alter cacn = 1e-21
  alter cfbp = 1p
  alter cfbn = 1p

  * differential loop
  set probe_p = xprobep
  set probe_n = xproben
  set probe_sign = -1
  .include loop_probe_measure.inc
  echo "pm_deg = $&probe_margin"

  * CMFB loop with the feedback network
  set probe_p = xprobecm
  set probe_n = xprobecm
  set probe_sign = 1
  .include loop_probe_measure.inc
  set cm_network = "$&probe_margin"

  * CMFB loop without it, the inputs held at AC ground
  alter cfbp = 1e-21
  alter cfbn = 1e-21
  alter cacp = 1
  alter cacn = 1
  .include loop_probe_measure.inc
  set cm_bare = "$&probe_margin"
  echo "cm_pm_network_deg = $cm_network"
  echo "cm_pm_bare_deg = $cm_bare"
  compose cm_margins values ($cm_network) ($cm_bare)
  let cm_pm_deg = vecmin(cm_margins)
  echo "cm_pm_deg = $&cm_pm_deg"

  * clocked start from cmfb at 0 V, from the node sets of that start, the helper cut off by 1e18 Ohm, the
  * inputs on 1 kOhm and reltol at 1e-4 as in the cmfb bench; the reset leaves the servo idle, which would
  * hold vod at zero in the start's operating point, and the balance is applied again
  alterparam nodeset_start = 1
  reset
  alter vid dc = $sweep_center
  alter cacp = 1e-21
  alter cacn = 1e-21
  alter rhelp = 1e18
  alter rinp = 1k
  alter rinn = 1k
  option reltol=1e-4
  tran 0.5n $&stop_s
  let cm = (v(outp) + v(outn)) / 2
  wrdata cmfb_zero.txt cm v(cmfb) v(phi2)
  let start_points = length(time)
  echo "stop_s = $&stop_s"
  echo "start_points = $&start_points"
else
  let helper_drop_mv = $balance_drop * 1e9
  echo "helper_drop_mv = $&helper_drop_mv"
end
.endc
.end
