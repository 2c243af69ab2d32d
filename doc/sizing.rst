Sizing of the telescopic cascode OTA
====================================

This note explains where each device of the gain-boosted telescopic cascode
OTA sits and what the sizing code predicts for every row of the
specification. The code is ``russet/sizing/telescopic.py``. It reads the gm/Id
tables in ``data/gmid`` and the corners and rows of
``signoff/telescopic_ota.limits.toml``, and ``make sizing`` writes the sizes,
nets, bias voltages and predictions to ``design/telescopic_ota.yaml``, from
which the schematic is written. Every figure below comes from ``make sizing``
or from ``python -m russet.sizing.telescopic --sweep``. They are predictions.
The last section compares them with the schematic.

Method
------

We follow the {P, V_EB} style of the lecture "Design Space Exploration". We
fix the current of every branch and the inversion level (gm/Id) of every
device, and take each width from the current density in the tables. The
quarter circuit of the lecture "High Gain Single-Stage Op Amps" (section
Telescopic Cascode Op Amp), with both cascodes boosted as in the architecture
(section Sizing), then gives

* A0 = gm1 / G with G = go1 go3 / (gm3 (1 + Aaux,n)) + go5 go7 / (gm7 (1 + Aaux,p)),
* GB = gm1 / (2 pi Ceff) with Ceff = 2 pF + Cpar,
* the cascode node poles gm3 / (2 pi Cx) and gm7 / (2 pi Cy).

The code solves the bias network at each of the 45 corners of the limits file,
so every device is read at its own Vds, current density and corner. The tail
current at a corner is the mirror ratio times the reference current, corrected
by the tables for the difference in Vds between the tail and its reference, and
gm1 follows from that current. The gain at the swing edges uses the harmonic
mean 2 Aa Ab / (Aa + Ab) of the two halves, each at its own output voltage.

Design point
------------

The pair runs at gm/Id of 21 at its worst 85 °C corner, the current budget is
220 uA in the tail, 39 uA in the auxiliary amplifiers and 22 uA in the bias,
and the output common mode ``vcm`` is 0.58 V. The main devices are these (each
side has the same devices, M2, M4, M6, M8 and M10 mirror M1, M3, M5, M7 and
M9).

.. list-table:: Main devices
   :header-rows: 1

   * - device
     - type
     - W / L (um)
     - fingers
     - current (uA)
     - why it sits there
   * - M1, M2
     - NMOS
     - 160 / 0.2
     - 16 of 10 um
     - 110
     - gm/Id of at least 20 at every 85 °C corner with that corner's tail
       current, and W L of 32 um2 for offset
   * - M11
     - NMOS
     - 352 / 0.5
     - 88 of 4 um
     - 220
     - 22 times the reference MB1 (4 fingers), finger for finger, at the Vds
       that the replica sets
   * - M3, M4
     - NMOS
     - 20 / 0.3
     - 2 of 10 um
     - 110
     - the shortest allowed NMOS cascode at gm/Id of 15, a small load for the
       auxiliary amplifier
   * - M5 and M9
     - PMOS
     - 44 / 0.5 each
     - 22 of 2 um each
     - 55 each
     - the PMOS source in 44 fingers that each carry one unit of 2.5 uA, half
       on ``cmfb`` (M5) and half on ``vbp`` (M9)
   * - M7, M8
     - PMOS
     - 30 / 0.13
     - 3 of 10 um
     - 110
     - the shortest PMOS cascode at gm/Id of 13

The pair and the cascodes use the tables' own 10 um fingers, so the tables
describe them without a margin. The tail, its reference and every NMOS current
sink share 4 um fingers, and the PMOS sources, the ``vbp`` reference and every
PMOS current source share 2 um fingers. Within each family the ratios are
ratios of finger counts, so the narrow-finger shifts cancel in every mirror and
move only the absolute gate voltages ``vbn`` and ``vbp``. The small devices of
the auxiliary amplifiers and the replicas use fingers of 0.7 um to 4 um. One-device
runs at tt_27c show an NMOS of 2 um fingers carrying about 28 % less than the
tables at the same Vgs and a PMOS of 2 um fingers about 9 % more, so these
devices carry that margin. For the replicas MND and MPD it is at most about
10 mV on X and Y.

Bias and references
-------------------

The bias block takes the 10 uA on ``iref`` through the pair replica MB2 (gate
on ``vcmi``) into the tail reference MB1, so MB1 works at nearly the tail's
own Vds. The follower MBF, loaded by MBS, moves the gate from ``iref`` down to
``vbn``. A PMOS branch (MPB over the cascode replica over a cascoded unit
sink) makes ``vbp`` at the Vsd of the sources. The cascode replica is two
halves, MPCP and MPCN, with their gates on the gates of the PMOS cascodes, so
that ``yr`` follows Y. The sink's cascode MNC runs at the density of the input
pair, so that ``nb`` sits at the tail's voltage. With both, ``vbp`` carries the
sources at the density of the tail, and the op bench puts the output common
mode within a few millivolts of ``vcm``. Three replicas on ``rppd``
resistors fix the three heights of the stack. MR1 over RT (72 kOhm) makes
``vcmi`` one replica Vgs above 0.21 V, so the tail keeps 0.16 V to 0.18 V at
every corner. MND over RX (139 kOhm) makes ``vgn_ref``, so X sits at 0.29 V to
0.33 V. MPD under RY (84 kOhm) makes ``vpc_ref``, so Y sits 0.14 V to 0.26 V
below vdd, the spread coming from the auxiliary amplifier of the PMOS cascodes
(see below). The ``rppd`` sheet varies little with temperature, which keeps these
drops flat from -40 °C to 85 °C, but it moves by ±10 % at the resistor corners.
At the wcs corner this costs swing at 85 °C (the datasheet, section Results),
and the rest of the crossing study (the architecture, section Verification) is
still to be run. Each resistor is 0.5 um wide, and the code gives it the
length at which the kit's model reaches its value, with 254 Ohm per square
and 140 Ohm for the two heads (one-resistor runs at tt_27c).

MNC's gate on ``vcmi`` and MPR's on ``vbp`` close a loop with a second state,
in which ``vbp`` sits near vdd, ``vcmi`` near vss and no branch conducts. The
start-up follower MSU, 0.5 um by 1 um from vdd to ``vcmi`` with its gate on
``iref``, removes it. In that state MB2 lets the reference current lift
``iref``, and MSU then lifts ``vcmi``. In operation ``iref`` lies at most
0.25 V above ``vcmi`` at every corner, a rule of the sizing code, so MSU stays
off.

The follower MBF, the tail reference MB1 and the cascode MB2 form a loop. A rise
at ``iref`` lifts ``vbn`` through MBF, and MB1 then draws more through MB2 out of
``iref``. Nothing else loads ``iref``, so the loop integrates there, and behind
that integrator sits the pole of ``vbn``, which carries the 0.85 pF gate of the
tail and has only the current of MBF and MBS to drive it. That was 1.25 µA in the
first design and is 3.75 µA now that MBS is 6 µm wide (see The refresh
reference of the CMFB). Without damping this
loop crosses over at 55 MHz to 80 MHz with 5° or less of margin, and at
``tt_27c_1v20`` and ``ss_m40c_1v08`` the margin is negative. The damping branch,
the resistor RB (37.5 kΩ) in series with the capacitor CB (ten ``cap_cmim``
units, 0.75 pF) from ``iref`` to vss, puts a zero on the pole of ``vbn``. The
code sets that zero at 5.7 MHz, where loop runs of the schematic put the pole
(see Against the schematic), because its own tables put the pole near 11 MHz.
It predicts the margin of the damped loop at every corner and refuses a design
with less than 50°.

The auxiliary amplifiers are two fully differential current-mirror amplifiers,
one for each cascode pair. They cost 37.5 uA against 50 uA for four single-ended
ones of the same gm per output, so the code takes them. Each has its own CMFB of
two differential pairs that compare the gate nets, on the cascode side of the
probe jumpers, with ``vgn_ref`` or ``vpc_ref``. The amplifier of the NMOS
cascodes has a PMOS input on ``xp`` and ``xn``, a 7.5 uA tail and 5 uA in each
CMFB pair. Its input devices AN1 and AN2 are single fingers of 3 µm. With two
fingers of 2 µm each the boost loop of the NMOS cascodes crossed over at 250 MHz
at ``ff_m40c_1v32`` and kept under 60° at several cold corners. The smaller input
lowers gm and the load on X together, which brings the crossover to 230 MHz
there and keeps the window's lower bound (f_aux over 0.8 times the ugbw, 1.08 at
``ss_m40c_1v08``). The amplifier of the PMOS cascodes has an NMOS input on ``yp`` and
``yn``, a 5 uA tail and 1.25 uA in each CMFB pair.

The output mirror of each amplifier works at the height of the cascode gate,
not at the Vds of its diode. For the amplifier of the NMOS cascodes that is
0.72 V against 0.29 V at tt_27c, and a finger of AN5 then carries about 40 %
more than a finger of the diode AN3. AN5 and AN6 therefore have two fingers against the
three of each diode, so that they carry the 3.75 uA that the PMOS loads AN7 and
AN8 take at a balanced CMFB. With three fingers, as in the first schematic,
they carried about 27 % too much, and the weak CMFB could absorb that only by
holding the cascode gates 0.16 V under ``vgn_ref``, which put M1 in triode at
85 °C. The code now solves the balance of each amplifier at every corner. It
takes the current of the output mirror at the gate's height, the current of the
load at its own Vds, and the share of the sense pairs' current that the CMFB
diode then needs, and finds where the sense pairs put the gates. With the
smaller mirror the gates of the NMOS cascodes sit 3 mV to 10 mV under
``vgn_ref`` at every corner. The gates of the PMOS cascodes sit from 46 mV
above ``vpc_ref`` at ss_m40c_1v08 to 87 mV below it at ff_85c_1v32, because
their NMOS loads AP7 and AP8 work at the gate's height, which moves with the
supply. Stronger sense devices would hold the gates closer, but they raise the
common-mode loop gain of each amplifier and take its margin below 60°.

The CMFB capacitors are ``cap_cmim`` units of 7 um by 7 um. Cc is one unit
(75 fF) and Cs two units (149 fF). The gate leakage of the PMOS sources on ``cmfb`` comes to
236 pA at ff_85c_1v32, and I T / (2 Cs) is then 8 uV, far below the 5 mV bound.
The figure of 5 mV at tt and 18 mV at ff_85c_1v32 in the architecture (section
Circuit) and in finding R14 of the design review is a thousand times too large:
68 pA for 10 ns is 0.68 aC, which moves 250 fF by 2.7 uV. The leakage therefore
sets no bound on the share of the sources on ``cmfb``. We put half of them
there, which holds down the gain of the CMFB loop and keeps the systematic
common-mode error under 9 mV.

The refresh reference of the CMFB
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The refresh capacitors do not take their charge from ``vbp``. In the first
phase 1 after a start from a rail they carry about 0.2 pC, which moved ``vbp``
by 0.3 V and with it every reference that hangs on it (the design review,
Start-up of the CMFB). They take it from ``vbr``, the drain of three copies of
the ``vbp`` branch. Each copy repeats MPB, MPCP, MPCN, MNC and MNB as separate
instances of the same size (MPBR1 to MNBR3), so ``vbr`` sits at ``vbp`` at DC.
One device three times as wide put ``vbr`` 31 mV away, because its narrow-width
threshold differs. The three copies draw 7.5 µA at tt_27c.

The sinks MNBR1 to MNBR3 have their own gate ``vbg``. The switch SRN resets it
to ``vbn`` in phase 2, and the capacitor CQ (two units) couples it to ``vbr``.
When a kick in phase 1 lifts ``vbr``, ``vbg`` rises with it and the sinks pull
harder. When it drops ``vbr``, the diodes of the copies pull it back, as any
diode does. At DC ``vbg`` is ``vbn``, so the copies stay exact.

The start also needs the follower to ``vbn`` stronger. MBS is 6 µm wide, a
tail finger and a half, so MBF and MBS carry 3.75 µA and ``vbn`` recovers from
the steps of the tail node within the start. The switches of phase 1 are two
fingers of 8 µm, so that Cs charges within the phase at ss_m40c_1v08, and those
of phase 2 one finger of 6 µm, which injects less charge into ``cmfb``. Cc is
one unit against two of Cs, so each cycle removes about two thirds of the
common-mode error rather than half. With Cc and Cs in parallel in phase 2,
each output sees three units instead of four.

These changes raise the current by about 9 µA, so the code's budget at
ff_85c_1v32 rises from 290 µA to 296 µA, 1.3 % under the row. The
design review (What a start within 15 cycles costs) records the runs behind
each choice.

Design space
------------

The table shows the space around the design point, made by
``python -m russet.sizing.telescopic --sweep``. Each figure is the worst over
the 45 corners, with its corner. A longer NMOS cascode adds about 1.3 dB of
gain but closes the window of the auxiliary amplifier, because its larger gate
needs more current than the budget holds. A pair at gm/Id of 22 needs 240 um to
360 um and breaks the current budget, and one at 20 leaves the ugbw at its row.

.. list-table::
   :header-rows: 1

   * - pair L (um)
     - pair gm/Id at 85 C
     - pair W (um)
     - NMOS cascode L (um)
     - total current (uA)
     - gain at balance (dB)
     - gain at the swing edges (dB)
     - ugbw (MHz)
     - rules broken
   * - 0.13
     - 20
     - 120
     - 0.3
     - 289.2 at ff_85c_1v32
     - 64.6 at ss_85c_1v08
     - 62.1 at fs_85c_1v08
     - 154 at ff_85c_1v08
     - none
   * - 0.13
     - 20
     - 120
     - 0.5
     - 289.3 at ff_85c_1v32
     - 65.9 at ss_85c_1v08
     - 63.1 at fs_85c_1v08
     - 154 at ff_85c_1v08
     - f_aux window
   * - 0.13
     - 21
     - 200
     - 0.3
     - 295.7 at ff_85c_1v32
     - 64.2 at ss_85c_1v08
     - 61.6 at fs_85c_1v08
     - 166 at ff_85c_1v08
     - none
   * - 0.13
     - 21
     - 200
     - 0.5
     - 295.8 at ff_85c_1v32
     - 65.5 at ss_85c_1v08
     - 62.7 at fs_85c_1v08
     - 166 at ff_85c_1v08
     - f_aux window
   * - 0.13
     - 22
     - 360
     - 0.3
     - 303.2 at ff_85c_1v32
     - 63.6 at fs_85c_1v08
     - 61.0 at fs_85c_1v08
     - 177 at ff_85c_1v08
     - current budget, f_aux window
   * - 0.13
     - 22
     - 360
     - 0.5
     - 303.3 at ff_85c_1v32
     - 65.1 at ss_85c_1v08
     - 62.1 at fs_85c_1v08
     - 177 at ff_85c_1v08
     - current budget, f_aux window
   * - 0.2
     - 20
     - 120
     - 0.3
     - 290.8 at ff_85c_1v32
     - 64.7 at ss_85c_1v08
     - 62.4 at ss_85c_1v08
     - 155 at tt_85c_1v08
     - none
   * - 0.2
     - 20
     - 120
     - 0.5
     - 290.9 at ff_85c_1v32
     - 66.0 at ss_85c_1v08
     - 63.4 at ss_85c_1v08
     - 155 at tt_85c_1v08
     - f_aux window
   * - 0.2
     - 21
     - 160
     - 0.3
     - 294.6 at ff_85c_1v32
     - 64.5 at ss_85c_1v08
     - 62.2 at ss_85c_1v08
     - 164 at tt_85c_1v08
     - none
   * - 0.2
     - 21
     - 160
     - 0.5
     - 294.6 at ff_85c_1v32
     - 65.8 at ss_85c_1v08
     - 63.2 at ss_85c_1v08
     - 163 at tt_85c_1v08
     - f_aux window
   * - 0.2
     - 22
     - 240
     - 0.3
     - 299.7 at ff_85c_1v32
     - 64.2 at ss_85c_1v08
     - 61.9 at ss_85c_1v08
     - 174 at tt_85c_1v08
     - current budget, f_aux window
   * - 0.2
     - 22
     - 240
     - 0.5
     - 299.8 at ff_85c_1v32
     - 65.5 at ss_85c_1v08
     - 62.9 at ss_85c_1v08
     - 174 at tt_85c_1v08
     - current budget, f_aux window


Predictions
-----------

``make sizing`` prints this table and writes it to the design file. The
predicted figure is the worst over the 45 corners, except for the offset and
the yield, which the specification reads at one corner.

.. list-table:: Predicted worst figure of each row
   :header-rows: 1

   * - row
     - predicted
     - corner
     - limit
   * - op.total_current_ua
     - 294.6 uA
     - ff_85c_1v32
     - at most 300 uA (our bound 296 uA)
   * - ac.dc_gain_db
     - 64.5 dB
     - ss_85c_1v08
     - at least 60 dB
   * - gain at the swing edges, 1.08 V
     - 62.2 dB
     - ss_85c_1v08
     - at least 60 dB
   * - ac.ugbw_mhz
     - 164 MHz
     - tt_85c_1v08
     - at least 150 MHz
   * - loop.pm_deg
     - 84.4°
     - ss_m40c_1v32
     - at least 60°
   * - loop.cm_pm_deg
     - 81.8°
     - ff_27c_1v08, without the feedback network
     - at least 60°
   * - boost.boost_pm_deg
     - 60.1°
     - sf_m40c_1v32
     - at least 60°
   * - swing.swing_vpp
     - 0.60 Vpp
     - fs_85c_1v08
     - at least 0.5 Vpp
   * - cmfb.cm_error_mv
     - 5.6 mV
     - ss_85c_1v08
     - at most 20 mV
   * - settle.settle_ns (stretch)
     - 19.2 ns
     - tt_85c_1v08
     - at most 20 ns
   * - offset.vos_mv (sigma)
     - 1.09 mV
     - tt_27c_1v20
     - at most 2 mV
   * - yield.pass (stretch)
     - 1.0
     - tt_27c_1v08
     - at least 0.95
   * - telescopic_ota.area_um2 (stretch)
     - 7850 um2
     - layout estimate
     - at most 5000 um2
   * - CMFB shift from gate leakage
     - 0.007 mV
     - ff_85c_1v32
     - under 5 mV
   * - reference loop margin
     - 87.0°
     - ss_m40c_1v08
     - at least 50° (our own rule)
   * - f_aux over 0.8 x ugbw
     - 1.05
     - ff_m40c_1v08
     - above 1
   * - f_aux over 0.4 x the sensed node pole
     - 0.28
     - ss_85c_1v32
     - below 1

One prediction misses its row: the area estimate of 7850 um2 is 2850 um2 over
the stretch row of 5000 um2. The estimate counts each device row with two
dummies, doubles it for routing and guard rings, and adds the capacitor array
and the four ``rppd`` resistors. The resistors hold 1300 squares, about
980 um2 at 0.5 um width with spacing, and the damping capacitor of the
reference loop adds ten units, so a narrower resistor, a higher replica current
or a denser damping capacitor would be the first place to look.

Three other predictions pass with little margin. The gain at the swing edges is
62.2 dB against 60 dB at ss_85c_1v08, and the boost loop margin is 60.1°
against 60° at sf_m40c_1v32, set by the differential loop of the auxiliary
amplifier of the PMOS cascodes. The boost bench puts the least margin in the
differential loop of the NMOS cascodes instead, 61.7° at ``ss_m40c_1v32``. The
settling estimate leaves 0.8 ns to its stretch row at tt_85c_1v08 (see below).
The gain at balance, 65 dB at its worst, is below the 70 dB of the plan,
because the auxiliary gains come to 14 to 23 rather than 20 or more. The sizing
puts the common-mode error at 6.4 mV at ss_85c_1v08, while the op bench in the
sign-off run behind the datasheet reads 2.6 mV below to 3.1 mV above ``vcm``
over the 45 corners. Before the cascode replica moved onto the cascode gates,
the prediction was 8.8 mV at ss_85c_1v32, mostly from Y, which the auxiliary
amplifier of the PMOS cascodes held 44 mV lower there than the ``vbp`` replica
assumed.

The phase margin of the main loop counts only the pole at X and leaves out
the boost doublet. The offset sigma adds the pair (0.98 mV), the PMOS sources
(0.24 mV) and the input pairs of the two auxiliary amplifiers (0.39 mV and
0.18 mV), and leaves out the tail and the boosted cascodes.

The CMFB loop
~~~~~~~~~~~~~

We read the CMFB loop in phase 2, as the loop bench does. The sources on
``cmfb`` (M5 and M6) drive each output through its PMOS cascode, which adds
one pole at Y (gm7 / (2 pi Cy)), and each output returns to ``cmfb`` through
Cc and Cs in parallel. ``cmfb`` itself holds about 0.4 pF, almost all of it
the gates of M5 and M6 (``cmfb_ff`` in the design file). The outputs
therefore see Cc and Cs in series with that node, not to ground. At
ff_m40c_1v08 a hand calculation from the design file gives 61 fF of junctions
and wiring plus 298 fF in series with 202 fF, about 0.18 pF per output without
the feedback network and 0.36 pF with it, where the 1 pF to the opposite input
lies in series with that input's gate. Finding R10 of the design review, which
counts Cc and Cs as grounded, has 0.35 pF and 0.55 pF.

The code takes the loop as an integrator with the pole at Y, finds where its
gain crosses 0 dB, computes the margin at every corner for both runs and keeps
the lower, as ``cm_pm_deg`` is the lower of the two loop runs. The run without
the feedback network is the lower one at every corner. At ff_27c_1v08, where
the margin is least, it crosses at 385 MHz (``cm_crossover_mhz``) against a
pole at Y of 2.4 GHz. The
margin is well above the 60° to 70° that the architecture (section Sizing)
expected, so the design puts no capacitor on ``cmfb``. The sizing rules refuse
any design whose CMFB margin falls below 60° at a corner. The remedy is then a
``cap_cmim`` unit from ``cmfb`` to a rail, which the code counts in the
capacitance of ``cmfb``. The estimate leaves out the resistance of the
switches in series with Cs, the common-mode response of the auxiliary
amplifiers and the zero through the gate-drain capacitance of the sources, so
the loop bench decides.

With the feedback network in place, the outputs drive the input common mode
through the 1 pF capacitors, and the tail node follows it. The tail current
then moves with the tail's Vds and with the charge of the tail node, and the
gate-drain capacitance of M11 couples the tail node into the reference loop on
``vbn`` (see Bias and references). While that loop was undamped, its lightly
damped pole pair near 70 MHz put a notch of about 20 dB into the CMFB loop gain
with the network, and the bench read 40° or less. The damping branch removes
the notch, and the loop bench now reads 111° or more with the network and 90°
or more without it. The code does not model the coupling into the CMFB loop.
It bounds the reference loop's own margin instead, because only an underdamped
reference loop puts a pole pair there. The prediction of 80.9° for the run
without the network lies 9° under the bench's worst of 90.3° at
``ff_27c_1v32``.

Settling
~~~~~~~~

The settle bench closes the OTA in a gain of two with Cs = Cf = 0.5 pF per
side and steps the differential output by 0.5 V. The feedback factor is
Cf / (Cs + Cf + Cin), with Cin the gate capacitance of M1, and the closed loop
has the time constant Ceff / (beta gm1), where Ceff holds the 2 pF of the load,
the output parasitics and Cf in series with Cs + Cin. While the pair is fully
steered the differential output moves at the tail current over Ceff. The
estimate lets the step slew until its error has fallen to where the one-pole
slope no longer exceeds that rate, and settles on the one pole from there, so
a step that never slews takes ln(1000) time constants. At tt_85c_1v08 the time
constant is 2.69 ns (``settle_tau_ns``), the step slews for about 3.3 ns and
then needs 16.4 ns to come within 0.1 %. The estimate leaves out the boost
doublet, whose slow tail can easily take what is left to the row, so the row
is at risk until the settle bench has run.

Yield
~~~~~

The yield row counts the mismatch samples at tt_27c_1v08 with an offset of at
most 6 mV that meet every binding row. We take the offset as normal with the
sigma above and a mean of zero, because the two halves are alike and the code
predicts no systematic offset, and give the share within 6 mV. At 5.6 sigma
only about two samples in a hundred million fall outside, so the share rounds
to 1. The other
binding rows are taken as met in every sample, because each passes at
tt_27c_1v08 with margin and mismatch is taken to move only the offset. The
least margin there is the boost loop's, 61.5° against 60°, and the gain at
balance (67.7 dB), the ugbw (182 MHz), the swing (0.72 Vpp) and the current
(280 uA) pass more widely. If any binding row missed at that corner, the
estimate would be zero.

Models and their limits
-----------------------

The tables hold devices with the source on the bulk. For the cascodes, the
pair and the replicas the code adds 0.11 (NMOS) or 0.14 (PMOS) of the
source-bulk voltage to Vgs, a factor read from diode-connected devices of the
OTA's sizes at tt_27c. A device whose Vds lies above the tables' top of 0.5 V,
such as a follower or a current source near a rail, is carried on along the
table's own gm/gds at 0.5 V, and a device below 0.1 V is refused as out of
saturation. The junction and overlap capacitances that the tables do not hold
are per-width constants from one-device runs. The test of one sized device
against ngspice (``tests/test_sizing.py``) places M3 with its source at X and
M1 with its source on the tail, at the bias the code predicts at tt_27c_1v20,
and requires the simulated current and gm within 25 % of the prediction.

Against the schematic
---------------------

``tests/test_ota_benches.py`` runs the op and ac benches and the devices deck
of the review runs on the schematic at tt_27c_1v20 and compares five figures
with the design file. The sizing's output capacitance is the Ceff of its own
GB = gm1 / (2 pi Ceff), and the devices deck measures the schematic's with a
differential current into the outputs at 10 MHz.

.. list-table:: Sizing and schematic at tt_27c_1v20
   :header-rows: 1

   * - figure
     - sizing
     - schematic
     - tolerance
   * - gm1
     - 2.70 mS
     - 2.73 mS
     - 20 %
   * - gain at balance
     - 68.5 dB
     - 68.8 dB
     - 3 dB
   * - ugbw
     - 188 MHz
     - 177 MHz
     - 20 %
   * - total current
     - 289.9 uA
     - 291.0 uA
     - 5 %
   * - output capacitance
     - 2.28 pF
     - 2.38 pF
     - 20 %

Every figure agrees within its tolerance. The gain did not in the first
schematic, where the output mirrors of the auxiliary amplifiers had as many
fingers as their diodes (68.0 dB predicted against 64.0 dB simulated), for the
reason given under Bias and references. The schematic figures come from
the datasheet run of ``signoff run signoff/telescopic_ota.toml`` (op and ac)
and from ``signoff sim tests/cases/telescopic_ota_review.toml devices --corner
tt_27c_1v20 --schematic``, both on the design with the refresh reference
``vbr``. The simulated ugbw lies 6 % under the sizing, and the output
capacitance 0.1 pF over it. The ugbw fell from 183 MHz with the refresh
reference while the measured capacitance fell from 2.42 pF, and the design
review (R9) leaves that fall untraced. An earlier devices run, on the design before ``vbr``,
put X at 0.34 V against the sizing's 0.31 V, and the gates of the NMOS
cascodes 18 mV under ``vgn_ref``.

The reference loop is the one figure where the code is clearly optimistic. It
predicts 83° at ``tt_27c_1v20`` and at least 77° over the corners, while the
loop probe at the gate of MBF reads 59° to 63° on the schematic (the design
review, section Review runs, the reference loop). The tables put the pole of
``vbn`` near 11 MHz where the schematic has it near 5.7 MHz, which is why the
damping resistor is a choice set from the schematic rather than from the
code's own pole.
