* Control lines of the offset search, shared by every bench that balances the OTA; include inside .control.
* The differential input vid is swept from next to zero outwards, upwards and then downwards, until outp
* and outn balance, and a fine sweep around the coarse crossing follows. A weak servo in the bench's input
* drive, a loop gain of tens, keeps the outputs off the rails within millivolts of balance, so that every
* sweep starts near the node set and no mismatch sample jumps over balance; the servo feeds back nothing
* where vod is zero, so each crossing lies where it would without it. ngspice's meas never finds a
* crossing between the first two points of a sweep, and a balance next to zero may fall there in either
* direction, so each coarse sweep starts two steps on the other side of zero. Where neither sweep from
* zero crosses, the search runs again from each rail inwards. offset holds the balance, or 1 V where no
* sweep found one, and search_direction the direction of the sweep that found it (1 upwards, -1
* downwards). A bench lists vos_coarse, vos_coarse_down, vos_rail and vos_rail_down in its may_fail, and
* offset too where a sample may have no balance at all. Once a balance is found, the full servo holds it.

* weak servo for the search
alter eservo gain = -0.01

* coarse search from zero, upwards then downwards; a name set to 1 before its measure keeps 1 V where the
* measure fails
dc vid -100u 20m 50u
let vod = v(outp) - v(outn)
let vos_coarse = 1
meas dc vos_coarse when vod=0
set search_direction = 1
if vos_coarse > 0.5
  dc vid 100u -20m -50u
  let vod = v(outp) - v(outn)
  let vos_coarse_down = 1
  meas dc vos_coarse_down when vod=0
  let vos_coarse = vos_coarse_down
  set search_direction = -1
end

* the same from each rail, where the sweeps from zero jumped over balance
if vos_coarse > 0.5
  dc vid -20m 20m 50u
  let vod = v(outp) - v(outn)
  let vos_rail = 1
  meas dc vos_rail when vod=0
  let vos_coarse = vos_rail
  set search_direction = 1
end
if vos_coarse > 0.5
  dc vid 20m -20m -50u
  let vod = v(outp) - v(outn)
  let vos_rail_down = 1
  meas dc vos_rail_down when vod=0
  let vos_coarse = vos_rail_down
  set search_direction = -1
end

* fine search around the coarse crossing, in the direction that found it
let offset = 1
if vos_coarse < 0.5
  let fine_low = vos_coarse - 100u
  let fine_high = vos_coarse + 100u
  if $search_direction > 0
    dc vid $&fine_low $&fine_high 0.5u
  else
    dc vid $&fine_high $&fine_low -0.5u
  end
  let vod = v(outp) - v(outn)
  let offset = 1
  meas dc offset when vod=0
end
echo "search_direction = $search_direction"

* the full servo holds the balance in every operating point from here on
if offset < 0.5
  alter eservo gain = -1
else
  alter eservo gain = 0
end
