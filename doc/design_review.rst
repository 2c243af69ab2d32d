Design review
=============

The first release of russet-stack is a fully differential, gain-boosted
telescopic cascode OTA on the thin-oxide devices of IHP SG13G2, built on the
circuit of the lecture "High Gain Single-Stage Op Amps" (section Telescopic
Cascode Op Amp) and laid out only from our own laygo2 primitives. Its plan is
the architecture, "Telescopic cascode OTA on IHP SG13G2". Before any design
work, three reviewers who had no part in that plan read it together with the
requirements, in the review "Design review of the first-release plan". Each
hunted one kind of failure across the whole plan. One looked at ordinary
operation, one at limits and mode changes, and one at the budgets. They worked
concrete cases from the kit's device data. Nothing was simulated in the review,
so every number in the first three columns is an estimate on paper.
Findings made by more than one reviewer are merged into one row, and every fix
is already written into the architecture. A second review added the rows R10
to R17 (see Second review below). R18 comes from the review of the plan for
the layout and is taken up before the layout, on a stand-in (section R18
below). We are within release step 3: the OTA has its
sizing, its schematic with its probe variant, and its op, ac, swing, offset,
loop, boost, cmfb, settle and yield benches, signed off on the schematic at all 45
corners and over 40 mismatch samples. The last column says which tests and runs exist now and, for
the others, which step of the release plan (the architecture, section Release
plan) builds them. The runs are recorded under Review runs on the schematic.

.. list-table:: Findings of the design review
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Finding
     - Severity
     - Failing case
     - Fix in the design
     - Test or run that covers it
   * - R1
     - high
     - Input and output common mode were both set to 0.6 V. The pair's source
       then moved from 0.17 V at ss and -40 °C to 0.4 V at ff and 85 °C. At
       fast hot corners the NMOS cascode kept only 0.03 V to 0.06 V of Vds, a
       gm/gds of 2 to 5, and dc_gain fell to about 50 dB. At tt and 27 °C the
       output floor of 0.48 V to 0.53 V cut the swing to 0.28 Vpp to
       0.48 Vpp. No fixed input common mode serves every corner, because slow
       cold needs at least 0.535 V and fast hot at most 0.4 V.
     - The OTA makes its own input common-mode reference ``vcmi`` with a
       replica half circuit that holds the tail at 0.15 V to 0.2 V. Benches
       bias the inputs to ``vcmi``. The loop bench does so through 1 GΩ, with
       no resistor across the feedback capacitor (the architecture, section
       Circuit).
     - In part. op, ac and swing run at all 45 corners in ``signoff run
       signoff/telescopic_ota.toml``, with the inputs biased to ``vcmi``.
       The edges run (Review runs, R1) still misses the 50 mV at all five
       corners, but no longer at the input pair alone. M1 and M2 now keep
       13 mV to 58 mV above Vdsat and the tail 39 mV to 72 mV, while the
       cascode on the falling side ends 22 mV to 50 mV below Vdsat at
       ±0.25 V at four corners. The benches after extraction come with
       step 4.
   * - R2
     - high
     - Without boosting, the PMOS cascode pair at 1.08 V shares 0.48 V at
       balance and 0.355 V at the top of the swing, 0.18 V per device, where
       its gm/gds is about 20. The rising half then gains about 670, and the
       differential gain 2 Aa Ab / (Aa + Ab) comes to about 61 dB at tt and
       under 60 dB at 85 °C.
     - Both cascode pairs are boosted in the baseline. The sizing code
       predicts the gain at both swing edges at 1.08 V with the harmonic-mean
       formula (the architecture, sections Circuit and Sizing).
     - Run. swing holds its row at all fifteen 1.08 V corners, least
       0.528 Vpp at ``fs_85c_1v08`` (Review runs, R2). ac runs at
       ``tt_27c_1v08`` and ``tt_85c_1v08`` in every sign-off.
       ``tests/test_ota_benches.py`` compares the gain that the swing bench
       reads at ±0.25 V of differential output at ``tt_27c_1v08`` with the
       sizing's harmonic-mean prediction, and the two agree.
   * - R3
     - high
     - The auxiliary amplifiers could not meet their own bandwidth rule within
       the 16 µA budgeted. Driving a 0.5 µm cascode gate of 0.25 pF to
       0.6 pF above about 140 MHz takes 22 µA to 53 µA each. The tail,
       mirrored from a diode at another Vds, ran 5 % to 10 % high at fast hot
       corners, so the total current reached 316 µA to 390 µA at
       ``ff_85c_1v32``.
     - The cascodes are short (L of 0.13 µm to 0.3 µm), which cuts the
       auxiliary load, and one fully differential auxiliary amplifier per
       cascode pair is allowed. Through the replica, the tail's reference
       device works at the tail's own Vds. The budget is closed with every
       branch at ``ff_85c_1v32``, at 275 µA for tt and 290 µA there (the
       architecture, section Sizing).
     - In part. op prints total_current_ua at all 45 corners, worst
       296.8 µA at ``ff_85c_1v32`` with the refresh reference of the CMFB,
       which sets the sizing's budget at 296 µA. The devices run gives every
       branch at ``ff_85c_1v32`` and ``fs_85c_1v32`` on the design before it
       (Review runs, R3). At
       ``ff_m40c_1v32`` both boost loops cross over above the loop bench's
       crossover (Review runs, R3).
   * - R4
     - high
     - With the pair drawn ABBA over BAAB, the planted mirrored-fingers fault
       could not be caught. Drawing the second row in the order of the first
       gives ABBA over ABBA, and reversing it changes nothing because BAAB is
       a palindrome. Either way the centroids of A and B stay at the same
       point.
     - The pair is drawn ABAB over BABA in two-finger units. The fault
       reverses the second row, which gives ABAB over ABAB with the centroids
       one unit pitch apart. The layout check also flags a column that does
       not hold one A and one B, and a drawn order that differs from the
       intended pattern (the architecture, sections Layout and Verification).
     - Built. ``make check-layout`` compares every built layout with its
       intent in ``russet/cells.py``. The sign-off plants
       ``tests/faults/mirrored_pair_fingers.patch`` twice and requires the
       check to flag its centroid item and its column item. Unit cases pass
       ABAB/BABA and fail ABAB/ABAB (centroid, columns, order), ABBA/ABBA
       (columns, order) and AABB/AABB (centroid, columns, order).
   * - R5
     - high
     - The op bench was to print Vds - Vdsat of every device. The extracted
       netlist renumbers its devices, so those probes fail, and one failed
       probe voids the run. The binding total-current row would then be lost
       at all 45 corners.
     - The op bench prints only the supply current and the voltages of named
       nets. Device regions are read in schematic runs and in the sizing code
       (the architecture, section Load and benches).
     - In part. The op bench prints only the supply current, the helper's
       drop and named-net voltages, and device probes live in the review
       decks under ``tests/cases``. Step 4 brings ``signoff run --only spec``
       on the extracted netlist, which must report total_current_ua at every
       corner with no voided run.
   * - R6
     - medium
     - The undersized-cascode fault first shrank the PMOS cascode on a fixed
       gate bias. That does not push the cascode itself out of saturation,
       since its margin does not depend on W. With a wide-swing bias the
       effect would show at every supply rather than at 1.08 V only.
     - The patch shrinks the core cascodes M7 and M8 about eight times on the
       boosted design, leaving their bias replica alone, so that their Vov
       exceeds the room that Y leaves at 1.08 V. The clean design must pass
       dc_gain at the 1.08 V corners before the fault counts (the
       architecture, section Verification).
     - Built. The sign-off plants ``tests/faults/undersized_cascode.patch``
       and expects spec:dc_gain to fail. The clean schematic meets dc_gain
       at all 45 corners, and under the patch the row fails, so the fault
       counts. The run under the patch (Review runs, R6) keeps M7 in
       saturation and pushes the sources M5 and M6 out of it instead, at
       both supplies, so the row fails at 1.32 V as well as at 1.08 V.
   * - R7
     - medium
     - The bench helper forced the output common mode to ``vcm`` exactly,
       while the SC loop settles where the output common mode minus ``cmfb``
       equals ``vcm`` minus ``vbp``. A 15 % mismatch between the ``vbp``
       diode and the loads gives about 10 mV of common-mode shift, which ac,
       swing and offset never saw.
     - The helper sets ``cmfb`` to ``vbp`` plus the output common mode minus
       ``vcm``, which is the steady state of the SC loop, and ``vbp`` is
       brought out for benches. The settled common mode of the cmfb bench must
       agree with that of the op bench within 2 mV (the architecture, section
       Load and benches).
     - In part. The helper of the op and ac benches sets ``cmfb`` to
       ``vbp`` plus the output common mode minus ``vcm``, plus the leakage
       term of R14. The cmfb bench now starts from both rails at all 45
       corners and prints cm_agree_mv, a row of our own of at most 2 mV. It
       misses at 33 corners, worst 13.5 mV at ``ff_85c_1v32``, because the
       switches that the start needs inject charge into the refresh
       capacitors and the refresh reference ``vbr`` shifts under the clocks,
       neither of which the helper models (Review runs, The refresh
       reference vbr, and R7 and R14). Step 4 repeats it under the cascode
       patch.
   * - R8
     - medium
     - The sign-off run did not fit in 60 minutes on two cores. It held about
       560 simulations, 170 of them clocked at 100 MHz. Each clocked run was
       estimated at 20 s to 50 s on the extracted netlist, for 60 to 105
       minutes in all.
     - Cs is close to Cc so that the SC loop settles in about ten cycles, and
       the cmfb bench runs 15 cycles. The settle bench holds phase 2 with the
       helper, and each yield sample has one clocked start. The whole run is
       timed on two CPUs at each release step and must end within 45 minutes
       (the architecture, section Verification).
     - In part. ``signoff run signoff/telescopic_ota.toml``, with op, ac,
       loop, boost, swing, cmfb and settle at all 45 corners, offset and
       yield over 40 samples each and the undersized-cascode fault, takes
       15 min 14 s on two cores (Review runs, R8). The loop bench takes the
       largest share, 236 s. The cmfb bench runs 15 cycles
       per start with a 0.5 ns step and reltol at 1e-4, and the settle bench runs 65 ns with a
       0.2 ns step, which moves settle_ns by under 0.03 ns. Extraction at
       all corners comes with step 4, and the second extraction with
       step 5.
   * - R9
     - medium
     - The UGBW budget left out the CMFB capacitors in phase 2, the junctions
       and the wiring, so Ceff is about 2.35 pF rather than 2.25 pF. It also
       left out the tail's loss at ss and 85 °C (109 µA to 115 µA per side)
       and the 19 % rise of UT at 85 °C. The pair's gm1 then comes to 1.9 mS
       to 2.1 mS and ugbw to 125 MHz to 140 MHz at ``ss_85c_1v08``.
     - The pair is sized for a gm/Id of 20 at 85 °C with the tail current
       simulated there. Ceff is taken from the extracted output capacitance,
       and Cc and Cs are kept small (the architecture, sections Sizing and
       Risks).
     - In part. ``tests/test_ota_benches.py`` compares the sizing's gm1,
       gain, ugbw, current and output capacitance with the schematic at
       ``tt_27c_1v20``, and the devices and ac runs at the 85 °C, 1.08 V
       corners are recorded under Review runs (R9). Both show ugbw above the
       row on the schematic. Step 4 brings ac at these corners after
       extraction.
   * - R10
     - high
     - The loop bench read cm_pm_deg with the 1 pF feedback network in place,
       which adds about 0.2 pF to each output. Without it, whenever the MDAC
       samples, the common-mode load falls from about 0.55 pF to 0.35 pF,
       the crossover rises about 1.57 times, and a margin read as 62° falls
       to about 50°.
     - cm_pm_deg is the lower of two runs in phase 2, one with the feedback
       network and one with no feedback capacitors and the inputs at
       ``vcmi``.
     - Built. The loop bench reads both runs at all 45 corners, and
       ``tests/test_loop_benches.py`` gives its pick each run as the lower
       one in turn. The run with the network was the lower at every corner,
       worst 38.7° at ``fs_m40c_1v20``, because an undamped loop in the bias
       put a pole pair into it (Review runs, the reference loop). With that
       loop damped the run without the network is the lower, and the row
       holds at all 45 corners on the schematic, worst 90.3° at
       ``ff_27c_1v32``.
   * - R11
     - high
     - The boost loops had no stability check, and f_aux was bounded only
       from below. At 450 MHz, with the cascode node pole at 0.4 GHz and an
       auxiliary mirror pole at 0.5 GHz, the lags of 90°, 48° and 42° leave
       no margin, while every DC and small-signal row of the main loop still
       passes.
     - The probe variant breaks each cascode gate net. The boost bench probes
       each pair in differential and in common mode, boost_pm_deg is a row of
       at least 60°, and the sizing bounds f_aux from above at 0.4 times the
       sensed node pole.
     - Built. The boost bench probes both pairs in both modes at all 45
       corners, and the row holds at all of them on the schematic, worst
       61.8° at ``ss_m40c_1v32`` (Loop and boost margins below).
       ``tests/test_sizing.py`` holds cases just inside and just outside each
       bound of the f_aux window and a closed window, and
       ``tests/test_loop_benches.py`` compares the sizing's f_aux, window and
       boost_pm_deg with the benches at ``tt_27c_1v20``.
   * - R12
     - high
     - ``vcmi`` comes from a replica on about 2 µA (about 44 µS). The MDAC
       resets 2 pF to it, a time constant of about 45 ns, so a 50 mV step
       leaves about 32 mV after a 20 ns phase, and the same node sets X and
       the tail bias.
     - ``vcmi`` is a gate-only reference of the OTA. The MDAC stage owns a
       buffer between ``vcmi`` and its reset capacitance, with a recovery
       bench.
     - The benches read ``vcmi`` through an ideal buffer, so no bench loads
       it. The recovery bench moves to the MDAC stage (step 6), pending as
       ``mdac_stage:spec:vcmi_recovery``.
   * - R13
     - high
     - The helper on ``cmfb`` sat behind 1 TΩ. The PMOS sources leak 20 pA
       to 220 pA each through their gates, so the gate rises to 0.96 V to
       1.25 V and the sources lose their current, which voids every bench
       with the helper. The 1 GΩ input bias of the loop bench likewise pulls
       the input common mode 5 mV to 44 mV below ``vcmi``.
     - The helper sits behind 1 MΩ, the inputs are biased through 10 MΩ, and
       each bench with the helper prints ``helper_drop_mv``, a row of our own
       of at most 1 mV.
     - In part. op and ac print helper_drop_mv at all 45 corners, worst
       0.176 mV at ``ff_85c_1v08``, and the run with 1 TΩ at ``ff_85c_1v32``
       is recorded under Review runs (R13). The loop, boost, swing, offset,
       settle and yield benches of step 3 print it too.
   * - R14
     - high
     - In steady state the two Cs return the gate leakage charge every clock
       period, so the output common mode moves by I T / (2 Cs). The review
       put this at 5.4 mV at ``tt_27c_1v20`` and 18 mV to 40 mV at
       ``ff_85c_1v32``.
     - The helper adds I T / (2 Cs), with I its own current. The sizing
       bounds the gate area on ``cmfb`` and Cs so that the shift stays under
       5 mV at ``ff_85c_1v32``.
     - In part. The helper of op and ac carries the term, and
       ``tests/test_sizing.py`` holds the 5 mV bound. With a current of
       150 nA planted on ``cmfb``, doubling the clock period moves the
       clocked common mode by 5.32 mV against 5.03 mV from I T / (2 Cs). With
       the gate leakage alone it moved by 0.02 mV on the design before the
       refresh reference ``vbr``, which bounded the shift at 0.05 mV and
       left the review's figure about a thousand times too large. On the
       present design it moves by 0.43 mV, and the part that scales with
       the period is not traced (Review runs, R7 and R14).
   * - R15
     - medium
     - At L = 0.13 µm the halo raises the NMOS cascode's Vgs to 0.61 V to
       0.69 V at ``ss_m40c_1v08``, so its gate must reach 0.91 V to 0.99 V,
       above what a PMOS-input auxiliary amplifier delivers. X falls, M1
       enters triode, and dc_gain fails there.
     - NMOS cascodes use L of at least 0.3 µm, and the sizing checks each
       cascode gate against its amplifier's output range at every 1.08 V
       corner with 50 mV to spare.
     - ``tests/test_sizing.py`` holds cases just inside and just outside the
       50 mV margin, and the run at ``ss_m40c_1v08`` is recorded under
       Review runs (R15).
   * - R16
     - medium
     - The yield bench needed cm_pm_deg, which only the probe variant gives,
       so a deck held two instances with independent mismatch. The
       no-network CMFB run applied no offset, so about 1 mV of offset railed
       both outputs.
     - The no-network run finds and applies the offset of the same instance
       first, and each yield sample measures every figure on one
       probe-variant instance with its jumpers bridged.
     - In part. The loop bench finds and applies the offset of the probe
       variant itself and prints the output common mode and differential
       output of the run without the network at every corner (0.586 V to
       0.605 V, at most 0.012 mV). ``tests/test_loop_benches.py`` runs op and
       ac on the probe variant with its jumpers bridged and on the block at
       ``tt_27c_1v20`` and requires the same figures within 0.01 %. The
       yield bench reads every figure of a sample on one bridged probe
       variant (Review runs, Mismatch yield at 1.08 V).
   * - R17
     - medium
     - With a fully differential auxiliary amplifier, a CMFB that senses on
       the auxiliary side of the jumpers leaves the common-mode loop at the
       break with a gain of about -26 dB, so its crossover measure fails at
       every corner and the auxiliary CMFB loop is never probed.
     - The auxiliary CMFB senses on the cascode side of the jumpers, so that
       the common-mode probe breaks it.
     - Built. The cascode gates and the CMFB sense devices (AN9, AN11, AP9,
       AP11) sit on the cascode side of each jumper. The boost bench reads
       both common-mode loops at all 45 corners, and
       ``tests/test_loop_benches.py`` holds loops without a crossing, whose
       measure fails.
   * - R18
     - high
     - Every bench slows on the extracted netlist, not only the clocked ones.
       On a stand-in with one device per finger, 359 devices in place of 117,
       op ran 4.8 times, ac 6.6 times, loop 11 times and boost 10 times
       slower, about 95 minutes of benches on two cores, because nearly every
       operating point went through gmin stepping and then source stepping.
     - Every bench starts from node sets of the power-up state, a servo holds
       the balance, one offset search serves every deck, and the swing sweep
       walks out from balance. The benches are timed on the stand-in before
       the block is drawn.
     - Built. Section R18 below has the profile, the comparison of the whole
       run before and after at all 45 corners and 40 samples, and the times.
       ``tests/test_nodeset.py`` holds the node sets to a power-up,
       ``tests/test_stand_in.py`` the stand-in to the schematic, and ``make
       test`` fails when a bench falls back to source stepping.

The reviewers also recomputed the budgets in the architecture, section Sizing,
and found them to close. The offset sigma comes to about 1.1 mV, of which the
input pair gives 1.0 mV, the loads 0.3 mV and the boosters 0.2 mV. The
differential phase margin is 77° or more before the boost doublet. The CMFB
phase margin of 60° to 70° is at risk but not failing, and a capacitor on
``cmfb`` is the remedy the plan keeps ready. The area estimate of 5000 µm² to
7000 µm² puts the stretch area row at risk. These are paper figures as well. The
offset and loop benches of step 3 now measure the first three (Review runs,
Offset sigma against the budget, and Loop and boost margins), and the area is
judged with the stretch rows in step 5.

Second review
-------------

A second reading of the plan and the specification raised three more cases,
R10 to R12. The changed plan (loop probes, the probe variant, the boost bench,
the window for the auxiliary unity-gain frequency, and ``vcmi`` as a gate-only
reference) was then read once more by one reviewer who had no part in it, who
worked the cases on paper and with single-device DC runs of the kit's models
and found R13 to R17. All eight rows stand in the table above, and each fix is
written into the architecture.

Review runs on the schematic
----------------------------

These runs probe devices, so they run only on the schematic and stay out of
CI. Their decks are ``tests/cases/ota_devices.sp``,
``tests/cases/ota_dead_helper.sp`` and ``tests/cases/ota_edges.sp``, which
``make review`` writes from the design file and the op bench, and ``tests/cases/telescopic_ota_review.toml``
lists them. Each run below names its command. Where a section takes bench figures from
a whole sign-off, they come from one of two runs. The earlier run is ``make build &&
taskset -c 4,5 signoff run signoff/telescopic_ota.toml`` on the design with the
resized output mirrors, the damped reference loop and the narrower X-amplifier
input. The datasheet run is ``make build && taskset -c 0,1 signoff run
signoff/telescopic_ota.toml`` on the present design, with the fourth version
of the ``vbp`` branch (R7 and R14) and the refresh reference ``vbr`` of the
CMFB, and it made the datasheet. Sections R7 and R14, The refresh reference
vbr, Loop and boost margins, Settling, R8, Offset sigma against the budget and
the yield bench use the datasheet run, and the others the earlier run.

R3, current of every branch
~~~~~~~~~~~~~~~~~~~~~~~~~~~

We ran ``signoff sim tests/cases/telescopic_ota_review.toml devices --corner
ff_85c_1v32 --schematic`` and the same at ``fs_85c_1v32``. We repeated both runs
on the design with the damped reference loop and the narrower X-amplifier
input. The total and every branch but the two auxiliary amplifiers agree with
the table below to its last digit, and the two amplifiers together draw
42.0 µA and 41.5 µA against the table's sums of 42.1 µA and 41.5 µA. Each branch below
sums the transistors that draw from vdd, and the 10 µA reference is drawn
from vdd too. The sums equal the supply current of each run.

.. list-table:: Current drawn from vdd by each branch (µA)
   :header-rows: 1

   * - branch
     - sizing at tt_27c_1v20
     - ff_85c_1v32
     - fs_85c_1v32
   * - tail, through the PMOS sources M5, M6, M9 and M10
     - 219.8
     - 225.2
     - 223.8
   * - reference current into ``iref``
     - 10.0
     - 10.0
     - 10.0
   * - follower MBF to ``vbn``
     - 1.4
     - 1.1
     - 1.1
   * - ``vbp`` branch (MPB)
     - 2.5
     - 2.8
     - 2.8
   * - ``vgn_ref`` branch (MPN)
     - 2.8
     - 3.0
     - 3.0
   * - ``vpc_ref`` branch (MPD)
     - 2.5
     - 2.7
     - 2.7
   * - replica for ``vcmi`` (MPR)
     - 2.9
     - 3.1
     - 3.1
   * - auxiliary amplifier of the NMOS cascodes
     - 26.1
     - 27.7
     - 27.3
   * - auxiliary amplifier of the PMOS cascodes
     - 13.2
     - 14.4
     - 14.2
   * - total
     - 281.1
     - 289.9
     - 287.9

The sizing predicts 287.6 µA at ``ff_85c_1v32``, and the schematic draws
289.9 µA, within the 290 µA of the budget and 3.4 % under the 300 µA row.
These runs are of the design before the refresh reference of the CMFB. Its
three copies of the ``vbp`` branch and the wider MBS add about 9 µA, and the
datasheet run draws 296.8 µA at ``ff_85c_1v32``, against the sizing's
294.6 µA and its new budget of 296 µA. The
tail carries 225.2 µA there, 2.4 % over 220 µA, because M1 now works in
saturation and leaves the tail node at 0.19 V. The sizing predicts 225.8 µA
for it. The auxiliary amplifiers draw within 5 % of the sizing at
``tt_27c_1v20``. Their output mirrors AN5 and AN6 have two fingers against
three in each diode, because they work at the height of the cascode gates, and
at ``tt_27c_1v20`` they carry 3.9 µA where the diodes carry 4.3 µA. In the
first schematic they had three fingers and carried about 27 % more than the
diodes, which was the cause of the low X in the first runs under R9.

R9, ugbw and gm1 at 85 °C and 1.08 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We ran ``signoff sim tests/cases/telescopic_ota_review.toml devices --corner
CORNER --schematic`` at the four corners below, and took ugbw from the ac
bench in the earlier run. Both are of the design with the damped
reference loop and the X amplifier's single input finger. The sizing's Ceff is the
capacitance of its own GB = gm1 / (2 pi Ceff). The devices deck measures the
output capacitance with a differential current into the outputs at 10 MHz and
the inputs held at AC ground.

.. list-table:: Sizing against the schematic at the 85 °C, 1.08 V corners
   :header-rows: 1

   * - corner
     - gm1, sizing (mS)
     - gm1, schematic (mS)
     - Ceff, sizing (pF)
     - output capacitance, schematic (pF)
     - ugbw, sizing (MHz)
     - ugbw, schematic (MHz)
   * - ss_85c_1v08
     - 2.40
     - 2.45
     - 2.36
     - 2.42
     - 162
     - 161
   * - sf_85c_1v08
     - 2.37
     - 2.42
     - 2.36
     - 2.43
     - 160
     - 159
   * - tt_85c_1v08
     - 2.36
     - 2.40
     - 2.36
     - 2.43
     - 159
     - 157
   * - ff_85c_1v08
     - 2.37
     - 2.41
     - 2.36
     - 2.43
     - 160
     - 157

The ugbw row holds at all fifteen 85 °C corners, with 161 MHz at
``ss_85c_1v08`` and 155 MHz at ``ff_85c_1v32``, the worst of all 45 corners in
the earlier run. In the datasheet run the worst is 151.5 MHz at
``tt_85c_1v08``, where the design before the refresh reference ``vbr`` read
156.6 MHz. At ``tt_27c_1v20`` the ac bench's ugbw fell from 183.1 MHz to
176.9 MHz with ``vbr``, while the devices deck measures 2.38 pF at the
outputs against 2.42 pF before and gm1 at 2.73 mS against 2.74 mS. We ran
the ac bench and the devices deck of the design before ``vbr`` in a
temporary worktree of its commit. So the fall does not come from the capacitance that the deck
measures at 10 MHz, and we have not traced it.
The sizing's gm1 lies 2 % under the schematic's, its Ceff 2 % to 3 % under the
measured output capacitance, and the simulated ugbw within 1 % of
gm1 / (2 pi C) of the schematic. The auxiliary amplifier of the NMOS cascodes
holds their gates 18 mV to 19 mV under ``vgn_ref``, so X sits at 0.32 V to
0.34 V against the sizing's 0.29 V to 0.30 V, and M1 keeps 15 mV to 19 mV
above Vdsat. The gain at these corners is 64.1 dB to 65.4 dB against the 60 dB
row. Against the runs before the damping branch and the narrower input of the
X amplifier, ugbw is about 2 MHz lower and the gain about 0.5 dB lower at these
corners.

In the first schematic the output mirror of that amplifier had as many fingers
as its diode and carried about 27 % more, and the CMFB could absorb the excess
only by holding the gates about 0.16 V under ``vgn_ref``. X then sat at 0.21 V
to 0.23 V, M1 worked 85 mV to 88 mV below Vdsat, in triode, and the ugbw fell
to 128 MHz and the gain to 55.4 dB at ``ss_85c_1v08``. The sizing note,
"Sizing of the telescopic cascode OTA" (section Bias and references), gives
the change.

R13, the helper behind 1 TΩ
~~~~~~~~~~~~~~~~~~~~~~~~~~~

We ran ``signoff sim tests/cases/telescopic_ota_review.toml dead_helper
--corner ff_85c_1v32 --schematic``, the op bench with the helper behind
1 TΩ, outside CI, and repeated it on the design with the damped reference loop
with the same figures.

.. list-table:: op at ff_85c_1v32 with the helper behind 1 MΩ and 1 TΩ
   :header-rows: 1

   * - figure
     - 1 MΩ
     - 1 TΩ
   * - drop across the helper's resistor
     - 0.12 mV
     - 611 mV
   * - current of each PMOS source on ``cmfb`` (M5, M6)
     - 49.5 µA
     - 14.3 µA
   * - output common mode
     - 0.600 V
     - 0.071 V
   * - supply current
     - 289.9 µA
     - 221.3 µA

Gate leakage lifts ``cmfb`` to 1.02 V, 0.10 V above ``vbp``, so the sources on
``cmfb`` lose 71 % of their current and the outputs fall to 0.07 V. The
operating point is dead, and the helper_drop_mv row, at 611 mV against 1 mV,
shows it. With 1 MΩ the drop is at most 0.176 mV at every corner. The 1 MΩ
figures come from the devices run at ``ff_85c_1v32`` under R3, which uses the
op bench's circuit.

R15, cascode gates at ss_m40c_1v08
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We ran ``signoff sim tests/cases/telescopic_ota_review.toml devices --corner
ss_m40c_1v08 --schematic`` on the design with the damped reference loop.

.. list-table:: Cascode gates and M1 at ss_m40c_1v08
   :header-rows: 1

   * - figure
     - value
   * - NMOS cascode gates ``vgn_p``, ``vgn_n``
     - 0.824 V, with ``vgn_ref`` at 0.840 V
   * - PMOS cascode gates ``vgp_p``, ``vgp_n``
     - 0.300 V, with ``vpc_ref`` at 0.260 V
   * - X and Y
     - 0.319 V and 0.930 V
   * - tail node
     - 0.166 V
   * - M1 Vds - Vdsat
     - 59 mV
   * - margin of the amplifier's PMOS load AN7 at the NMOS gate
     - 148 mV

The NMOS cascode gate sits inside the range of its auxiliary amplifier, with
148 mV left across the PMOS load, so the case of R15 does not occur with the
0.3 µm cascode. The gate follows ``vgn_ref`` within 16 mV, which leaves M1
59 mV above Vdsat, and the gain is 69.2 dB at this corner (ac in the
earlier run). The sizing predicts the PMOS cascode gates 46 mV above
``vpc_ref`` here, and the schematic puts them 40 mV above.

R3, boost loops against the loop crossover at ff_m40c_1v32
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We ran ``signoff sim signoff/telescopic_ota.toml loop --corner ff_m40c_1v32
--schematic`` and the same with the boost bench, on the design with the damped
reference loop and the X amplifier's single input finger. The boost bench gives the
unity-gain frequency of each auxiliary amplifier as the crossover of its
differential boost loop, read by the loop probe at the gate jumpers.

.. list-table:: Crossovers at ff_m40c_1v32
   :header-rows: 1

   * - loop
     - crossover (MHz)
   * - differential main loop (loop bench)
     - 156.8
   * - boost loop of the NMOS cascodes
     - 231.5
   * - boost loop of the PMOS cascodes
     - 280.9

Both auxiliary amplifiers are faster than the main loop, by 1.48 and 1.79
times, so the boost doublet lies above the closed-loop bandwidth at this
corner. The first run recorded here put the crossover of the NMOS
boost loop at 308.7 MHz. The section Loop and boost margins below gives what
the narrower X-amplifier input did to it.

The reference loop
~~~~~~~~~~~~~~~~~~

The bias makes ``vbn`` with the follower MBF from ``iref``, and the tail
reference MB1 answers through its cascode MB2 at ``iref``. That is a loop with
an integrator at ``iref`` and a slow pole at ``vbn``, which carries the 0.85 pF
gate of the tail. We broke it at the gate of MBF with the loop probe of the
loop bench, in a copy of the op bench with the probe placed inside a copy of
the schematic. Those runs, and the kick below, were made outside the
repository and are not kept as review decks.

.. list-table:: Margin of the reference loop, probed at the gate of MBF
   :header-rows: 1

   * - corner
     - undamped
     - damped, 37.5 kΩ and 0.75 pF
   * - ``tt_27c_1v20``
     - -3.7° at 67 MHz
     - 63°
   * - ``ss_m40c_1v08``
     - -5.1° at 80 MHz
     - 61°
   * - ``ff_85c_1v32``
     - 2.8° at 55 MHz
     - 59°

Undamped, a current step of 2 µA for 5 ns into ``iref`` left an oscillation of
150 mV to 210 mV at ``iref`` and 50 mV to 80 mV at the outputs that had not
decayed 1 µs later, at ``tt_27c_1v20`` and ``ss_m40c_1v08``. The DC benches do
not see it, but every clocked run kicks the loop. The damping branch RB and CB
from ``iref`` to vss, written by the sizing code, puts a zero on the pole of
``vbn``. The sizing note, "Sizing of the telescopic OTA" (section Bias and
references), gives its values. We also tried 0.3 pF with 100 kΩ (32° to 48°),
0.6 pF with 47 kΩ (54° to 62°), a resistor of 50 kΩ between ``vbn`` and the
tail's gate with 0.15 pF to 0.3 pF on ``iref`` (45° to 56°), and ``iref``
joined to ``vbn`` without the follower, which is stable but leaves MB2 in
triode at ``ff_85c_1v32`` and draws 299 µA there.

Loop and boost margins
~~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/telescopic_ota.toml`` reads every margin at all 45
corners on the schematic. The table gives the worst corner of each row.

.. list-table:: Margins on the schematic
   :header-rows: 1

   * - row
     - worst
     - corner
     - limit
   * - phase_margin
     - 75.2°
     - ``ss_m40c_1v08``
     - 60°
   * - cm_phase_margin
     - 82.5°
     - ``ss_m40c_1v08``
     - 60°
   * - boost_phase_margin
     - 61.9°
     - ``ss_m40c_1v32``
     - 60°

With Cc of one unit instead of two, the CMFB margin falls from 90.3° at
``ff_27c_1v32`` to 82.5° at ``ss_m40c_1v08``. Before the reference loop was
damped, the CMFB margin was set by the run with the feedback network at every
corner, worst 38.7°. Through the feedback
capacitors the tail node follows the output common mode, and the gate-drain
capacitance of the tail couples it into the reference loop, whose pole pair
near 70 MHz cut a notch of about 20 dB into the CMFB loop gain. Now the run with
the network reads 111° or more and the run without it sets the row. The
damping also lifted the common-mode boost loop of the NMOS cascodes, from 54°
to 68° at ``tt_27c_1v20``, since the CMFB of that amplifier takes its tails
from ``vbn``. The differential boost loop of the NMOS cascodes sets
boost_phase_margin at every corner. With the input devices AN1 and AN2 at one
finger of 3 µm instead of two fingers of 2 µm, its crossover at
``ff_m40c_1v32`` falls from 250 MHz to 230 MHz and its margin there rises from
60.5° to 62.6°.

Start-up of the CMFB
~~~~~~~~~~~~~~~~~~~~

The cmfb bench holds the op bench's operating point with the helper, cuts the
helper off and runs the clocks at 100 MHz for 15 cycles twice, with ``cmfb``
started at 0 V and at vdd. It reads the output common mode and ``cmfb`` at
the last time point before phi2 starts to fall, and a start has settled when
both moved by at most 0.1 mV over the last cycle. With the refresh capacitors
on ``vbp`` neither start settled at any of the 45 corners, so cm_error and
cm_agree got no figure. This section and the next record how the start failed
and what it took. The design now refreshes from ``vbr`` (The refresh reference
vbr, below), and both starts settle at every corner.

The runs of this section are of the design before the changes of R7 and R14,
below. At ``tt_27c_1v20`` the start from 0 V puts the outputs at vdd. In the first
phase 1 the refresh capacitors, whose lower plates sat at ``cmfb``, are
switched onto ``vbp`` and carry about 0.2 pC onto a node that only the 2.5 µA
diode branch holds. ``vbp`` falls from 0.72 V to 0.39 V, MPR (gate on
``vbp``) lifts ``vcmi`` from 0.52 V to 1.12 V, the auxiliary amplifier pulls
the NMOS cascode gates to about 10 mV, and the main branch stops. ``cmfb``
then climbs through the whole run while the outputs stay near vdd. In the
sign-off run of that design it ends at 1.135 V, still moving 1.8 mV over the last
cycle. From vdd the outputs fall to 0 V and ``cmfb`` ends at 0.783 V, still
moving 2.6 mV a cycle. The start fails in the same way with the inputs on
10 MΩ and on 1 Ω,
so the bench's input bias is not the cause. The remedy is in the
circuit: the refresh capacitors need a reference that their charge cannot
move, such as a buffered ``vbp`` or a diode branch of their own, with the
replica of ``vcmi`` kept off it.

We tried a reference of the refresh capacitors' own on copies of the schematic
at ``tt_27c_1v20``, with the cmfb bench, the reference loop damped and Cc cut to
one unit, so that Cs is twice Cc. With an ideal copy of ``vbp`` on the
refresh switches both starts come off the rails within five cycles, but the
last cycle still moves cmfb by 0.13 mV to 0.19 mV, because ``vcmi`` and the
cascode gates recover from the start for ten cycles more. A copy of the
``vbp`` branch at 2.5 µA cannot take the charge. In the start from vdd the
charge on ``cmfb`` and the sense capacitors, about 0.5 pC, must leave through
that branch's sink, and the output common mode is still 0.2 V to 0.3 V low
after 15 cycles. A PMOS clamp from the copy to vss, gated by ``vpc_ref``, lets
the start from vdd reach 0.58 V, but then the start from 0 V stays at vdd for
eight cycles, because the cascode of the copy sources too little when the
capacitors pull it down. A copy at 10 µA or 20 µA still moves by 0.17 mV to
1.0 mV in the last cycle, which the current budget of 290 µA cannot carry. None of these
meets the 0.1 mV of the bench, so cm_error and cm_agree stay pending.

The start from vdd is a latch of the bias. ``vbp`` rises to 1.33 V, above
vdd, so MPR turns off and ``vcmi`` falls to 0.17 V. The sink's cascode MNC has
its gate on ``vcmi``, so it stops sinking and nothing pulls ``vbp`` back. The
start from 0 V is the same loop the other way round, with ``vbp`` at 0.3 V and
``vcmi`` at 1.15 V.

We then tried the remedies below on copies of the schematic, with the cmfb
bench writing the bias nodes as well. These runs, too, were made outside the
repository. Each cell gives how far ``cmfb`` or the common mode moved in the
last cycle of the start from 0 V and of the start from vdd, or "settles" where
both stayed within 0.1 mV. An ideal copy means a voltage-controlled source
that copies ``vbp`` onto the refresh switches.

.. list-table:: Last-cycle movement of each start (mV), 0 V and vdd
   :header-rows: 1

   * - change
     - ``tt_27c_1v20``
     - ``ss_m40c_1v08``
     - ``ff_85c_1v32``
   * - none
     - 1.8 and 2.6
     -
     -
   * - 3 pF from ``vbp`` to vdd
     - 11.8 and 2.5
     -
     -
   * - 3 pF from ``vcmi`` to vss
     - 5.2 and 21.3
     -
     -
   * - Cc of one unit, so that Cs is twice Cc
     - 337 and 2.8
     -
     -
   * - Cc of one unit, M5 and M6 on 11 of 44 fingers
     - 124 and 2.8
     -
     -
   * - Cc of one unit, ideal copy
     - settles and 0.20
     - 10.7 and 8.5
     - 0.22 and 0.27
   * - the same with 1.8 pF on ``vcmi``
     - settles and 0.19
     -
     -
   * - the same with MPR's gate on an ideal source
     - settles and 0.18
     -
     -
   * - Cc of one unit, ideal copy, switches 5 µm wide
     - settles and 0.19
     - 0.34 and 1.12
     - 0.21 and 0.27
   * - the same with all 44 fingers of M5 and M6 on ``cmfb``
     - settles and 0.60
     - 0.97 and 0.52
     - 0.13 and 0.50
   * - the same with 2.4 pF on ``vcmi`` and on ``vbp``, 1.2 pF on ``vgn_ref`` and on ``vpc_ref``
     - 0.29 and 0.17
     -
     -

A capacitor on ``vbp`` or ``vcmi`` alone makes the start worse. It shrinks the
kick of the refresh charge but slows the recovery by as much, because the
branches that hold these nodes carry 2.5 µA. With an ideal copy the loop
leaves both rails within five cycles at ``tt_27c_1v20``. At ``ss_m40c_1v08``
the common mode still crept by 10 mV a cycle while ``cmfb`` stood still,
because the 1 µm transmission gates, with 1.08 V on their gates, hardly
conduct near 0.55 V at -40 °C and Cs does not charge within phase 1. Switches
of 5 µm remove most of that. What moves in the last cycle after that is the
bias network recovering from the start. ``vbn`` recovers through the damped
reference loop, ``vgn_ref`` and ``vcmi`` follow ``vbp`` through MPN and MPR,
which feed RX (139 kΩ) and RT (72 kΩ), and Y and the gates of the PMOS cascodes
follow the common-mode loop of their auxiliary amplifier. Decoupling all four
bias nodes still left 0.17 mV to 0.29 mV. A start within 15 cycles therefore
needs a refresh reference that takes the charge of the start, about 0.5 pC,
within the 290 µA budget, and a bias network that the start does not kick. We
have found neither yet.

The start-up device of the third version in R7 and R14, below, takes the
bias out of the latch, but not in time. With it, at ``tt_27c_1v20``, the start
from 0 V still holds the outputs at vdd until the fourteenth cycle. In the
start from vdd ``vbp`` comes back within four cycles, but ``vcmi`` then
overshoots to 1.1 V and the outputs cross from 0 V to vdd, so ``cmfb`` still
moves by 11.5 mV and 34.5 mV in the last cycle of the two starts.

During the transients the bench biases the inputs through 1 kΩ rather than
the op bench's 10 MΩ. On 10 MΩ alone the input common mode floats for
microseconds, and at ``ss_m40c_1v08`` a run from the helper's point grows
into an oscillation of about ±25 mV at the inputs and ±50 mV at the output
common mode within 40 cycles, which the same run with held inputs does not
show. Any bench that
runs the clocks, such as the clocked start of the yield bench, should hold
its inputs the same way.

What a start within 15 cycles costs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We made a second round of start-up runs to find what the start needs and
what it costs. Each run is the cmfb bench deck on a copy of the schematic as
it stood before the changes of R7 and R14 below, outside the repository, with
the phase-2 readings of ``russet.measure.clocked``. Each
cell gives the larger movement of the common mode or of ``cmfb`` over the last
cycle, for the start from 0 V and then from vdd. All runs have Cc of one unit,
Cs of two and switches 10 µm wide. An ideal source is a voltage-controlled
source that copies ``vbp`` onto the refresh switches.

.. list-table:: Last-cycle movement of each start (mV), 0 V and vdd
   :header-rows: 1

   * - change
     - ``tt_27c_1v20``
     - ``ss_m40c_1v08``
     - ``ff_85c_1v32``
   * - ideal source
     - 0.02 and 0.20
     -
     - 0.50 and 0.27
   * - ideal source, ``vbn`` held by 1 µF
     - 0.07 and 0.00
     -
     - 0.10 and 0.01
   * - ideal source, MBS 6 µm wide instead of 2 µm
     - 0.02 and 0.02
     - 0.01 and 0.02
     - 0.03 and 0.03
   * - MBS 6 µm, refresh from ``vbp`` itself
     - 68.0 and 13.3
     - 63.9 and 17.9
     - 9.4 and 11.8
   * - MBS 6 µm, a class-A source of 6 µA and 1 pF in place of the ideal one
     - 48.7 and 5.4
     - 27.8 and 10.5
     - 43.8 and 3.0
   * - the same with 12 µA
     - 2.2 and 0.12
     - 0.69 and 0.42
     - 15.0 and 0.09

The slow part of the start is ``vbn``. The tail's gate holds about 1.6 pF, and
MBF drives it with the 1.1 µA that MBS draws, so every step of the tail node
couples into ``vbn`` through the tail's Cgd and takes tens of cycles to leave.
Holding ``vbn`` removes the drift of ``vcmi`` and of the other references as
well. A wider MBS does the same for about 2.2 µA. It moves the pole of ``vbn``
that the damping of the reference loop sits on, so that damping would have to
be set again.

The refresh source must then be strong both ways. The start from vdd pushes it
up and the start from 0 V pulls it down, by about 0.1 V in the first phase 1,
and in the cycles that follow it must recover within a phase. A class-A
source needs more than 12 µA for that.

A class-AB source does it with less. We drew a refresh node of its own, held by
a PMOS diode from vdd (about 5 µA) and a PMOS pull-down whose gate is held by
a small replica from ``vbp``, with 0.5 pF from the node to vdd. With MBS at
6 µm both starts settle at 44 of the 45 corners (the start from vdd at
``ss_m40c_1v08`` still moves 0.14 mV). At 2.5 µA in the class-AB node
the starts move 2.4 mV to 4.0 mV in the last cycle. A variant that also
halved the current of the three reference branches (MPN, MPD and MPR), to pay
for the node, moved by 0.11 mV to 0.53 mV at four corners.

That design does not fit the rows around it. At ``ff_85c_1v32`` it draws
301.4 µA. With the helper on the new refresh node, the operating points lie
between 30 mV below and 24 mV above ``vcm``. The clocked common mode lies up
to 45 mV from ``vcm`` and up to 15 mV from the operating point, at the corners
where the start settles. Two effects set these numbers.

* The diode of the refresh node works at its own Vds, about 0.45 V, while
  MPB and the sources work at 0.15 V to 0.3 V. In that design the node sits
  23 mV above ``vbp`` at ``ss_m40c_1v08`` and 7 mV above it at
  ``ff_85c_1v32``. With an exact copy of the ``vbp`` sink under the same
  diode it still sits 12.5 mV above at the one corner and 3.6 mV below at the
  other.
* In the clocked loop each bottom plate of Cs carries its parasitic
  capacitance between ``cmfb`` and the refresh node. This moves the settled
  common mode from the operating point by a sixth to two fifths of the
  difference between ``cmfb`` and the refresh node. With that difference at
  30 mV, the clocked common mode at ``ss_m40c_1v08`` lies 12 mV from the
  operating point.

The operating point itself can come much closer to ``vcm``, and the design
now does (R7 and R14, below). At this point a refresh source that stays within
a few millivolts of ``vbp`` through the clocks, and that is strong enough for
the start, was still missing.

A start from both rails that settles within 15 cycles at every corner
therefore needed about 7 µA more, about 2 µA for ``vbn`` and about 5 µA for the
refresh node. With the changes of R7 and R14 alone the starts still failed. At
``tt_27c_1v20`` the sign-off run of that design had the start from 0 V move
``cmfb`` by 197 mV over its last cycle and the start from vdd by 22.1 mV. The
next section gives the refresh source that the design now has.

On a copy of the present schematic, with the changes of R7 and R14, MBS at
6 µm, Cc of one unit, switches of 10 µm and the ideal source, both starts
settle at all 45 corners. The settled common mode then lies at most 6.9 mV
from ``vcm``, but up to 5.5 mV from the operating point, at ``fs_m40c_1v32``,
over the 2 mV of cm_agree. So the switches, too, must be sized again once the
refresh source exists.

The refresh reference vbr
~~~~~~~~~~~~~~~~~~~~~~~~~

The design now charges the refresh capacitors from ``vbr``, the drain of three
copies of the ``vbp`` branch, and not from ``vbp``. The sizing note, "Sizing of
the telescopic cascode OTA" (section The refresh reference of the CMFB), gives
the circuit. In short, each copy repeats MPB, MPCP, MPCN, MNC and MNB, the
sinks of the copies have their own gate ``vbg``, which the switch SRN resets to
``vbn`` in phase 2 and the capacitor CQ couples to ``vbr``, MBS is 6 µm wide,
Cc is one unit against two of Cs, and the switches of phase 1 are two fingers
of 8 µm and those of phase 2 one finger of 6 µm.

We found these sizes with the cmfb bench deck on copies of the schematic,
outside the repository, and read each start with the phase-2 readings of
``russet.measure.clocked``. The first table starts from the present schematic with MBS
at 6 µm, Cc of one unit and switches of 10 µm, and changes only the refresh
source. Each cell gives the largest movement over the last cycle at each
corner, of the common mode or of ``cmfb``, over both starts. A start settles
when it moves by at most 0.1 mV. These runs still had ngspice's default
reltol and the old reading inside the fall of phi2, which the next paragraphs
change.

.. list-table:: Refresh sources, last-cycle movement (mV)
   :header-rows: 1

   * - refresh source
     - ``tt_27c_1v20``
     - ``ss_m40c_1v08``
     - ``ff_85c_1v32``
   * - ideal copy of ``vbp``
     - 0.020
     - 0.022
     - 0.033
   * - one copy, sink on ``vbn``
     - 20.8
     - 24.1
     - 38.9
   * - one copy, sink gate coupled by one unit
     - 14.3
     - 14.7
     - 14.8
   * - two copies, sink gate coupled by two units
     - 0.32
     - 1.25
     - 0.22
   * - three copies, coupled by two units
     - 0.033
     - 0.18
     - 0.10
   * - four copies, coupled by two units
     - 0.037
     - 0.070
     - 0.084
   * - three copies, the sink gate reset from an ideal copy of ``vbn``
     - 0.031
     - 0.19
     - 0.043
   * - three copies, the sink gate on 200 kΩ to ``vbn`` instead of the switch
     - 3.97
     - 3.41
     - 4.55
   * - three copies, MBS back at 2 µm
     - 0.28
     - 0.33
     - 1.59

A copy on a single device two or three times as wide put ``vbr`` 31 mV under
``vbp`` at ``tt_27c_1v20``, because the narrow fingers of the ``vbp`` branch
have another threshold, so each copy is separate instances of the same
devices. A copy whose sink sits on ``vbn`` is class A, and it returns a kick
that lifts ``vbr`` only with its own current. With the sink gate coupled to
``vbr`` the sinks pull harder while the kick lasts. Each reset of that gate
still puts its charge into ``vbn``, which the run with an ideal copy of
``vbn`` shows at ``ff_85c_1v32``, and MBS at 6 µm is what lets ``vbn`` take
it. Four copies settle at these corners but draw 299.4 µA at
``ff_85c_1v32``, so the design has three, which draw 296.8 µA there.

Two things in the bench itself mattered at this level. At ngspice's default
reltol of 1e-3 the reading at ``ff_m40c_1v32`` stepped between -0.27 mV and
+0.07 mV from one cycle to the next while the circuit stood still, and with
1e-4 it moved by 0.039 mV. The cmfb bench and the clocked start of the yield
bench therefore run their transients with reltol at 1e-4. The bench also read
each cycle where phi2 had fallen to 90 % of vdd, inside the edge, where the
switches already move charge and the reading depends on where the simulator
put its time points. It now reads the last time point before phi2 leaves its
top. With reltol at 1e-4 and the old reading, three corners moved by 0.115 mV
to 0.126 mV in the last cycle on the design with switches of 12 µm, and with
the new reading none moved by more than 0.094 mV.

The second table sizes the switches with three copies, on all 45 corners, with
both changes to the bench. The worst movement is the largest over the 45
corners and both starts, and cm_agree is the difference between the settled
common mode and the op bench's.

.. list-table:: Switches of the refresh capacitors, three copies, 45 corners
   :header-rows: 1

   * - phase 1, phase 2
     - worst movement (mV)
     - worst cm_error (mV)
     - worst cm_agree (mV)
     - corners within 2 mV
   * - 10 µm, 6 µm, one finger each
     - 0.099 at ``ss_m40c_1v08``
     - 2.3
     - 4.8
     - 35
   * - two fingers of 6 µm, 6 µm
     - 0.132 at ``ss_m40c_1v08``
     - 7.0
     - 10.2
     - 2
   * - two fingers of 8 µm, 6 µm
     - 0.077 at ``sf_85c_1v08``
     - 10.1
     - 13.5
     - 12
   * - phase 1 on the plate to ``vcm``: NMOS 8 µm, PMOS three fingers of 8 µm
     - 0.086 at ``sf_85c_1v08``
     - 14.4
     - 11.9
     - 14
   * - the same with NMOS 4 µm, PMOS two fingers of 8 µm
     - 0.196 at ``ss_m40c_1v08``
     - 16.3
     - 13.8
     - 12
   * - phase 1 on the plate to ``vbr``: NMOS two fingers of 8 µm, PMOS 6 µm
     - 0.130 at ``ss_m40c_1v08``
     - 40.7
     - 37.7
     - 0

The design takes two fingers of 8 µm, the row that leaves the most room to
the 0.1 mV of the bench. Single fingers of 10 µm agree better with the op
bench, within 2 mV at 35 corners, but they leave ``ss_m40c_1v08``, where the
transmission gates barely conduct near 0.55 V, within 1 % of not settling.
cm_error and cm_agree get a figure only where both starts settle, so we took
the margin for the start over the better agreement. The wide
switches inject more charge into Cs when phase 1 ends, most at 1.32 V, where
the NMOS devices of the gates carry the most channel charge, and the helper
of the op bench does not model that charge. In ``signoff run
signoff/telescopic_ota.toml`` (the datasheet run) both starts now settle at
all 45 corners. cm_error is at most 10.1 mV, at ``ff_85c_1v32``, against the
20 mV row, and cm_agree misses our own 2 mV at 33 of the 45 corners, worst
13.5 mV at ``ff_85c_1v32``. That row stays in ``signoff/pending`` with this
account.

R7 and R14, steady state of the CMFB
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The review deck ``tests/cases/ota_cmfb_steady.sp``, which ``make review``
writes from the cmfb bench, starts the clocks at the helper's operating
point instead of a rail, so it reads the steady state of the switched-capacitor
loop without the start. We ran ``signoff sim
tests/cases/telescopic_ota_review.toml cmfb_steady --corner CORNER
--schematic`` at the three corners below. The helper's current is the gate
leakage on ``cmfb``. The first three columns of figures are of the present
design with the refresh reference ``vbr``. The last column gives the
difference on the design before it, whose refresh capacitors took their
charge from ``vbp`` through switches of 1 µm and had Cc of two units.

.. list-table:: Output common mode from vcm, op bench and clocked steady state
   :header-rows: 1

   * - corner
     - gate leakage (pA)
     - op (mV)
     - clocked (mV)
     - difference (mV)
     - difference before ``vbr`` (mV)
   * - ss_m40c_1v08
     - 20.6
     - -2.50
     - -2.27
     - 0.23
     - 0.90
   * - tt_27c_1v20
     - 26.8
     - 0.49
     - -3.69
     - 4.18
     - 0.20
   * - ff_85c_1v32
     - 117.0
     - 3.40
     - -9.93
     - 13.33
     - 0.08

With the narrow switches of the design before ``vbr`` the helper's assumption
held within the 2 mV of cm_agree at all three corners. With the switches that
the start needs it holds only at ``ss_m40c_1v08``, where the gates carry the
least channel charge. At ``ff_85c_1v32`` the clocked common mode lies 13.3 mV
under the operating point. With ``vbp`` and ``vbr`` both held by ideal
sources at their operating points it still lies 6.8 mV under it, so about
half of the difference comes from the level of ``vbr`` under the clocks and
the rest from the charge that the switches inject into the refresh
capacitors. The helper of the op bench models neither. The DC error of the
bias that op and the clocked loop share is small. In ``signoff run
signoff/telescopic_ota.toml`` the op bench puts the common mode between
-2.6 mV at ``ss_27c_1v08`` and 3.4 mV at ``ff_85c_1v32``, against the
sizing's 5.6 mV at ``ss_85c_1v08``. With the old ``vbp`` branch the op
bench put the error above the 20 mV row at three corners at 85 °C and
1.32 V, worst 20.3 mV at ``sf_85c_1v32``.

We traced the error of the old branch on copies of the schematic. Most of it
came from the sink of the ``vbp`` branch. Its cascode MNC, a 10 µm finger, ran
at a third of the pair's current density, so the unit sink MNB stood at 0.23 V
where the tail stood at 0.18 V at ``tt_27c_1v20`` and drew more than its
share, while the sizing took MNB at the Vds of the tail reference. The rest
came from Y. The cascode replica MPC had its gate on ``vpc_ref``, while the
auxiliary amplifier of the PMOS cascodes held the cascode gates 28 mV under it
at ``tt_27c_1v20`` and 88 mV under it at ``ff_85c_1v32``, so M5 worked at
38 mV and 94 mV more Vsd than MPB.

We tried four versions through the sizing code, each with MNC at the pair's
density (3.65 µm for 2.5 µA), MNB modelled at the tail's Vds, and X set at
0.31 V rather than 0.30 V, because the sink then draws less, ``vbp`` rises by
about 6 mV and ``vgn_ref`` falls with it, and the sizing would otherwise leave
the pair under 0.1 V of Vds at 85 °C and 1.08 V. The op bench's error is the
worst over the 45 corners.

.. list-table:: Versions of the ``vbp`` branch against R7
   :header-rows: 1

   * - version
     - op bench's error
     - what broke
   * - MNC at the pair's density
     - 7.8 mV at ``ff_85c_1v32``
     - the op point at ``fs_m40c_1v08`` rests in the second state of the bias
       (Start-up of the CMFB), with 485 µA drawn
   * - the same, with MPC split into two halves of 0.5 µm whose gates sit on
       the two PMOS cascode gates
     - 3.0 mV at ``ff_85c_1v32``
     - the op point rests in that state at ``tt_m40c_1v08`` and
       ``fs_85c_1v08``, 449 µA drawn
   * - MNC at the pair's density, with a start-up device (1 µm by 0.5 µm,
       from ``vbp`` to the tail reference, gate on ``vbn``)
     - 8.7 mV at ``ff_85c_1v32``
     - the loop bench's operating point does not converge at
       ``ss_m40c_1v08`` and ``fs_m40c_1v08``
   * - the second version, with the start-up follower MSU (0.5 µm by 1 µm,
       from vdd to ``vcmi``, gate on ``iref``)
     - 3.1 mV at ``ff_85c_1v32``
     - nothing

With the start-up device of the third version every op point is right, but
the swing falls to 0.510 Vpp at ``fs_85c_1v08`` and the offset sigma rises to
1.96 mV. Its clocked loop, started at the helper's point, settles 6.9 mV,
2.6 mV and 8.9 mV from ``vcm`` at the three corners of the table above.

The design takes the fourth version. In the second state of the bias MB2
lets the reference current lift ``iref`` towards vdd, and MSU then lifts
``vcmi``. In operation ``iref`` lies 0.11 V below to 0.15 V above ``vcmi`` in
the sizing, which holds it to at most 0.25 V, so MSU stays off. In ``signoff run
signoff/telescopic_ota.toml`` every bench's operating point converges, every
row that held before still holds, and the swing bench now gives a figure at
``ss_27c_1v32``, where the old bias rested in its second state. The swing's
worst is 0.535 Vpp at ``fs_85c_1v08``, the offset sigma 1.99 mV and the
current 287.4 µA at ``ff_85c_1v32``. The loop bench's operating point at
``ss_m40c_1v08``, ``ss_27c_1v08``, ``ss_85c_1v08`` and ``tt_m40c_1v08`` now
converges only through ngspice's transient fallback, which signoff notes, while
the old branch converged there directly (loop bench at ``ss_m40c_1v08``). The
figures there agree with the other benches. The helper's drop is 0.02 mV to
0.05 mV, and the common mode of the bare run at ``ss_m40c_1v08``, 0.5775 V, is
that of the op bench.

For R14 we doubled the clock period at ``ff_85c_1v32`` with ``--at
clock_s=10n,20n``. Doubling T also halves the charge that the refresh
capacitors carry into their reference each period, 2 Cs (``cmfb`` - ``vbr``)
/ T, which moves the common mode by more than the leakage does. The runs with
``--at hold_vbp=1`` therefore hold ``vbp`` and ``vbr`` with ideal sources at
their operating points. The review deck reaches ``vbr`` inside the instance
as ``xota.vbr``, which works on the schematic only. To check the formula at a
level the transient resolves, the runs with ``--at planted_a=150n --at
helper_ohm=1k`` draw a further 150 nA from ``cmfb``.

.. list-table:: Change of the clocked common mode from 10 ns to 20 ns at ff_85c_1v32
   :header-rows: 1

   * - case
     - I T / (2 Cs) at 10 ns (mV)
     - change (mV)
   * - 150 nA planted, ``vbp`` and ``vbr`` held
     - 5.03
     - 5.32
   * - gate leakage alone, ``vbp`` and ``vbr`` held
     - 0.004
     - 0.43
   * - gate leakage alone, both free
     - 0.004
     - -0.19

The planted current confirms I T / (2 Cs) within 6 %, so the loop returns the
charge as finding R14 assumes. With the gate leakage alone the change is now
0.43 mV with both references held, a hundred times the leakage term, and
-0.19 mV with both free. Some other part of the steady state moves with the
period, and we have not traced which. On the design before ``vbr``, with
switches of 1 µm, the change was 0.02 mV held and -0.08 mV free, and the run
bounded the leakage shift at 0.05 mV, 400 times below the review's 18 mV to
40 mV and consistent with the sizing's 8 µV. The simulated leakage of 117 pA
is half of the sizing's 236 pA. ``tests/test_clocked_benches.py`` runs these
cases and the three corners of the table above, and lists the bound of
0.05 mV and the agreement at ``tt_27c_1v20`` and ``ff_85c_1v32`` as misses.

Settling
~~~~~~~~

The settle bench closes the OTA with Cs = Cf = 0.5 pF per side, the feedback
factor Cf / (Cs + Cf + Cin) of the MDAC's gain of two, and holds phase 2 with
the helper. A step on the far plates of Cs moves the output from -0.25 V to
+0.25 V, which keeps each output within 0.125 V of ``vcm``. The settling time
runs from that step until the output stays within 0.1 % of the step, and the
last 5 ns of the run must lie within that band. In ``signoff run
signoff/telescopic_ota.toml`` (the datasheet run) it takes 14.7 ns to 19.2 ns
and holds the stretch row of 20 ns at all 45 corners, worst at
``fs_85c_1v08``. At ``tt_27c_1v20`` it takes 17.1 ns against the sizing's
17.2 ns. In the run before the refresh reference ``vbr`` it took up to
25.9 ns and missed the row at 16 corners, with a tail of about 1 mV that
remained 22 ns after the step at the slow corners, long after the main pole
had settled. Before the reference loop was damped the worst was 29.6 ns at 23
corners. The present design changes the settle bench in two ways. The outputs
carry one unit of Cc less, and MBS at 6 µm drives ``vbn`` with three times the
current, so the tail recovers faster from the step. We have not run the two
apart, so which of them removed the tail is not known.

R1, the lower stack at balance and at the swing edges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We ran ``signoff sim tests/cases/telescopic_ota_review.toml edges --corner
tt_27c_1v20,tt_85c_1v20,ff_85c_1v08,fs_85c_1v32,ss_m40c_1v08 --schematic``
on the design with the damped reference loop. The edges deck finds, with a
fine sweep, the inputs that give -0.25 V, 0 V and +0.25 V of differential
output, and prints Vds - Vdsat of the tail and of M1 to M4 at each of the
three points. The table gives the least of the three, and for the NMOS
cascodes also the figure at balance.

.. list-table:: Least Vds - Vdsat over balance and ±0.25 V of differential output (mV)
   :header-rows: 1

   * - corner
     - tail M11
     - M1, M2
     - M3, M4 at balance
     - M3, M4 at ±0.25 V
   * - tt_27c_1v20
     - 56.4
     - 39.4
     - 105.9
     - -22.2
   * - tt_85c_1v20
     - 38.7
     - 17.4
     - 86.3
     - -42.0
   * - ff_85c_1v08
     - 40.1
     - 12.6
     - 85.1
     - -43.2
   * - fs_85c_1v32
     - 45.3
     - 18.9
     - 78.3
     - -49.9
   * - ss_m40c_1v08
     - 71.7
     - 57.5
     - 141.6
     - 13.5

The pair and the tail now work in saturation at every corner, since the
output mirrors of the auxiliary amplifiers were resized and X sits at about
0.32 V (see R9). They still keep less than the finding's 50 mV at the 85 °C
corners and at ``tt_27c_1v20``, and the tail and M1 move by less than 3 mV
between balance and the edges. The margin that the swing costs now shows in
the NMOS cascodes. At ±0.25 V the cascode on the falling side loses about
128 mV against balance and ends below Vdsat at four of the five corners,
worst at ``fs_85c_1v32``. The boost holds the gain there all the same. At
the 85 °C, 1.08 V corners, ``ff_85c_1v08`` among them, the swing bench reads
60.7 dB to 61.3 dB at ±0.25 V (R2 below), so the swing row holds there
although no device of the lower stack keeps 50 mV at the edges.

R2, swing at 1.08 V
~~~~~~~~~~~~~~~~~~~

The swing bench sweeps the differential input finely across the output range
around balance and writes the sweep. Its post script ``russet.measure.swing`` takes
the gain of each step and walks out from balance on both sides to the first
step under 60 dB. The weaker side sets the span. The figures below come from
the earlier run, which gave no figure at ``ss_27c_1v32``. In the datasheet run
the swing bench gives a figure at every corner, at least 0.535 Vpp at
``fs_85c_1v08``.

.. list-table:: swing_vpp at the fifteen 1.08 V corners (Vpp)
   :header-rows: 1

   * - process
     - -40 °C
     - 27 °C
     - 85 °C
   * - tt
     - 0.776
     - 0.670
     - 0.538
   * - ss
     - 0.793
     - 0.682
     - 0.546
   * - ff
     - 0.760
     - 0.657
     - 0.529
   * - sf
     - 0.791
     - 0.686
     - 0.557
   * - fs
     - 0.766
     - 0.661
     - 0.528

The row of 0.5 Vpp holds at all fifteen, with the least margin at 85 °C,
where the gain at ±0.25 V is 60.7 dB to 61.3 dB. At ``tt_27c_1v08`` the bench
reads 64.53 dB at ±0.25 V, where the sizing's harmonic-mean formula predicts
64.5 dB, and the swing there, 0.670 Vpp, agrees with the sizing's 0.66 Vpp.
Before the output mirrors of the auxiliary amplifiers were resized, the gain
at balance was already under 60 dB at every 85 °C corner and the swing there
was 0.

In the same run the swing bench gave no figure at ``ss_27c_1v32``, a corner at
1.32 V, which voids the swing row and its helper_drop row for the whole run.
Its DC operating point there is a dead one, with 161.6 mV across the helper's
resistor and no differential output over the sweep, while op, ac, loop, boost
and settle at the same corner read normal figures (0.02 mV across the
helper). The other 29 runs at 1.2 V and 1.32 V give 0.570 Vpp to 0.798 Vpp.
In the datasheet run, with the start-up follower MSU (R7 and R14), the bench
reads a normal operating point there, 0.02 mV across the helper, and a swing
of 0.715 Vpp.

R6, the undersized cascode
~~~~~~~~~~~~~~~~~~~~~~~~~~

``tests/faults/undersized_cascode.patch`` makes the netlist writer draw M7 and
M8 with fingers of 1.25 µm instead of 10 µm, 3.75 µm in all instead of 30 µm,
and leaves the bias replica alone. We applied it to a copy of the project
(``patch -p1`` and ``make schematics``) and there ran ``signoff sim
tests/cases/telescopic_ota_review.toml devices --corner CORNERS --schematic``
at the 30 corners at 1.08 V and 1.32 V. The dc_gain figures come from the
fault run of the earlier run, which plants the same patch and
runs ac at all 45 corners.

.. list-table:: Under the patch, Vds - Vdsat at balance (mV), Y and dc_gain
   :header-rows: 1

   * - corners
     - M7
     - M5
     - Y below vdd (mV)
     - dc_gain (dB)
   * - the fifteen 1.08 V corners
     - 248 to 704
     - -434 to -140
     - 16 to 55
     - -10.4 to 51.3
   * - fourteen 1.32 V corners
     - 352 to 546
     - -190 to -51
     - 44 to 102
     - 49.5 to 63.4

The run does not show what the finding expects. The narrow cascode needs a
larger Vsg for the same current, but the auxiliary amplifier of the PMOS
cascodes keeps their gates within 45 mV of ``vpc_ref``, at 0.30 V to 0.40 V
at 1.08 V. Y therefore rises towards vdd, the sources M5 and M6 lose their
Vds and work 140 mV to 434 mV below Vdsat at 1.08 V, and the helper can no
longer hold the output common mode, which falls to 0.12 V to 0.49 V. M7
itself keeps a wide margin at every corner, because its drain has fallen with
the outputs. The falling outputs also take the NMOS cascodes out of
saturation at 14 of the 1.08 V corners, and the pair at nine of them. dc_gain
falls under 60 dB at all fifteen 1.08 V corners and at 13 of the 15 at
1.32 V, and the ac bench finds no unity-gain crossing at three of the 45
corners. The patch thus fails its row at every supply rather than at 1.08 V
only, through the sources rather than the cascode. Since the clean schematic
now meets dc_gain at all 45 corners, the fault counts in the sign-off.

At ``sf_27c_1v32`` the devices deck under the patch converged to an operating
point with 1.78 mA from vdd, X at 0 V and every core branch off, which is not
a state the circuit can reach from its bias. We left that corner out of the
table. The ac bench of the fault run reads a gain there like that of its
neighbours.

R8, time of the whole sign-off
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We ran ``taskset -c 0,1 signoff run signoff/telescopic_ota.toml`` on the two
cores 0 and 1, with nothing else of ours on them, on the present design. This
is the datasheet run. It took 914 s, 15 min 14 s. ``make build`` ran just
before it and takes about 3 s on its own. signoff reports the time of each
check, and we took each bench's share from the times of its run folders, from
the first deck written to the last log. The benches follow one another with
small overlaps, so their shares add up to 884 s against the 858 s of the spec
check.

.. list-table:: Wall time of the sign-off run on two cores
   :header-rows: 1

   * - part
     - runs
     - wall time (s)
   * - op
     - 45
     - 13.8
   * - ac
     - 45
     - 57.4
   * - loop
     - 45
     - 236.2
   * - boost
     - 45
     - 95.4
   * - swing
     - 45
     - 48.1
   * - offset
     - 40 samples
     - 46.9
   * - cmfb
     - 45
     - 120.8
   * - yield
     - 40 samples
     - 194.3
   * - settle
     - 45
     - 71.2
   * - spec, all benches
     -
     - 858
   * - faults, undersized_cascode
     - 45
     - 55
   * - whole run
     -
     - 914

The loop bench takes about a quarter of the run, because each of its 45 runs
probes the differential and the common-mode loop, the latter twice. The cmfb
bench and the clocked start of each yield sample now run their transients with
reltol at 1e-4 (The refresh reference vbr), which nearly doubles them against
the run before ``vbr``, where cmfb took 64.7 s and yield 126.2 s and the whole
run 702 s. The yield bench takes about 9.7 s per sample on one core. The same
run without extraction thus stays inside the 45 minutes of the finding, and
the time left for extraction at all corners in step 4 is about 30 minutes. On
the design before the fourth ``vbp`` branch the same command took 793 s.

CI also signs off the primitives. We ran ``make build && taskset -c 0,1
signoff run signoff/primitives.toml`` right after the earlier run, on the same two cores. It
took 250 s, 4 min 10 s, with the verdict SIGNOFF PASS. Its checks overlap, so
the times that signoff reports for them add up to more than the run. Of them,
the spec check took 224 s, nearly all of it in the 43 runs of the pair bench
(222 s), and lvs, drc and pex took 18 s, 23 s and 24 s on the eleven layouts.
The planted faults took 22 s. We did not repeat that run for the present
design, whose changes touch only the OTA. With it the two sign-offs take about
19 min 24 s on two cores. The benches of R18 below take the OTA's run to about
half of that.

R18, the benches at the extracted device count
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An extraction of the layout will hold one device per drawn finger, 359
devices where the schematic holds 117. ``make stand-in`` writes a stand-in of
that size into ``build/stand_in/``, the block and its probe variant with every
multi-finger device written as its single-finger devices, and
``tests/cases/telescopic_ota_stand_in.toml`` runs every bench on it. It has no
parasitic resistors or capacitors. Each of its fingers carries its own source
and drain junctions, so its ugbw lies 0.2 % under the schematic's at
``tt_27c_1v20``, which ``tests/test_stand_in.py`` checks with the ac bench.

**Where the time went.** We ran each bench once on the stand-in at
``tt_27c_1v20`` with ``signoff sim CONFIG BENCH --corner tt_27c_1v20
--schematic`` (offset and yield with ``--samples 2``), one bench at a time on
one core. Before the changes CONFIG was the configuration of main 51d6610
with its two cells pointed at the stand-in, and after them it is
``tests/cases/telescopic_ota_stand_in.toml``. We timed every analysis of each
deck with
``python -m russet.measure.profile RUN_FOLDER``, which runs the deck again
with ngspice's analysis time printed after each analysis. The table gives the
sums by kind of analysis for one corner or one sample, before and after the
changes below. The full tables are in the two files that the command wrote,
included at the end of this section.

.. list-table:: Time of the analyses of one run at tt_27c_1v20 on the stand-in, before and after (s)
   :header-rows: 1

   * - bench
     - DC sweeps
     - op
     - AC
     - transient
     - all analyses
     - ngspice in all
   * - op
     -
     - 5.49 and 0.02
     -
     -
     - 5.49 and 0.02
     - 6.37 and 1.18
   * - ac
     - 9.07 and 2.27
     - 5.90 and 0.02
     - 5.37 and 0.08
     -
     - 20.34 and 2.37
     - 21.17 and 3.53
   * - loop
     - 50.29 and 2.54
     - 11.82 and 0.02
     - 56.69 and 0.29
     -
     - 118.80 and 2.85
     - 120.32 and 4.33
   * - boost
     - 10.45 and 2.35
     - 4.34 and 0.02
     - 38.73 and 0.44
     -
     - 53.52 and 2.81
     - 54.27 and 4.09
   * - swing
     - 10.51 and 3.53
     -
     -
     -
     - 10.51 and 3.53
     - 11.24 and 5.85
   * - settle
     - 6.56 and 2.33
     - 1.34 and 0.02
     -
     - 2.59 and 1.22
     - 10.49 and 3.56
     - 11.21 and 4.78
   * - cmfb
     -
     - 1.51 and 0.02
     -
     - 19.91 and 14.18
     - 21.42 and 14.20
     - 22.68 and 16.50
   * - offset, sample 1
     - 11.81 and 3.27
     - 4.10 and 0.02
     -
     -
     - 15.91 and 3.29
     - 16.72 and 4.61
   * - yield, sample 1
     - 10.38 and 9.00
     - 0.67 and 0.02
     - 5.40 and 0.59
     - 7.61 and 9.89
     - 24.06 and 19.50
     - 24.81 and 23.38

Almost every operating point went through dynamic and true gmin stepping,
which failed on the stand-in, and then source stepping. That is why an ``op``
cost 4 s to 6 s, why each AC analysis of the loop and boost benches cost 5 s
to 10 s although its 80 frequency points take well under a second, and why the
first point of a DC sweep that starts with railed outputs cost several
seconds. The whole run of main 51d6610 on the schematic shows the same:
2194 operating points needed gmin stepping, 71 in 17 runs source stepping,
and 4 in 3 runs the transient fallback (``python -m
russet.measure.convergence build/signoff/telescopic_ota`` on that run).

**Operating points.** Four changes take the benches to their operating points
without source stepping or the transient fallback, at every corner and sample
on the schematic and in all but one run on the stand-in (Time, below).

- *Node sets from power-up.* ``make nodesets`` runs ``python -m
  russet.nodeset``, which powers the op bench's circuit up from 0 V at tt at
  1.08 V, 1.2 V and 1.32 V at 27 °C and at -40 °C and 85 °C at 1.2 V, waits
  until every net has settled, and writes ``benches/ota_nodeset.inc`` and
  ``benches/ota_probe_nodeset.inc`` with a ``.nodeset`` line for each of the
  51 nets of the block and of its ports that no source drives. Each value is
  a plane in vdd and in the parameter ``nodeset_temp``. Every deck sets that
  parameter to its own temperature and resets before its first analysis,
  since ngspice reads no temperature in a parameter expression. A node set of
  the nominal corner alone left every operating point at ``ss_m40c_1v08``,
  where the bias nets lie 100 mV to 220 mV away, to gmin stepping, and some
  to source stepping. The same runs with ``cmfb`` held at 0 V and at vdd, the
  helper cut off and the inputs on 1 kΩ give the node sets of the two starts
  of the clocked runs, which the cmfb and yield benches pick with the
  parameter ``nodeset_start`` before each start. Without them the operating
  points of the starts, far from balance, needed source stepping at 20 of the
  45 corners of the cmfb bench and in 7 samples of the yield bench on the
  stand-in.
- *A servo at balance.* At balance the open-loop gain of about 2700 makes the
  DC problem ill-conditioned. With a mismatch sample an ``op`` there failed
  gmin stepping and needed source stepping even from a good node set. Each bench's
  input drive now holds a servo, which feeds vod back to vid through a pole
  at 0.16 nHz. It leaves every AC and transient run untouched, since its
  loop gain at 1 Hz is 4e-7. The offset search runs it at a loop gain of
  tens, so that no sweep starts from railed outputs, and once the balance is
  found a gain of one holds it in every later operating point. The servo
  feeds back nothing where vod is zero, so each crossing of the search lies
  where it would without it. It is off for the clocked start of the yield
  bench, whose operating point holds ``cmfb`` at 0 V and would otherwise
  shift vid.
- *Searches from balance.* ``benches/offset_search.inc`` is now the one
  offset search of the ac, loop, boost, settle, offset and yield benches, in
  place of four copies with two different steps. It sweeps from next to zero
  outwards. The swing sweep reaches every point by a walk of a source added
  to vid, from a point at balance, so that no point needs a fresh operating
  point away from balance: its two coarse walks run outwards, and its fine
  sweep is two walks outwards from the grid point nearest to balance, each
  after a reset.
- *Solver settings.* The configuration sets ``gminfactor=2``, with which
  dynamic gmin stepping completes where the node sets are far, and
  ``reltol=1e-4``. Newton steps that start from a node set stop as soon as
  they move less than reltol, and with the default of 1e-3 ugbw at
  ``ff_27c_1v32`` came out 177.69 MHz against 177.47 MHz with reltol at
  1e-6; at 1e-4 it is 177.47 MHz. The settle bench keeps 1e-3 for its step
  response, and the cmfb and yield benches keep 1e-4 for their clocked runs,
  as before.

We counted with ``python -m russet.measure.convergence`` on three whole runs:
the run of main 51d6610 and the run after the changes on the schematic, and
the run after the changes on the stand-in (see Time below).

.. list-table:: Operating points that needed gmin stepping, source stepping or the transient fallback, each cell before on the schematic, after on the schematic and after on the stand-in
   :header-rows: 1

   * - bench
     - runs
     - gmin stepping
     - source stepping
     - transient fallback
   * - ac
     - 45
     - 176 and 0 and 0
     - 4 and 0 and 0
     - 0 and 0 and 0
   * - boost
     - 45
     - 493 and 0 and 0
     - 2 and 0 and 0
     - 0 and 0 and 0
   * - cmfb
     - 45
     - 135 and 0 and 0
     - 0 and 0 and 0
     - 0 and 0 and 0
   * - loop
     - 45
     - 471 and 0 and 0
     - 24 and 0 and 0
     - 1 and 0 and 0
   * - offset
     - 40
     - 119 and 0 and 0
     - 2 and 0 and 0
     - 0 and 0 and 0
   * - op
     - 45
     - 45 and 0 and 0
     - 0 and 0 and 0
     - 0 and 0 and 0
   * - settle
     - 45
     - 179 and 0 and 0
     - 1 and 0 and 0
     - 0 and 0 and 0
   * - swing
     - 45
     - 88 and 0 and 1
     - 2 and 0 and 2
     - 0 and 0 and 0
   * - yield
     - 40
     - 488 and 2 and 3
     - 36 and 0 and 0
     - 3 and 0 and 0

On the schematic only sample 40 of the yield bench, whose offset of 2 mV puts
its swing sweep far from the node set, still needs gmin stepping, twice, and
it completes. ``make test`` runs ``python -m russet.measure.convergence
build/signoff/telescopic_ota`` after the sign-off, so a bench that falls back
again fails CI.

**Power-up.** A node set must not choose a state that the circuit would not
reach from power-up. ``tests/cases/ota_power_up.sp``, which ``make nodesets``
writes, finds the op bench's operating point from the node set and then
powers the same circuit up from 0 V for 30 µs, and prints the largest
difference over the 51 nets. ``signoff sim tests/cases/telescopic_ota_review.toml
power_up --corner C --schematic`` gives 0.0074 mV at ``ss_m40c_1v08``,
0.0003 mV at ``tt_27c_1v20`` and 0.0001 mV at ``ff_85c_1v32``, and
``tests/test_nodeset.py`` runs it at ``ss_m40c_1v08`` against a limit of 2 mV,
above the solver's tolerance and far below the distance to another state. In
a copy with every node set at 0 V, and in one with every node set at vdd,
the operating point landed within 0.013 mV of the same power-up state at the
three corners, so the op bench's circuit with its helper has one state that
the node sets reach. (The power-up itself failed with a time step too small
at ``ss_m40c_1v08`` in the copy at 0 V, so that case was read at the other two
corners only.) The second state of the bias (Start-up of the CMFB) arises only
in the clocked runs with the helper cut off. Their operating point holds
``cmfb`` at a rail by ``.ic`` and starts from the node sets of a power-up
with ``cmfb`` held at that rail, so it is the state that such a power-up
reaches, and from there the clocks decide the state, as before.

**Fewer analyses.** The loop bench now measures the differential loop and both
CMFB loops on one probe variant with its jumpers bridged, as the yield bench
does, where it held the block and the probe variant with one search each.
The ops that each AC analysis repeats now cost milliseconds, so we left them
in. AC points per decade and transient steps are unchanged.

**No figure moves.** We ran the whole sign-off before and after, ``make build
&& taskset -c 0,1 signoff run signoff/telescopic_ota.toml`` on main 51d6610
and on this change, at all 45 corners and over the 40 samples, and compared
them with ``.venv/bin/python doc/compare_runs.py BEFORE AFTER``. It allows
each figure to move by the smaller of a tenth of its margin and its printed
precision, the fourth significant digit of the row's worst figure. The table
it wrote is at the end of this section. Every row but mc_yield holds a tenth
of its margin.

Six rows move by more than their printed precision, each by an amount at the
resolution of its bench.

- swing moves by up to 0.53 mV, at ``sf_27c_1v08``, and by 0.18 mV in the
  median. The swing is read from the steps of a 1000-step sweep, and the old
  bench itself moves by up to 0.32 mV when its grid moves: its swing deck of the
  run before, at ``tt_27c_1v20``, with the fine sweep shifted by 0.1 µV,
  0.3 µV and -0.2 µV gave 0.702712 Vpp to 0.703148 Vpp against 0.702826 Vpp.
  The walks also reach the lower edge from balance, where the old sweep
  reached it from the rail. Writing the walk source without its unused turn
  input, which leaves every walk's inputs as they were, moved swing again by
  up to 0.68 mV at ``tt_m40c_1v08`` in the whole run of CI on that commit,
  and by up to 0.85 mV against the run before, while every other row kept
  its figures.
- cm_error and cm_agree move by up to 0.025 mV, at ``ss_27c_1v32``, and by
  0.005 mV in the median. Both read the common mode at the end of the clocked
  starts, whose operating point, with ``cmfb`` held at a rail, now starts from
  the node sets of that start. After 15 cycles the start from 0 V is still
  moving a little, so its end keeps a trace of where Newton's steps left its
  operating point. In the old deck a reltol of 0.9e-4 or 1.1e-4 in place of
  1e-4 moves cm_error at ``ff_27c_1v32`` by 0.008 mV and 0.014 mV.
- mc_yield goes from 0.75 to 0.8 (Mismatch yield at 1.08 V). Sample 7 failed
  before because its AC analysis found its operating point by the transient
  fallback, in another state with a gain of 40.9 dB. Sample 11 failed because
  its start from 0 V moved 0.104 mV in its last cycle against the bench's
  0.1 mV, and it now moves less.
- offset_helper_drop moves by up to 1.6e-5 mV and yield_helper_drop by up to
  0.0025 mV, at sample 5 of the yield bench, and by 3.3e-6 mV and 2.3e-6 mV in
  the median. A helper drop of 0.001 mV is 1 pA, ngspice's current tolerance,
  so these moves lie within a few times that tolerance, and the rows print
  digits finer than it.

Every other row, dc_gain, ugbw, the three phase margins, the current,
offset_sigma and the other helper drops, holds its printed precision at every
corner and sample. ugbw moves by 0.015 MHz at most, and offset_sigma by
0.5 nV.

**Time.** The whole run on the schematic took 8 min 40 s under ``taskset
-c 0,1``, against 16 min 1 s before, and the same benches on the stand-in,
``make stand-in && taskset -c 0,1 signoff run
tests/cases/telescopic_ota_stand_in.toml``, took 24 min 26 s. We took each
bench's share from the times of its run folders, as in R8.

.. list-table:: Wall time of the benches in the whole run on two cores (s)
   :header-rows: 1

   * - bench
     - runs
     - schematic, before
     - schematic, after
     - stand-in, after
   * - op
     - 45
     - 14.6
     - 11.3
     - 36.3
   * - ac
     - 45
     - 65.6
     - 30.3
     - 86.1
   * - loop
     - 45
     - 246.6
     - 28.5
     - 93.0
   * - boost
     - 45
     - 96.4
     - 30.5
     - 103.7
   * - swing
     - 45
     - 52.0
     - 46.6
     - 179.6
   * - offset
     - 40 samples
     - 50.6
     - 27.6
     - 97.6
   * - cmfb
     - 45
     - 132.0
     - 124.3
     - 381.8
   * - yield
     - 40 samples
     - 197.1
     - 122.9
     - 399.2
   * - settle
     - 45
     - 73.7
     - 56.1
     - 130.1
   * - spec, all benches
     -
     - 903
     - 465
     - 1465
   * - faults, undersized_cascode
     - 45
     - 57
     - 55
     -
   * - whole run
     -
     - 961
     - 520
     - 1466

The stand-in's run stays just inside the aim of 25 minutes, and the extracted
run will add resistors and capacitors to it. Its clocked runs take most of it:
the cmfb bench's two starts of 15 cycles and the start of each yield sample,
at reltol 1e-4, come to 781 s of the 1465 s. The next change we would try is
there, a clocked start that stops once it has settled rather than after a
fixed 15 cycles, kept only if the comparison above then shows no figure
moving. The stand-in's own verdict is SIGNOFF FAIL, because its offset
sigma of 1.54 mV meets the row, so the pending row of the schematic's 2.003 mV
has nothing under it there. One run on the stand-in still needs source
stepping: the swing bench at ``tt_m40c_1v32``, where the first point of each
fine walk fails gmin stepping although the coarse walks start from the same
balance without it. ``tests/test_stand_in.py`` holds that case as a strict
xfail, and an ``op`` before each walk or leaving out the reset did not help.

The comparison of the two whole runs on the schematic, as ``doc/compare_runs.py``
wrote it:

.. include:: bench_comparison.rst

The time of each analysis on the stand-in, first of the benches of main 51d6610
(the folders ``old_si_runs``) and then of the benches after the changes (the
folders ``new_si_runs``), as ``russet.measure.profile`` wrote it:

.. include:: profile_stand_in_before.rst

.. include:: profile_stand_in.rst

Offset sigma against the budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The offset bench of the datasheet run gives a sigma of 2.003 mV over its 40
samples at ``tt_27c_1v20``, which misses the row of 2 mV by 0.003 mV. The
reviewers' budget put it at about 1.1 mV, and the sizing puts it at 1.09 mV, of
which the pair gives 0.98 mV, the PMOS sources 0.24 mV and the input pairs of
the X and Y amplifiers 0.39 mV and 0.18 mV. The samples range from -5.54 mV
(sample 18) to 2.42 mV (sample 25), and their mean is -0.54 mV. Without
sample 18 the sigma would be 1.86 mV. The run before the refresh reference
``vbr`` gave 1.99 mV, with sample 9 at -5.28 mV, and the earlier run 1.98 mV,
with sample 18 at -6.69 mV. The samples move between runs whenever the
netlist gains devices, and 40 samples leave a sigma uncertain by about
11 %, so the row sits on its limit rather than on one side of it. It stays in
``signoff/pending`` with this account.

The explanation we gave for the first runs no longer holds. There M1 worked
below Vdsat, its gm/gds was 4.6 to 6.6, and the offset of the X amplifier
reached the input about twice as large, for a sigma of 3.38 mV. Now M1 keeps
41 mV above Vdsat at balance at this corner (R1 above), and the sigma still lies 1.8
times above the sizing. The sizing leaves out the tail and the boosted
cascodes, and which part of the circuit gives the rest is not known yet. Before
the damping branch and the narrower X-amplifier input, which the sizing
charges with 0.05 mV more, the bench gave 1.89 mV.

Three samples (23, 33 and 38) still show hysteresis in the DC sweep. The
upward search finds no balance, because the output jumps over it, and the
bench finds it by repeating the search from the upper rail, as it was built to
do. In the first runs six samples needed that.

Mismatch yield at 1.08 V
~~~~~~~~~~~~~~~~~~~~~~~~

The yield bench judges one mismatch sample per run, at ``tt_27c_1v20`` with
the supply lowered to 1.08 V. Each instance in a deck draws its own mismatch,
so the whole sample runs on one ``telescopic_ota_probe``, with its four boost
jumpers bridged by 0 V sources and the loop probe at ``cmfb`` as in the loop
bench. The deck first finds the sample's offset with the search of the offset
bench and applies it. At that balance it reads the supply current, sweeps the
input as the swing bench does, runs the open-loop response of the ac bench,
and reads the differential loop and the CMFB loop, with and without the
feedback network, with the loop bench's probe measure. Last, the helper is cut
off and the clocks run for 15 cycles at 100 MHz from ``cmfb`` at 0 V, with the
inputs on 1 kΩ, as in the first start of the cmfb bench. Its post script
``russet/measure/yield_rule.py`` reads the swing and the settled common mode of the
start and prints ``pass`` as 1 only when every figure below holds.

.. list-table:: What a sample must meet
   :header-rows: 1

   * - figure
     - row
     - limit
   * - dc_gain_db
     - dc_gain
     - at least 60 dB
   * - ugbw_mhz
     - ugbw
     - at least 150 MHz
   * - pm_deg
     - phase_margin
     - at least 60°
   * - cm_pm_deg
     - cm_phase_margin
     - at least 60°
   * - swing_vpp
     - swing
     - at least 0.5 Vpp
   * - total_current_ua
     - current
     - at most 300 µA
   * - cm_error_mv
     - cm_error
     - at most 20 mV
   * - vos_mv
     - the yield row itself
     - within ±6 mV

The script takes the limits from the binding rows of the locked
specification. A sample with no balance within ±20 mV of input, or whose
clocked start still moves by more than 0.1 mV over its last cycle, fails.
A log or waveform that cannot be read voids the run. The swing sweep walks
outwards from balance in both directions (R18), so that a sample with
hysteresis never approaches balance from a rail, and a sweep that jumps
between branches far from balance is read up to the jump.

We ran ``make build && taskset -c 4,5 signoff sim signoff/telescopic_ota.toml
yield --schematic -j 2`` on the design before the damping branch, where the 40
samples took 163 s on the two cores, about 8 s per sample on one core. The
figures below come from the datasheet run, on the present design. Thirty
samples pass, so the yield is 0.75, where the sizing predicts 1.

.. list-table:: Figures over the 40 samples
   :header-rows: 1

   * - figure
     - least
     - greatest
     - samples that miss
   * - dc_gain_db
     - 40.9
     - 68.1
     - 1
   * - ugbw_mhz
     - 148.7
     - 189.7
     - 1
   * - pm_deg
     - 76.0
     - 77.8
     - 0
   * - cm_pm_deg
     - 89.3
     - 97.3
     - 0
   * - swing_vpp
     - 0.479
     - 0.758
     - 1
   * - total_current_ua
     - 274.3
     - 311.7
     - 7
   * - cm_error_mv, in the 37 samples that settle
     - 0.49
     - 15.6
     - 3 that do not settle
   * - vos_mv
     - -5.56
     - 2.66
     - 0

The clocked start now settles in 37 samples. Samples 11, 12 and 25 still
move by 0.104 mV, 0.346 mV and 0.300 mV over their last cycle. The current is
the main loss. The refresh reference and the wider MBS add about 9 µA, and the
tail follows the mismatch of its 22-to-1 mirror, so seven samples draw
302.5 µA to 311.7 µA. Sample 25 also misses the swing, at 0.479 Vpp. Sample 7
showed a gain of 40.9 dB and a ugbw of 148.7 MHz because its AC analysis found
its operating point by ngspice's transient fallback, in another state. Ten
samples fail in all. With the benches of R18 sample 7 finds its operating
point by Newton steps, at 67.5 dB and 181.9 MHz, sample 11 settles its start,
and both pass, so the yield is 0.8. In the run before ``vbr`` no sample
passed, because none settled its start, and without the start all 40 would
have passed, with the worst current at 299.9 µA. The sizing's estimate of 1
takes the offset as the only figure that mismatch moves, and the current shows
that it moves the tail too. Before the damping branch the CMFB margin, set by
the run with the feedback network, also missed in every sample, at 43.8° to
58.1°.

The bench's figures without mismatch match those of the single benches.
``tests/test_yield_bench.py`` runs it at ``tt_27c_1v08`` and compares it with
op, ac, loop and swing at the same corner. On the design before the damping
branch both gave 281.6 µA, 67.77 dB, 186.8 MHz, 76.3° and 48.1°, and swing_vpp
agreed within 0.6 mVpp (0.6876 Vpp
against 0.6871 Vpp). The clocked start followed the cmfb bench's start from
0 V within 2 mV at each of its 15 cycles.
