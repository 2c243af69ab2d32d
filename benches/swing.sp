* swing: differential output span of telescopic_ota around balance where the incremental gain stays at 60 dB or more
* The differential input is swept finely across the output range around the systematic offset and the
* sweep is written to swing_sweep.txt. The post script russet.swing takes its derivative and finds the span.

.include ota_bench.inc

.control
set num_threads=1

* coarse sweep for the inputs that give -0.5 V and +0.5 V of differential output
dc vid -10m 10m 100u
let vod = v(outp) - v(outn)
meas dc vid_low when vod=-0.5
meas dc vid_high when vod=0.5

* fine sweep, one coarse step wider on each side, since the coarse crossings are interpolated
let fine_low = vid_low - 100u
let fine_high = vid_high + 100u
let fine_step = (fine_high - fine_low) / 1000
dc vid $&fine_low $&fine_high $&fine_step
let vod = v(outp) - v(outn)
let helper_drop_mv = vecmax(abs(i(vhelp))) * 1e9
echo "helper_drop_mv = $&helper_drop_mv"
set wr_singlescale
set wr_vecnames
wrdata swing_sweep.txt vod
.endc
.end
