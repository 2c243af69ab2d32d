* settle: 0.1 % settling of telescopic_ota in a closed-loop gain of two, for a 0.5 V differential output step
* Clocks are held in phase 2 with the op bench's helper on cmfb. The systematic offset is found with the
* search of offset_search.inc and applied as in the ac bench. The output first steps to -0.25 V and settles,
* then steps to +0.25 V, so that it stays within the 0.5 Vpp swing; python3 -m russet.measure.clocked reads
* the settling time of the second step.

.param vcm_v = 0.58
.param cs_f = 149.2f
.param clock_s = 10n
.param sample_f = 0.5p
.param feedback_f = 0.5p
.param step_v = 0.5
.param edge_s = 0.1n
.param first_s = 0.5n
.param step_s = 25n
.param stop_s = 65n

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

* gain of two: sampling capacitors from the step source, feedback capacitors from each output to the opposite input
Vstep step 0 pwl(0 0 {first_s} 0 {first_s + edge_s} {-step_v / 2} {step_s} {-step_v / 2} {step_s + edge_s} {step_v / 2})
Estepp stepp 0 step 0 0.5
Estepn stepn 0 step 0 -0.5
Csp stepp inp {sample_f}
Csn stepn inn {sample_f}
Cfp outn inp {feedback_f}
Cfn outp inn {feedback_f}

* helper on cmfb; i(vhelp) is the current from cmfb into the helper
Rhelp cmfb help_r 1Meg
Vhelp help_r help_s 0
Bhelp help_s 0 V = v(vbp) + (v(outp) + v(outn)) / 2 - v(vcm) + i(vhelp) * {clock_s / (2 * cs_f)}

* load
Cload outp outn 1p

.include ota_nodeset.inc

* times and supply for the control block
.csparam step_time_s = {step_s}
.csparam stop_time_s = {stop_s}
.csparam supply_v = {vdd}

.control
set num_threads=1

* node sets at this run's temperature
alterparam nodeset_temp = $temp
reset
set wr_singlescale
set wr_vecnames

.include offset_search.inc

* every figure needs the balance; a run without one prints none and is voided
if offset < 0.5
  alter vid dc = offset

  * operating point at balance
  op
  let helper_drop_mv = abs(i(vhelp)) * 1e9
  echo "helper_drop_mv = $&helper_drop_mv"

  * the two steps, at ngspice's default reltol, with which the settling figure was always measured
  option reltol=1e-3
  tran 0.2n $&stop_time_s
  let vod = v(outp) - v(outn)
  wrdata settle.txt vod
  let settle_points = length(time)
  echo "step_time_s = $&step_time_s"
  echo "stop_time_s = $&stop_time_s"
  echo "settle_points = $&settle_points"
  echo "supply_v = $&supply_v"
end
.endc
.end
