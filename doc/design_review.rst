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
concrete cases by hand from the kit's device data. Nothing was simulated in the
review, so every number below is a hand estimate. Findings made by more than
one reviewer are merged into one row, and every fix is already written into the
architecture. Release step 2 is done, so the last column says which tests
exist now and, for the others, which step of the release plan (the
architecture, section Release plan) builds them.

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
     - Not built yet. Step 3 brings op, ac and swing at ``tt_27c_1v20``,
       ``tt_85c_1v20``, ``ff_85c_1v08``, ``fs_85c_1v32`` and
       ``ss_m40c_1v08``, and a schematic run showing that the tail and M1 to
       M4 keep at least 50 mV of Vds over Vdsat at balance and at ±0.25 V
       differential output. Step 4 runs the benches again after extraction.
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
     - Not built yet. Step 3 brings swing at the fifteen 1.08 V corners, ac
       at ``tt_27c_1v08`` and ``tt_85c_1v08``, and the sizing prediction
       compared with a schematic run with the outputs at ±0.125 V.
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
     - Not built yet. Step 3 brings op total_current_ua at ``ff_85c_1v32``
       and ``fs_85c_1v32``, and an AC run of each boost loop at
       ``ff_m40c_1v32`` showing its unity-gain frequency above the loop
       bench's crossover.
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
     - Not built yet. Step 4 brings ``signoff run --only spec`` on the
       extracted netlist, which must report total_current_ua at every corner
       with no voided run.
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
     - Not built yet. Step 4 brings the planted fault, which must fail
       spec:dc_gain, and a schematic run under the patch showing M7 out of
       saturation at every 1.08 V corner and in saturation at 1.32 V.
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
     - Not built yet. Step 3 brings the comparison of op and cmfb at
       ``ss_m40c_1v08`` and ``ff_85c_1v32`` on the clean design. Step 4
       repeats it under the cascode patch.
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
     - Not run yet. The whole ``signoff run`` is to be timed under
       ``taskset -c 0,1`` with each bench's wall time in the log. The clocked
       benches that dominate it come with step 3, the faults and extraction
       at all corners with step 4, and the second extraction with step 5.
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
     - Not built yet. Step 3 brings the comparison of the sizing's gm1 and
       output capacitance with simulation at ``ss_85c_1v08``. Step 4 brings
       ac at ``ss_85c_1v08``, ``sf_85c_1v08`` and ``tt_85c_1v08`` after
       extraction.

The reviewers also recomputed the budgets in the architecture, section Sizing,
and found them to close. The offset sigma comes to about 1.1 mV, of which the
input pair gives 1.0 mV, the loads 0.3 mV and the boosters 0.2 mV. The
differential phase margin is 77° or more before the boost doublet. The CMFB
phase margin of 60° to 70° is at risk but not failing, and a capacitor on
``cmfb`` is the remedy the plan keeps ready. The area estimate of 5000 µm² to
7000 µm² puts the stretch area row at risk. These are hand figures as well. The
offset and loop benches of step 3 will measure the first three, and the area is
judged with the stretch rows in step 5.

Second review
-------------

A second reading of the plan and the specification raised three more cases.
Nothing was simulated for them, and none of the parts they concern is built
yet, so no run can show them today. Each holds for the plan as written, so we
keep it as a rule for the part that will carry it and as a row of the pending
list until that part exists.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 22 43 35

   * - Case
     - Failing case
     - Rule we keep, and its pending row
   * - CMFB margin measured on a light load
     - The loop bench measures cm_pm_deg with 1 pF from each output to the
       opposite input. That network adds about 0.2 pF to each output, so the
       common-mode load is about 0.55 pF where the bare outputs see 0.35 pF.
       Without it the crossover rises about 1.57 times, and a margin read as
       62° falls to about 50°. The MDAC reaches that state whenever its
       feedback capacitors leave the outputs during sampling.
     - The loop bench reports the lower of two CMFB margins, one with the
       feedback network and one with the inputs held at ``vcmi`` and no
       feedback capacitors, in the same clock phase
       (``telescopic_ota:spec:cm_phase_margin``).
   * - Boost loops without a stability check
     - Each auxiliary amplifier, its cascode gate and the cascode source form
       a local loop, and the plan bounds its unity-gain frequency only from
       below. At 450 MHz, with the cascode node pole at 0.4 GHz and an
       auxiliary mirror pole at 0.5 GHz, the lags of 90°, 48° and 42° leave no
       margin. The DC rows and the AC figures of the main loop still pass, and
       cm_error averages away an antiphase oscillation.
     - Each boost loop is probed at every corner for differential and
       common-mode signals and must show at least 60°, and the sizing code
       bounds the auxiliary unity-gain frequency from above
       (``telescopic_ota:spec:boost_phase_margin``).
   * - ``vcmi`` from an unbuffered replica
     - The replica that makes ``vcmi`` runs on about 2 µA, an output
       conductance of about 44 µS. The MDAC resets 2 pF of capacitors to
       ``vcmi``, a time constant of about 45 ns, so a 50 mV step of the
       sampled common mode leaves about 32 mV after a 20 ns phase. The same
       node sets the X reference and the tail bias. No bench of the OTA
       switches a load onto ``vcmi``.
     - ``vcmi`` leaves the block through a budgeted buffer or enough
       decoupling, and a bench switches the MDAC's 2 pF onto it and requires
       recovery within one phase (``telescopic_ota:spec:vcmi_recovery``).
