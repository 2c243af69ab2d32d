One sized {device} at its predicted bias, bulk apart from source
.lib cornerMOSlv.lib mos_{process}
.temp {temperature}
X1 d g s b {device} w={width} l={length} ng={fingers}
Vs s 0 {source}
Vb b 0 {bulk}
Vd d 0 {drain}
Vg g 0 {gate}

.control
set num_threads=1
op
let id_ua = abs(i(vd)) * 1e6
echo "id_ua = $&id_ua"

dc vg {gate_low} {gate_high} 1m
let drain = abs(i(vd))
let gm_us = abs(drain[2] - drain[0]) / 2e-3 * 1e6
echo "gm_us = $&gm_us"
.endc
.end
