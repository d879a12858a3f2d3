SOUBIQ core layout
==================

1 Design
--------

The biquad core, soubiq_core, is drawn by ``layout/soubiq_core.py`` with gdstk
into build/gds/soubiq_core.gds (``make layout``). It holds the fourteen filter
inverters, the replica inverter, two dummy units and the integrating capacitors
C1 and C2. Every unit is one sg13_lv_nmos of 0.5 um by 40 um and one
sg13_lv_pmos of 1 um by 20 um, as in the schematic.

.. image:: layout_core.png
   :width: 100%

The plot above is written by ``layout/plot_core.py`` from the GDS.

2 Floorplan
-----------

The inverters stand in one row of 17 columns at a pitch of 4.2 um, with C1 on
the left and C2 on the right. Each column is one unit, with its NMOS in the
lower half and its PMOS in the upper half, both with the channel running
vertically. Nine Metal3 tracks run across the row between the two halves and
carry the signal nets (vin1, vin2a, vin2b, vin3, vcm, vo, v2b, v2 and u1).
Each unit joins its two gates and its two drains by Metal2 straps, and each
strap drops a Via2 on its own track only. The u1 track continues to the top
plate of C1, and the v2 track to the top plate of C2, each through a via stack
from Metal3 to TopMetal1.

The outline of the block and its parts are given below.

.. list-table::
   :header-rows: 1

   * - Part
     - Size
   * - Core, bounding box
     - 243.1 um x 83.5 um, 20,299 um2
   * - Inverter row, 17 columns
     - 71.9 um x 72.4 um
   * - C1, 2 x 2 units of 40.55 um, Metal5 plate
     - 83.5 um x 83.5 um, 6,577 um2 of MIM
   * - C2, 2 x 2 units of 38.75 um, Metal5 plate
     - 79.9 um x 79.9 um, 6,006 um2 of MIM

The kit allows at most 5,625 um2 of MIM in one device (MIM.g), so C1 and C2
are each split into four equal cap_cmim units in the schematic and in the
layout. Four units of half the side keep exactly the area of the single square
that was sized. The four units of a capacitor share one Metal5 bottom plate on
vss and one TopMetal1 plate.

3 Matching
----------

The replica sits in the centre column, and every pair of equal filter units
sits at mirror positions about it, so the centroid of the units on VREG falls
on the replica. The integrators xint1 and xint2 are its nearest neighbours,
because the replica's current sets their gm directly. The column order is
given below, from left to right.

.. list-table::
   :header-rows: 1

   * - Columns
     - Units
   * - 0 and 16
     - dummy
   * - 1 and 15
     - xloadoa, xloadob
   * - 2 and 14
     - xsum3a, xsum3b
   * - 3 and 13
     - xsum2a, xsum2b
   * - 4 and 12
     - xin2a, xin2b
   * - 5 and 11
     - xin1, xload2b
   * - 6 and 10
     - xinv2b, xdamp
   * - 7 and 9
     - xint1, xint2
   * - 8
     - xrep

Every unit is drawn the same way round, with the NMOS source at the bottom
and the PMOS source at the top, so no unit is a mirror image of another. Every
PMOS has a well of its own, 1.93 um from the next, with the same tie along its
top and left side. The replica's well is therefore no different from the
others, although it alone is tied to vrep. The two dummy columns at the row
ends have every terminal tied to vss (NMOS) or VREG (PMOS), and LVS drops them.

A substrate tie runs under the row and up between every two columns, so every
part of an NMOS lies within 3 um of a tie (LU.b). The side strip of each well
tie keeps the drain end of the 20 um PMOS within 20 um of its tie (LU.a).

4 Ports
-------

Every port is labelled on metal in the top cell, as listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - vss
     - Metal1
     - rail under the row, left end
   * - vreg
     - Metal2
     - rail over the PMOS ties, right end
   * - vrep
     - Metal1
     - above the replica column
   * - vin1, vin2a, vin3, vcm
     - Metal3
     - track ends at the left of the row
   * - vin2b, vo
     - Metal3
     - track ends at the right of the row

The level above reaches the Metal3 ports from Metal4.

5 Verification
--------------

``signoff run signoff/soubiq_core.toml`` ends with SIGNOFF PASS: zero errors
in the kit's KLayout deck (density and antenna rules are not run on the
block), an LVS match after the dummies are dropped, 300 fF of extracted wiring
capacitance, and the planted fault caught. That fault (tests/faults) draws
every PMOS well one pitch wider, so the wells merge and LVS finds vrep shorted
to vreg.

The configuration's own row, core_f0, drives vin2a of the core alone. The
replica takes the bench's PTAT control current on VREP, and an ideal follower
copies VREP onto VREG in place of the regulator. f0 is the peak of the
band-pass gain at vo, found by an ngspice measure. The limit is the
specification's f0 range, 5192 Hz to 7788 Hz.

6 Results
---------

The table below gives the three rows that the specification judges on the
extracted core, with the schematic core beside them. The extracted figures
are from ``signoff run signoff/soubiq.toml`` in CI, and the schematic ones from
``signoff sim signoff/soubiq.toml ac supply psrr --samples 0 --schematic``. In
both the regulator, start-up and buffer are schematics.

.. list-table::
   :header-rows: 1

   * - Row
     - Netlist of the core
     - typ
     - slow_cold
     - fast_hot
   * - f0
     - schematic
     - 6530 Hz
     - 5979 Hz
     - 7079 Hz
   * - f0
     - extracted layout
     - 6482 Hz
     - 5938 Hz
     - 7022 Hz
   * - f0_supply_shift
     - schematic
     - 0.057%
     - 0.086%
     - 0.111%
   * - f0_supply_shift
     - extracted layout
     - 0.055%
     - 0.087%
     - 0.110%
   * - psrr
     - schematic
     - 56.9 dB
     - 54.7 dB
     - 56.8 dB
   * - psrr
     - extracted layout
     - 56.9 dB
     - 54.7 dB
     - 56.7 dB

Wiring lowers f0 by 0.7% to 0.8% at every corner, and the extracted core
reads 6482 Hz at typ, 0.1% under 6.49 kHz. Most of the shift is the
capacitance of the u1 and v2 tracks and straps to vss and VREG (about 40 fF and
75 fF), against 9.9 pF and 9.0 pF, and the extraction holds 300 fF of wiring in
all. C1 and C2 were sized 3% below the first cut before the core was drawn, so
that the extracted f0 would land on 6.49 kHz. Supply rejection and the supply
shift of f0 do not move with the layout, because they are set by the
regulator and the buffer.

The core_f0 row reads 6448 Hz, 5904 Hz and 6992 Hz at typ, slow_cold and
fast_hot on the extracted core (``signoff run signoff/soubiq_core.toml`` in CI).
