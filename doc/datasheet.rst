Telescopic cascode OTA
======================

``telescopic_ota`` is the first stage amplifier of our pipeline ADC on IHP
SG13G2. It is a fully differential, gain-boosted telescopic cascode OTA on the
kit's thin-oxide devices, and it runs from 1.08 V to 1.32 V between -40 °C and
85 °C with 1 pF between its two outputs. This datasheet gives the design, the
ports and the results of the latest whole sign-off run. The block is still
signed off on its schematic, since its layout comes with release step 4.

Design
------

An NMOS input pair (M1, M2) on an NMOS tail source (M11) carries 220 µA, which
NMOS cascodes (M3, M4) pass up to the outputs. PMOS cascodes (M7, M8) on PMOS
current sources form the load. Of the sources, M5 and M6 hang on the CMFB
control node and M9 and M10 carry a fixed share from ``vbp``. Each
cascode pair has its gate driven by a fully differential auxiliary amplifier,
which holds the cascode's source node (X below, Y above) at a reference and
multiplies that side's output resistance by its own gain. The gain at balance
therefore reaches 68.7 dB at ``tt_27c_1v20`` although a single thin-oxide
device gives only 15 to 35.

The block makes its own input common-mode reference ``vcmi`` with a replica
half circuit, which holds the tail at 0.17 V to 0.19 V at every corner. The output
common mode follows ``vcm`` through a switched-capacitor CMFB that drives the
gates of M5 and M6 from ``cmfb``. Its refresh capacitors take their charge
from ``vbr``, three copies of the branch that makes ``vbp``, so that the
charge of a start from a rail stays off the bias. A 10 µA reference current
into ``iref`` sets every bias, and a series resistor and capacitor on
``iref`` damp the loop that makes the tail's bias. For example, at ``tt_27c_1v20`` the block draws
291 µA from ``vdd``.

In an ADC the OTA works in closed loop with its inputs at ``vcmi`` and the
outputs swinging in opposite directions around ``vcm``. The swing we quote is
the span of differential output around balance over which the incremental
differential gain stays at 60 dB or more, so it is the span that keeps the
stage's gain error small, not the span up to the rails.

Ports
-----

.. list-table:: Ports of telescopic_ota
   :header-rows: 1
   :widths: 20 12 68

   * - port
     - direction
     - description
   * - ``vdd``, ``vss``
     - supply
     - 1.08 V to 1.32 V
   * - ``inp``, ``inn``
     - input
     - signal inputs, common mode at ``vcmi``
   * - ``outp``, ``outn``
     - output
     - signal outputs, common mode at ``vcm``
   * - ``vcm``
     - input
     - output common-mode reference, 0.58 V at every supply
   * - ``vcmi``
     - output
     - input common-mode reference from the replica, for gate loads only
   * - ``iref``
     - input
     - 10 µA reference current, sunk into the block
   * - ``phi1``, ``phi1_b``, ``phi2``, ``phi2_b``
     - input
     - non-overlapping CMFB clocks and their complements, taken from the
       stage's own phases (the benches run them at 100 MHz)
   * - ``cmfb``
     - inout
     - CMFB control node, brought out for benches only
   * - ``vbp``
     - output
     - CMFB bias reference, brought out for benches only

Results
-------

The table below lists every row of the specification, binding and stretch,
and the rows of our own. The benches hold the CMFB clocks in phase 2 and set
``cmfb`` from a helper behind 1 MΩ, and our own helper_drop rows show that the
helper never fights the circuit. A row that gets no figure from the run is
listed as not measured, with the reason that the run gives.
``.venv/bin/python doc/make_datasheet.py`` writes the table from the run in
``build/signoff/telescopic_ota`` and ``.venv/bin/python doc/plots.py`` draws
the plot from the same run, so both are remade after each whole run.

.. include:: datasheet_results.rst

.. figure:: bode_tt_27c_1v20.png
   :width: 60 %

   Open-loop differential response of the ac bench at ``tt_27c_1v20`` in the
   run named above, after the systematic offset is applied.

On the schematic dc_gain, ugbw, the three phase margins, the swing, the
current and cm_error hold at all 45 corners with the kit's typical resistors.
At the rppd wcs corner the swing misses its row at most of the 85 °C corners.
The auxiliary amplifier of the NMOS cascodes holds X at 0.31 V to 0.33 V at
the 85 °C, 1.08 V corners, which keeps M1 in saturation, and the gain at
±0.25 V of differential output stays above 60 dB there. The thinnest margins
are those of ugbw at ``tt_85c_1v08``, the current at ``ff_85c_1v32`` and
boost_phase_margin. The op bench puts the output common mode from 2.6 mV
below to 3.4 mV above ``vcm`` over the 45 corners.

The CMFB starts from both rails within its 15 cycles at every corner, and the
settled common mode lies at most 10.1 mV from ``vcm``. It lies up to 13.5 mV
from the op bench's operating point, though, at ``ff_85c_1v32``, so our own
cm_agree row misses at 33 corners. The wide switches that the start needs
inject charge into the refresh capacitors, and ``vbr`` shifts under the
clocks, and the helper of the other benches models neither. The offset sigma
of 40 samples is 2.003 mV, just over its 2 mV. Of the stretch rows the
settling time holds at all 45 corners. The settling figure is measured with
the CMFB clocks held in phase 2. Each phase 2 pulls the differential output
toward zero, so the CMFB must be clocked by the stage's own phases, with
phase 2 beginning together with the amplifying phase. Clocked free at
100 MHz against the step, the output fails to settle to 0.1 %. mc_yield is
0.75. Of the ten samples that fail, seven draw more than 300 µA, three do not
settle their clocked start within the 0.1 mV of the bench, and one has a gain
of 40.9 dB. One of them fails two of these. The area has no figure until the
layout exists. The design review, section Review runs on the schematic, gives
the device margins and the runs behind these figures.
