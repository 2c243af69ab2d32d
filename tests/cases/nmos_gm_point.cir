one sg13_lv_nmos at 55 uA with its source at 0.17 V and its drain 0.4 V above it
.lib cornerMOSlv.lib mos_tt
.temp 27
X1 d g s 0 sg13_lv_nmos w={width} l={length} ng={fingers}
Vs s 0 0.17
Vd d 0 0.57
Vg g 0 0.5

.control
* one thread a run: OMP_NUM_THREADS alone leaves this ngspice on two
set num_threads=1
dc vg 0.2 1.2 1m
let drain = -i(vd)
meas dc gate when drain=55u
alter vg dc = gate
op
let gm_ms = @n.x1.nsg13_lv_nmos[gm] * 1e3
echo "gm_ms = $&gm_ms"
.endc
.end
