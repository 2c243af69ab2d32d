* Control lines of the swing sweep, shared by the swing and yield benches; include inside .control.
* A coarse sweep of vid finds the inputs that give -0.5 V and +0.5 V of differential output, and a fine
* sweep of 1000 steps across them, one coarse step wider on each side since the coarse crossings are
* interpolated, is written to swing_sweep.txt for russet.measure.swing, which checks the file against the
* range and point count printed here. Set sweep_direction to 1 to sweep upwards or to -1 to sweep
* downwards, so that a sample with hysteresis stays on the branch where its offset search found balance.
* The fine sweep is left as the current plot.

* coarse sweep
if $sweep_direction > 0
  dc vid -10m 10m 100u
else
  dc vid 10m -10m -100u
end
let vod = v(outp) - v(outn)
meas dc vid_low when vod=-0.5
meas dc vid_high when vod=0.5

* fine sweep
let fine_low = vid_low - 100u
let fine_high = vid_high + 100u
let fine_step = (fine_high - fine_low) / 1000
set sweep_low = "$&fine_low"
set sweep_high = "$&fine_high"
if $sweep_direction > 0
  dc vid $&fine_low $&fine_high $&fine_step
else
  let fine_step = -fine_step
  dc vid $&fine_high $&fine_low $&fine_step
end
let vod = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata swing_sweep.txt vod
let sweep_points = length(vod)
echo "sweep_low_v = $sweep_low"
echo "sweep_high_v = $sweep_high"
echo "sweep_points = $&sweep_points"
