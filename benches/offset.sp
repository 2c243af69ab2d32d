* offset: input-referred offset of telescopic_ota, one value for each mismatch sample
* The differential input is swept around vcmi until the outputs balance, with the search of the ac bench.
* Some mismatch samples show hysteresis: a sweep that starts with the outputs railed low keeps the PMOS
* auxiliary amplifier saturated and jumps over balance. The search then runs again from the other rail.

.include ota_bench.inc

.control
set num_threads=1

* coarse and fine search upwards, as in ac
dc vid -20m 20m 50u
let vod = v(outp) - v(outn)
let vos_coarse = 1
meas dc vos_coarse when vod=0
let fine_low = vos_coarse - 100u
let fine_high = vos_coarse + 100u
dc vid $&fine_low $&fine_high 0.5u
let vod = v(outp) - v(outn)
let offset = 1
meas dc offset when vod=0

* the same search downwards, where the upward one fell off its branch (the names hold 1 V after a failed measure)
if offset > 0.5
  dc vid 20m -20m -50u
  let vod = v(outp) - v(outn)
  let vos_coarse_down = 1
  meas dc vos_coarse_down when vod=0
  let fine_low = vos_coarse_down - 100u
  let fine_high = vos_coarse_down + 100u
  dc vid $&fine_high $&fine_low -0.5u
  let vod = v(outp) - v(outn)
  meas dc offset when vod=0
  echo "search_direction = -1"
else
  echo "search_direction = 1"
end

* a search that found no balance either way prints no figure, which voids the run
if offset < 0.5
  let vos_mv = offset * 1e3
  echo "vos_mv = $&vos_mv"
  alter vid dc = offset
  op
  let helper_drop_mv = abs(i(vhelp)) * 1e9
  echo "helper_drop_mv = $&helper_drop_mv"
end
.endc
.end
