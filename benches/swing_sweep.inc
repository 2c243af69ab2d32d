* Control lines of the swing sweep, shared by the swing and yield benches; include inside .control, with
* the servo of the input drive at a gain of -1, which holds the balance. Two coarse walks of vid, from the
* balance downwards and upwards, find the inputs that give -0.5 V and +0.5 V of differential output, and a
* fine sweep of 1000 steps across them, one coarse step wider on each side since the coarse crossings are
* interpolated, is written to swing_sweep.txt for russet.measure.swing, which checks the file against the
* range and point count printed here. Set sweep_center, a string, to the input at balance. Every sweep
* here is a walk of the walk source from a point at balance, which the servo holds; from its second point
* on the servo is idle and each point starts from the last, so that no point needs a fresh operating point
* away from balance. The include leaves sweep_helper_a, the largest helper current of the fine sweep.

* coarse walks from the point of the 100 uV grid nearest to the balance, downwards then upwards, over the
* grid of a sweep from -10 mV to 10 mV; the servo holds each first point at balance, and each plot keeps its
* own vectors, so the ends pass on as strings
let sweep_start = 100u * floor($sweep_center / 100u + 0.5)
let down_steps = floor((sweep_start + 10m) / 100u + 0.5)
let up_steps = floor((10m - sweep_start) / 100u + 0.5)
set sweep_start = "$&sweep_start"
set down_steps = "$&down_steps"
set up_steps = "$&up_steps"
alter vid dc = $sweep_start
alter vwalk_step dc = -100u
dc vwalk 0 $down_steps 1
let vod = v(outp) - v(outn)
meas dc low_index when vod=-0.5
let vid_low = $sweep_start - 100u * low_index
echo "vid_low = $&vid_low"
let fine_low = vid_low - 100u
set sweep_low = "$&fine_low"
alter vwalk_step dc = 100u
dc vwalk 0 $up_steps 1
let vod = v(outp) - v(outn)
meas dc high_index when vod=0.5
let vid_high = $sweep_start + 100u * high_index
echo "vid_high = $&vid_high"
let fine_high = vid_high + 100u
set sweep_high = "$&fine_high"

* fine sweep in two walks outwards from its grid point nearest to the balance, so that no walk approaches
* balance from a rail, where a sample with hysteresis jumps across it; each walk starts after a reset,
* since an operating point sought after a railed sweep starts from that sweep's internal states, and one
* step on the far side of that grid point, since the servo holds the walk's first point at balance
let fine_step = ($sweep_high - $sweep_low) / 1000
let center_steps = floor(($sweep_center - $sweep_low) / fine_step + 0.5)
let walk_center = $sweep_low + center_steps * fine_step
let walk_rest = 1000 - center_steps
let walk_down = center_steps + 1
let walk_up = walk_rest + 1
set fine_step = "$&fine_step"
set walk_center = "$&walk_center"
set walk_down = "$&walk_down"
set walk_up = "$&walk_up"

* downward walk, whose points from the second on run from the grid point to the low end
reset
alter eservo gain = -1
alter vid dc = $walk_center + $fine_step
alter vwalk_step dc = -$fine_step
dc vwalk 0 $walk_down 1
let vid_walk = $walk_center + $fine_step - $fine_step * vector(length(v(vid)))
let vod_walk = v(outp) - v(outn)
set down_plot = $curplot

* upward walk, whose points from the third on run from one step above the grid point to the high end
reset
alter eservo gain = -1
alter vid dc = $walk_center - $fine_step
alter vwalk_step dc = $fine_step
dc vwalk 0 $walk_up 1
let vid_walk = $walk_center - $fine_step + $fine_step * vector(length(v(vid)))
let vod_walk = v(outp) - v(outn)
set up_plot = $curplot

* the fine sweep in rising order, the downward walk turned round and the upward one after it; the inputs
* come from the walks' own steps, since the node vid holds them only to the solver's tolerance
set wr_singlescale
set wr_vecnames
setplot new
let v-sweep = {$down_plot}.vid_walk[$walk_down, 1]
let vod = {$down_plot}.vod_walk[$walk_down, 1]
setscale v-sweep
wrdata swing_sweep.txt vod
let down_points = length(vod)
set down_points = "$&down_points"
setplot new
let v-sweep = {$up_plot}.vid_walk[2, $walk_up]
let vod = {$up_plot}.vod_walk[2, $walk_up]
setscale v-sweep
unset wr_vecnames
set appendwrite
wrdata swing_sweep.txt vod
unset appendwrite
set wr_vecnames
let sweep_points = $down_points + length(vod)
echo "sweep_low_v = $sweep_low"
echo "sweep_high_v = $sweep_high"
echo "sweep_points = $&sweep_points"

* the largest helper current over both walks, and the walk sources back at rest
let sweep_helper_a = max(vecmax(abs({$down_plot}.vhelp#branch[1, $walk_down])), vecmax(abs({$up_plot}.vhelp#branch[2, $walk_up])))
alter vid dc = $sweep_center
alter vwalk_step dc = 0
