* ac: systematic offset, DC gain at balance and unity-gain frequency of telescopic_ota with 1 pF between the outputs
* The differential input is swept around vcmi until the outputs balance, as in "High Gain Single-Stage
* Op Amps" (section Laboratory Support, offset voltage), with the search of offset_search.inc; that offset
* is then applied and the AC run made.

.include ota_bench.inc
.include ota_nodeset.inc

* the AC signal reaches the gates through 1 F, which the 10 MOhm would otherwise filter near 50 kHz
Vac vac 0 0 ac 1
Eacp acp 0 vac 0 0.5
Eacn acn 0 vac 0 -0.5
Cacp acp inp 1
Cacn acn inn 1

.control
set num_threads=1

* node sets at this run's temperature
alterparam nodeset_temp = $temp
reset

.include offset_search.inc

* every figure needs the balance; a run without one prints none and is voided
if offset < 0.5
  let vos_sys_mv = offset * 1e3
  echo "vos_sys_mv = $&vos_sys_mv"
  alter vid dc = offset

  * operating point at balance
  op
  let helper_drop_mv = abs(i(vhelp)) * 1e9
  let vod_mv = (v(outp) - v(outn)) * 1e3
  echo "helper_drop_mv = $&helper_drop_mv"
  echo "balance_vod_mv = $&vod_mv"

  * open-loop response
  ac dec 20 1 10G
  let gain_db = db(v(outp) - v(outn))
  meas ac gain_1hz find gain_db at=1
  let dc_gain_db = gain_1hz
  meas ac unity when gain_db=0 cross=1
  let ugbw_mhz = unity / 1e6
  echo "dc_gain_db = $&dc_gain_db"
  echo "ugbw_mhz = $&ugbw_mhz"

  * response for the datasheet's Bode plot
  let phase_deg = 180 / pi * cph(v(outp) - v(outn))
  set wr_singlescale
  set wr_vecnames
  wrdata ac_response.txt gain_db phase_deg
end
.endc
.end
