one sg13_lv_pmos with its source and bulk on vdd, at a given source-gate and source-drain voltage
.lib cornerMOSlv.lib mos_tt
.temp 27
X1 d g vdd vdd sg13_lv_pmos w={width} l={length} ng={fingers}
Vdd vdd 0 1.2
Vg vdd g {vsg}
Vd vdd d {vsd}

.control
* the drain current flows from d back to vdd through vd
op
let id_ua = -i(vd) * 1e6
echo "id_ua = $&id_ua"
.endc
.end
