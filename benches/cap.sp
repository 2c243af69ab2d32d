* cap: each capacitor of the cap_cmim arrays cap_small and cap_ota, their mean unit and worst ratio error
* Each capacitor has an instance of its own, with 1 V AC on its bottom plate and its top plate held at 0 V
* by a source whose current is j w C. Every other port is grounded, so the capacitance of either plate to
* the substrate, the dummies or another capacitor carries no current through that source.

* cap_small: ca of one unit and cb of two
Xsmall_ca small_ca_top small_ca_bot 0 0 0 cap_small
Vsmall_ca_top small_ca_top 0 0
Vsmall_ca_bot small_ca_bot 0 0 ac 1
Xsmall_cb 0 0 small_cb_top small_cb_bot 0 cap_small
Vsmall_cb_top small_cb_top 0 0
Vsmall_cb_bot small_cb_bot 0 0 ac 1

* cap_ota: cc_p, cc_n, cs_p and cs_n of two units each
Xota_cc_p ota_cc_p_top ota_cc_p_bot 0 0 0 0 0 0 0 cap_ota
Vota_cc_p_top ota_cc_p_top 0 0
Vota_cc_p_bot ota_cc_p_bot 0 0 ac 1
Xota_cc_n 0 0 ota_cc_n_top ota_cc_n_bot 0 0 0 0 0 cap_ota
Vota_cc_n_top ota_cc_n_top 0 0
Vota_cc_n_bot ota_cc_n_bot 0 0 ac 1
Xota_cs_p 0 0 0 0 ota_cs_p_top ota_cs_p_bot 0 0 0 cap_ota
Vota_cs_p_top ota_cs_p_top 0 0
Vota_cs_p_bot ota_cs_p_bot 0 0 ac 1
Xota_cs_n 0 0 0 0 0 0 ota_cs_n_top ota_cs_n_bot 0 cap_ota
Vota_cs_n_top ota_cs_n_top 0 0
Vota_cs_n_bot ota_cs_n_bot 0 0 ac 1

.control
* one thread a run: OMP_NUM_THREADS alone leaves this ngspice on two
set num_threads=1
* One frequency is enough: the plates' and wires' series resistance is far below 1 / (w C) at 1 MHz.
* The ratio error of a capacitor is |(C / units) / mean unit - 1|, with the mean unit the total
* capacitance over the total units, and the worst is the largest of these.
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6

* cap_small
let small_ca_units = 1
let small_cb_units = 2
let small_ca_ff = imag(i(vsmall_ca_top)) / omega * 1e15
let small_cb_ff = imag(i(vsmall_cb_top)) / omega * 1e15
let small_unit_ff = (small_ca_ff + small_cb_ff) / (small_ca_units + small_cb_units)
let small_ca_error = abs(small_ca_ff / small_ca_units / small_unit_ff - 1)
let small_cb_error = abs(small_cb_ff / small_cb_units / small_unit_ff - 1)
compose small_errors values $&small_ca_error $&small_cb_error
let small_ratio_err_pct = 100 * vecmax(small_errors)
echo "small_ca_ff = $&small_ca_ff"
echo "small_cb_ff = $&small_cb_ff"
echo "small_unit_ff = $&small_unit_ff"
echo "small_ratio_err_pct = $&small_ratio_err_pct"

* cap_ota
let ota_cc_p_units = 2
let ota_cc_n_units = 2
let ota_cs_p_units = 2
let ota_cs_n_units = 2
let ota_cc_p_ff = imag(i(vota_cc_p_top)) / omega * 1e15
let ota_cc_n_ff = imag(i(vota_cc_n_top)) / omega * 1e15
let ota_cs_p_ff = imag(i(vota_cs_p_top)) / omega * 1e15
let ota_cs_n_ff = imag(i(vota_cs_n_top)) / omega * 1e15
let ota_total_ff = ota_cc_p_ff + ota_cc_n_ff + ota_cs_p_ff + ota_cs_n_ff
let ota_unit_ff = ota_total_ff / (ota_cc_p_units + ota_cc_n_units + ota_cs_p_units + ota_cs_n_units)
let ota_cc_p_error = abs(ota_cc_p_ff / ota_cc_p_units / ota_unit_ff - 1)
let ota_cc_n_error = abs(ota_cc_n_ff / ota_cc_n_units / ota_unit_ff - 1)
let ota_cs_p_error = abs(ota_cs_p_ff / ota_cs_p_units / ota_unit_ff - 1)
let ota_cs_n_error = abs(ota_cs_n_ff / ota_cs_n_units / ota_unit_ff - 1)
compose ota_errors values $&ota_cc_p_error $&ota_cc_n_error $&ota_cs_p_error $&ota_cs_n_error
let ota_ratio_err_pct = 100 * vecmax(ota_errors)
echo "ota_cc_p_ff = $&ota_cc_p_ff"
echo "ota_cc_n_ff = $&ota_cc_n_ff"
echo "ota_cs_p_ff = $&ota_cs_p_ff"
echo "ota_cs_n_ff = $&ota_cs_n_ff"
echo "ota_unit_ff = $&ota_unit_ff"
echo "ota_ratio_err_pct = $&ota_ratio_err_pct"
.endc
.end
