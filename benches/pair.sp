* pair: offset and gm of the common-centroid NMOS pairs pair_small and pair_ota
* The offset vos is the vid = v(ga) - v(gb) at which the two drain currents are equal.

* pair_small with an ideal tail and drains 0.4 V above the source
Xsmall small_ga small_gb small_da small_db small_s 0 pair_small
Ismall_tail small_s 0 110u
Esmall_copy small_sc 0 small_s 0 1
Vsmall_da small_da small_sc 0.4
Vsmall_db small_db small_sc 0.4
Vsmall_cm small_cm 0 0.6
Vsmall_vid small_vid 0 0
Esmall_ga small_ga small_cm small_vid 0 0.5
Esmall_gb small_gb small_cm small_vid 0 -0.5

* pair_ota in a second circuit of its own
Xota ota_ga ota_gb ota_da ota_db ota_s 0 pair_ota
Iota_tail ota_s 0 110u
Eota_copy ota_sc 0 ota_s 0 1
Vota_da ota_da ota_sc 0.4
Vota_db ota_db ota_sc 0.4
Vota_cm ota_cm 0 0.6
Vota_vid ota_vid 0 0
Eota_ga ota_ga ota_cm ota_vid 0 0.5
Eota_gb ota_gb ota_cm ota_vid 0 -0.5

.control
* one thread a run: OMP_NUM_THREADS alone leaves this ngspice on two
set num_threads=1
* We find the common mode by sweeping the tied gates until the source reaches 0.17 V.
* A high-gain loop on the source would be shorter, but Newton often settled it at a gate
* near 1e5 V with the bulk diodes carrying the tail.
* The drain currents flow out of the 0.4 V sources, so Ia - Ib = i(vdb) - i(vda).
* The vid sweep of +/-50 mV covers many sigma of pair_small's offset, and its 50 uV step
* gave the same crossing as a 5 uV step to within 1 nV.

* pair_small common mode
dc vsmall_cm 0.2 1.2 1m
meas dc small_cm when v(small_s)=0.17
alter vsmall_cm dc = small_cm

* pair_small offset and gm
dc vsmall_vid -50m 50m 50u
let small_idiff = i(vsmall_db) - i(vsmall_da)
let small_slope = deriv(small_idiff)
meas dc small_vos when small_idiff=0
meas dc small_gm find small_slope at=small_vos
let small_gm_ms = small_gm * 1e3
let small_vos_sys_uv = small_vos * 1e6
let small_vos_mv = small_vos * 1e3
echo "small_gm_ms = $&small_gm_ms"
echo "small_vos_sys_uv = $&small_vos_sys_uv"
echo "small_vos_mv = $&small_vos_mv"

* pair_ota common mode
dc vota_cm 0.2 1.2 1m
meas dc ota_cm when v(ota_s)=0.17
alter vota_cm dc = ota_cm

* pair_ota offset and gm
dc vota_vid -50m 50m 50u
let ota_idiff = i(vota_db) - i(vota_da)
let ota_slope = deriv(ota_idiff)
meas dc ota_vos when ota_idiff=0
meas dc ota_gm find ota_slope at=ota_vos
let ota_gm_ms = ota_gm * 1e3
let ota_vos_sys_uv = ota_vos * 1e6
let ota_vos_mv = ota_vos * 1e3
echo "ota_gm_ms = $&ota_gm_ms"
echo "ota_vos_sys_uv = $&ota_vos_sys_uv"
echo "ota_vos_mv = $&ota_vos_mv"
.endc
.end
