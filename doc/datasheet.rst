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
therefore reaches about 64 dB at ``tt_27c_1v20`` although a single thin-oxide
device gives only 15 to 35.

The block makes its own input common-mode reference ``vcmi`` with a replica
half circuit, which holds the tail at about 0.17 V at every corner. The output
common mode follows ``vcm`` through a switched-capacitor CMFB that drives the
gates of M5 and M6 from ``cmfb``. A 10 µA reference current into ``iref`` sets
every bias. For example, at ``tt_27c_1v20`` the block draws 283 µA from
``vdd``.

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
helper never fights the circuit. Rows whose bench is not built yet are listed
as not measured. ``.venv/bin/python doc/make_datasheet.py`` writes the table from the
run in ``build/signoff/telescopic_ota`` and ``.venv/bin/python doc/plots.py`` draws the
plot from the same run, so both are remade after each whole run.

.. include:: datasheet_results.rst

.. figure:: bode_tt_27c_1v20.png
   :width: 60 %

   Open-loop differential response of the ac bench at ``tt_27c_1v20`` in the
   run named above, after the systematic offset is applied.

The schematic misses dc_gain, ugbw and swing at the fifteen 85 °C corners. The
auxiliary amplifier of the NMOS cascodes holds their gates too low there, so X
sits at 0.21 V to 0.24 V and M1 works below Vdsat. The gain at balance then
falls under 60 dB, which leaves no span at 60 dB and a swing of 0 Vpp. At the
other 30 corners the least swing is 0.642 Vpp at ``ss_27c_1v08``. The offset
sigma misses its row for the same operating point, which lets the offset of
the auxiliary amplifier at X reach the input. The design review, section
Review runs on the schematic, gives the device margins behind these figures.
