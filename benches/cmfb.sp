* cmfb: start-up of the switched-capacitor CMFB of telescopic_ota, clocked at 100 MHz for 15 cycles
* The op bench's helper first holds the operating point in phase 2, as in the op bench. The helper is then cut
* off and the clocks run twice from power-up, with cmfb started at 0 V and at vdd. The deck writes the
* waveforms, and python3 -m russet.measure.clocked reads from them the settled common mode of each start.
* In the transients the inputs sit on 1 kOhm rather than 10 MOhm: on 10 MOhm alone their common mode
* floats for microseconds, follows the tail through the pair's gates and, at ss_m40c_1v08, joins a
* growing oscillation that no circuit driving the inputs would allow.

.param vcm_v = 0.58
.param cs_f = 149.2f
.param clock_s = 10n
.param cycles = 15
.param start_fraction = 0

Xota vdd 0 inp inn outp outn vcm vcmi iref phi1 phi1_b phi2 phi2_b cmfb vbp telescopic_ota

* supply, reference current and output common-mode reference
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vvcm vcm 0 {vcm_v}

* non-overlapping clocks, in phase 2 at time zero, so that the operating point is that of the op bench;
* the edges and gaps stay the same for any clock period
.param edge_s = 0.1n
.param gap_s = 0.4n
.param flat_s = {clock_s / 2 - 2 * edge_s - gap_s}
Vphi2 phi2 0 pulse({vdd} 0 {flat_s} {edge_s} {edge_s} {clock_s - flat_s - 2 * edge_s} {clock_s})
Vphi2_b phi2_b 0 pulse(0 {vdd} {flat_s} {edge_s} {edge_s} {clock_s - flat_s - 2 * edge_s} {clock_s})
Vphi1 phi1 0 pulse(0 {vdd} {flat_s + edge_s + gap_s} {edge_s} {edge_s} {flat_s} {clock_s})
Vphi1_b phi1_b 0 pulse({vdd} 0 {flat_s + edge_s + gap_s} {edge_s} {edge_s} {flat_s} {clock_s})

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

.include ota_nodeset.inc

* start of cmfb, as a fraction of vdd
.ic v(cmfb) = {start_fraction * vdd}

* run length and supply for the control block
.csparam stop_s = {cycles * clock_s}
.csparam supply_v = {vdd}

.control
set num_threads=1

* node sets at this run's temperature
alterparam nodeset_temp = $temp
reset
set wr_singlescale
set wr_vecnames

* operating point held by the helper, as in the op bench
op
let helper_drop_mv = abs(i(vhelp)) * 1e9
let op_cm_v = (v(outp) + v(outn)) / 2
let vcm_ref_v = v(vcm)
echo "helper_drop_mv = $&helper_drop_mv"
echo "op_cm_v = $&op_cm_v"
echo "vcm_ref_v = $&vcm_ref_v"

* what the post script checks each waveform file against
echo "stop_s = $&stop_s"
echo "supply_v = $&supply_v"

* cmfb started at 0 V, from the node sets of that start; 1e18 Ohm leaves the helper under an attoampere,
* which cuts it off. The starts are judged to 0.1 mV a cycle, finer than the default reltol of 1e-3
* resolves.
alterparam nodeset_start = 1
reset
option reltol=1e-4
alter rhelp = 1e18
alter rinp = 1k
alter rinn = 1k
tran 0.5n $&stop_s
let cm = (v(outp) + v(outn)) / 2
wrdata cmfb_zero.txt cm v(cmfb) v(phi2)
let zero_points = length(time)
echo "zero_points = $&zero_points"

* cmfb started at vdd; reset rereads the deck and with it the resistors
alterparam start_fraction = 1
alterparam nodeset_start = 2
reset
option reltol=1e-4
alter rhelp = 1e18
alter rinp = 1k
alter rinn = 1k
tran 0.5n $&stop_s
let cm = (v(outp) + v(outn)) / 2
wrdata cmfb_vdd.txt cm v(cmfb) v(phi2)
let vdd_points = length(time)
echo "vdd_points = $&vdd_points"
.endc
.end
