cap_cmim unit array
===================

The ``cap_array`` primitive (``russet/primitives/cap_array.py``) draws a set of
capacitors as square ``cap_cmim`` units on one grid, places the units of every
capacitor in a common-centroid pattern, and surrounds them with a ring of dummy
units. The OTA's CMFB capacitors Cc and Cs will be drawn with it, and the
MDAC's Cs and Cf in the next release.

Design
------

A unit is drawn by our own laygo2 template, ``cmim_unit``, never by the kit's
PCell. It is a MIM square on a Metal5 bottom plate that encloses it by Mim.c,
with Vmim cuts at least Mim.d inside the MIM and a TopMetal1 top plate over the
cuts. Every rule value comes from ``tech.RULES`` under the kit's name.

We give the generator the capacitors as unit counts and the side of a unit in
um, for example ``{"cc_p": 2, "cc_n": 2, "cs_p": 2, "cs_n": 2}`` and 6.4. The
active units fill the most nearly square grid whose size is the total count.
Each unit of a pair sits at the mirror image of the other through the centre of
the array, so every capacitor's centroid is the centre. Pairs are dealt to the
capacitors in turn, and the last unit of an odd count takes the centre. The
array ``cap_ota`` reads ``cc_p cc_n cs_p cs_n`` over ``cs_n cs_p cc_n cc_p``.

A channel of Metal4 tracks runs below every row of units. The tracks of the
bottom plates lie nearest the row, the tracks of the top plates below them, and
a shield on the dummy net below all. A Metal5 tab takes each bottom plate down
through Via4 to its track, and a TopMetal1 tab takes each top plate through
TopVia1 and Via4 to its own. Metal3 trunks left of the ring join each net's
tracks. This order keeps every top plate's wiring away from its own bottom
plate's, so that the wiring adds the same small capacitance to every unit and
the ratios hold. The dummy units have both plates on one Metal5 ring, which
also holds both ends of every shield.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Metal
     - Description
   * - ``{cap}_top``
     - Metal3
     - top plate of capacitor ``cap`` (the MIM and TopMetal1)
   * - ``{cap}_bot``
     - Metal3
     - bottom plate of capacitor ``cap`` (Metal5)
   * - dummy net, ``vss`` unless named
     - Metal5
     - both plates of every dummy unit

Refused input
-------------

The generator and the schematic writer refuse, with a one-line ``ValueError``
and before anything is drawn, a unit side narrower than Mim.a, a unit whose area
lies outside Mim.f and Mim.g, a side off the 5 nm grid, a count below one, more
than one capacitor with an odd count (no common centroid exists then), a name
that is not a lower-case net name or that repeats a plate net, and any kit but
``ihp-sg13g2``.

Schematic and LVS
-----------------

``russet.netlist.cap_array_netlist`` writes one ``cap_cmim`` per active unit,
top plate first, as Magic extracts it. The dummy units are left out. The LVS
inside ``signoff`` drops a device whose terminals all lie on one net, so the
dummies with both plates on ``vss`` match nothing and need nothing. The dummy
net stays a port of the schematic, because the ring is drawn on it.

Bench
-----

``benches/cap.sp`` measures each capacitor in an instance of its own. It drives
the bottom plate with 1 V AC at 1 MHz and holds the top plate at 0 V through a
source, whose current is j ω C, while every other port is grounded. The
capacitance of either plate to the substrate, the dummies or another capacitor
therefore carries no current through that source. The bench prints each value,
the mean unit (the total over the total count) and the worst ratio error
(the largest ``|value / units / mean unit - 1|``).

The rows in ``signoff/primitives.toml`` hold the mean unit within 10 % of the
kit's area density (cmim_caspec, 1.5 fF/µm²) times the unit's area, and the
ratio error at 0.5 % at most. The sign-off run on the extracted netlists gave
these figures at ``tt_27c_1v20``. The other two corners differ by less than
0.05 %, because the kit's capacitor corner stays typical in every run.

.. list-table::
   :header-rows: 1

   * - Cell
     - Capacitors (units)
     - Unit side
     - Mean unit
     - Worst ratio error
   * - ``cap_small``
     - ca (1), cb (2)
     - 4 µm
     - 25.11 fF
     - 0.074 %
   * - ``cap_ota``
     - cc_p, cc_n, cs_p, cs_n (2 each)
     - 6.4 µm
     - 63.15 fF
     - 0.010 %
