one {device} of another width and finger count than the gm/Id tables, with its bulk at its source
.lib cornerMOSlv.lib mos_{process}
.temp {temperature}
X1 d g s s {device} w={width} l={length} ng={fingers}
Vs s 0 {source}
Vd d 0 {drain}
Vg g 0 dc {gate} ac 1

.control
set num_threads=1
op
let id_ua = abs(i(vd)) * 1e6
let ig_pa = abs(i(vg)) * 1e12
let gm_model_us = @n.x1.n{device}[gm] * 1e6
let cgg_model_ff = (@n.x1.n{device}[cgg] + @n.x1.n{device}[cgsol] + @n.x1.n{device}[cgdol]) * 1e15
echo "id_ua = $&id_ua"
echo "ig_pa = $&ig_pa"
echo "gm_model_us = $&gm_model_us"
echo "cgg_model_ff = $&cgg_model_ff"

ac lin 1 1meg 1meg
let cgg_ff = -imag(i(vg)) / (2 * pi * 1e6) * 1e15
echo "cgg_ff = $&cgg_ff"

dc vg {gate_low} {gate_high} 1m
let drain = abs(i(vd))
let gm_us = abs(drain[2] - drain[0]) / 2e-3 * 1e6
echo "gm_us = $&gm_us"
.endc
.end
