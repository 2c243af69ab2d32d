* loop_probe: Tian's two-injection loop probe, placed in series with a loop at its break
* ret is the side that the loop returns to and fwd the side that drives the loop onward. The 0 V
* sources Vret and Vfwd only name the two sides for the measurement in loop_probe_measure.inc.

.subckt loop_probe ret fwd
Vret ret r 0
Vi f r dc 0 ac 0
Vfwd fwd f 0
Ii 0 r dc 0 ac 0
.ends loop_probe
