* Control lines that measure one loop through a pair of loop_probe instances; include inside .control.
* Set probe_p and probe_n to the two instances (the same one twice for a single-ended loop) and
* probe_sign to -1 for differential or 1 for common mode. Two AC runs follow, a voltage injection and
* a current injection, and the loop gain T follows from the two as (Tv Ti - 1) / (Tv + Ti + 2),
* written without divisions by quantities that vanish at an ideal side. probe_margin is 180 deg plus
* the phase of T where its gain last falls through 0 dB, wrapped into -180 to 180 deg. A loop whose
* gain never falls through 0 dB fails the crossover measure, and every line after it fails with it.

* voltage injection
alter @v.{$probe_p}.vi[acmag] = 1
alter @v.{$probe_n}.vi[acmag] = 1
alter @v.{$probe_n}.vi[acphase] = 90 - 90 * ($probe_sign)
ac dec 20 1Meg 10G
set probe_first = $curplot
let probe_vr = (v({$probe_p}.r) + ($probe_sign) * v({$probe_n}.r)) / 2
let probe_vf = (v({$probe_p}.f) + ($probe_sign) * v({$probe_n}.f)) / 2
alter @v.{$probe_p}.vi[acmag] = 0
alter @v.{$probe_n}.vi[acmag] = 0
alter @v.{$probe_n}.vi[acphase] = 0

* current injection
alter @i.{$probe_p}.ii[acmag] = 1
alter @i.{$probe_n}.ii[acmag] = 1
alter @i.{$probe_n}.ii[acphase] = 90 - 90 * ($probe_sign)
ac dec 20 1Meg 10G
alter @i.{$probe_p}.ii[acmag] = 0
alter @i.{$probe_n}.ii[acmag] = 0
alter @i.{$probe_n}.ii[acphase] = 0

* loop gain, crossover and margin
let probe_vr = {$probe_first}.probe_vr
let probe_vf = {$probe_first}.probe_vf
let probe_i = -(i(v.{$probe_p}.vi) + ($probe_sign) * i(v.{$probe_n}.vi)) / 2
let probe_t = (-probe_vr * (1 - probe_i) - probe_i * probe_vf) / (probe_vf * (1 + probe_i) - probe_vr * probe_i)
let probe_db = db(probe_t)
let probe_phase = 180 / pi * cph(probe_t)
meas ac probe_crossover when probe_db=0 fall=last
meas ac probe_phase_at find probe_phase at=probe_crossover
let probe_margin = 180 + probe_phase_at
let probe_margin = probe_margin - 360 * floor((probe_margin + 180) / 360)
