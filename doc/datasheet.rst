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
gates of M5 and M6 from ``cmfb``. A 10 µA reference current into ``iref`` sets
every bias, and a series resistor and capacitor on ``iref`` damp the loop
that makes the tail's bias. For example, at ``tt_27c_1v20`` the block draws
283 µA from ``vdd``.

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
     - non-overlapping CMFB clocks of 100 MHz and their complements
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

On the schematic dc_gain, ugbw, the three phase margins, the swing and the
current hold at all 45 corners, and the offset sigma holds over its 40
samples. The auxiliary amplifier of the NMOS cascodes holds X at 0.31 V to
0.33 V at the 85 °C, 1.08 V corners, which keeps M1 in saturation, and the
gain at ±0.25 V of differential output stays above 60 dB there. The thinnest
margins are those of boost_phase_margin, the offset sigma and ugbw at
``ff_85c_1v32``. The op bench puts the output common mode from 2.6 mV below
to 3.1 mV above ``vcm`` over the 45 corners.

Five rows are open today. cm_error and our own cm_agree get no figure, because
neither start of the cmfb bench settles within its 15 cycles at any corner.
In the first phase 1 the refresh capacitors pull ``vbp`` far from its diode,
and the bias does not recover within the run. Until the start-up is mended,
the clocked loop is judged only from the helper's operating point, in the
design review (section Review runs on the schematic, R7 and R14), where it
settles within 3.4 mV of ``vcm``. mc_yield is 0, because each yield sample
ends with the same clocked start and fails it. Without that start all 40
samples would pass, with the current of the worst sample at 299.9 µA. The
settling time misses its stretch row of 20 ns at 16 corners, up to 25.9 ns at
``ss_27c_1v08``, where a slow tail of about 1 mV follows the main pole. The
area has no figure until the layout exists. The design review, section Review
runs on the schematic, gives the device margins behind these figures.
