* mirror: output-to-reference ratio of the 1:1 PMOS cascode mirror stack mirror_small
* The worst |Iout / Iref - 1| over 0.2 V to 0.5 V from vdd to the output drain, at the 10 uA reference.

* The reference branch is wired as in a low-voltage cascode mirror: the source gates gs join the
* reference drain d_ref, and the cascode gate gc, shared by both branches, has a bias of its own.
* An ideal amplifier sets gc so that the reference's middle node m_ref sits 0.15 V below vdd at every
* corner, the way the OTA's boost amplifiers hold the nodes they sense at a reference. That keeps the
* wide 1 um sources saturated and leaves 0.05 V for the output cascode at the 0.2 V end of the sweep.
Xstack d_ref gc m_ref m1 d_ref d1 vdd mirror_small
Vsupply vdd 0 {vdd}
Vref_meter d_ref ref_sink 0
Iref ref_sink 0 10u
Vmiddle vdd middle_target 0.15
Ecascode gc middle_target middle_target m_ref 1000
Vacross vdd d1 0.35

.control
* one thread a run: OMP_NUM_THREADS alone leaves this ngspice on two
set num_threads=1
* The output current flows from d1 back to vdd through vacross.
dc vacross 0.2 0.5 5m
let iout = -i(vacross)
let iref = i(vref_meter)
let error_pct = abs(iout / iref - 1) * 100
let worst_error_pct = vecmax(error_pct)
echo "worst_error_pct = $&worst_error_pct"

* the reference branch's source device at its operating point
let ref_ua = iref[0] * 1e6
let ref_vsg_mv = (v(vdd)[0] - v(d_ref)[0]) * 1e3
let ref_vsd_mv = (v(vdd)[0] - v(m_ref)[0]) * 1e3
echo "ref_ua = $&ref_ua"
echo "ref_vsg_mv = $&ref_vsg_mv"
echo "ref_vsd_mv = $&ref_vsd_mv"
.endc
.end
