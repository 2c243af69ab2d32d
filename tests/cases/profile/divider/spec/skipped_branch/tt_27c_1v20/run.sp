* divider at tt, 1.2 V, 27 C
.temp 27
.include cells.spice
Xdivider vdd out 0 divider
Vdd vdd 0 dc 1.2 ac 1 pulse(0 1.2 0 1n 1n 50u 100u)
.control
set num_threads=1
op
let skip = 0
if skip > 0
  tran 10n 200u
end
ac dec 20 1 1Meg
.endc
.end
