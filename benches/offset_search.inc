* Control lines of the offset search, shared by the offset and yield benches; include inside .control.
* The differential input vid is swept upwards until outp and outn balance, coarse then fine, as in the
* ac bench. Some mismatch samples show hysteresis: a sweep that starts with the outputs railed low keeps
* the PMOS auxiliary amplifier saturated and jumps over balance, so the search then runs again from the
* other rail. offset holds the balance, or 1 V where neither direction found one, and search_direction
* the direction of the last search (1 upwards, -1 downwards); list vos_coarse, offset and vos_coarse_down
* in the bench's may_fail.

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
  set search_direction = -1
else
  set search_direction = 1
end
echo "search_direction = $search_direction"
