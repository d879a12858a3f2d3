SOUBIQ layout
=============

1 Design
--------

The biquad core, soubiq_core, is drawn by ``layout/soubiq_core.py`` with gdstk
into build/gds/soubiq_core.gds (``make layout``). It holds the fourteen filter
inverters, the replica inverter, two dummy units, the fixed parts of the
integrating capacitors C1 and C2, and one binary trim bank on each of them with
its five switches.

Every unit inverter is a series stack of four sg13_lv_nmos of 0.5 um by 10 um
and a series stack of two sg13_lv_pmos of 1 um by 10 um, each stack with one
gate. The stacks keep every device inside the range that the kit's models are
fitted for (L up to 10 um), and they have the gate area and total length of
the single devices that they replace.

.. image:: layout_core.png
   :width: 100%

The plot above is written by ``layout/plot_layout.py`` from the GDS.

2 Floorplan
-----------

The inverters stand in one row of 17 columns at a pitch of 4.2 um, with the
fixed part of C1 on the left and that of C2 on the right, and each trim bank
outside its fixed part. Each column is one unit, with its NMOS stack in the
lower half and its PMOS stack in the upper half, both with the channel running
vertically. The gates of a stack are fingers of one poly comb across one Activ
strip, 0.4 um apart, and the diffusion between two fingers is the stack node.
It carries no contact, so each stacked device takes half of its area and
perimeter as its junction in the schematic.

Nine Metal3 tracks run across the row between the two halves and carry the
signal nets (vin1, vin2a, vin2b, vin3, vcm, vo, v2b, v2 and u1). Each unit
joins its two gates and its two drains by Metal2 straps, and each strap drops
a Via2 on its own track only. The u1 track continues to the top plate of C1,
and the v2 track to the top plate of C2, each through a via stack from Metal3
to TopMetal1. Each bank's TopMetal1 sheet is joined to its fixed plate by a
TopMetal1 bridge.

A trim bus of five Metal3 lines, trim4 on top, runs the width of the block
under everything else and carries the trim pins to both banks. A vss rail on
Metal1 with its substrate tie runs above the bus under the switches and joins
the row's vss rail through Metal1 straps beside the row.

The outline of the block and its parts are given below.

.. list-table::
   :header-rows: 1

   * - Part
     - Size
   * - Core, bounding box
     - 313.8 um x 95.9 um, 30,090 um2
   * - Inverter row, 17 columns
     - 71.9 um x 74.0 um
   * - C1 fixed part, 2 x 2 units of 37.02 um on one Metal5 plate
     - 76.4 um x 76.4 um, 5,482 um2 of MIM
   * - C2 fixed part, 2 x 2 units of 34.54 um on one Metal5 plate
     - 71.5 um x 71.5 um, 4,772 um2 of MIM
   * - C1 bank, 31 units of 8.655 um in 4 x 8 places
     - 41.5 um x 83.7 um, 2,322 um2 of MIM
   * - C2 bank, 31 units of 8.44 um in 4 x 8 places
     - 40.7 um x 82.0 um, 2,208 um2 of MIM

The kit allows at most 5,625 um2 of MIM in one device (MIM.g), so each fixed
part is four equal cap_cmim units in the schematic and in the layout. The four
units share one Metal5 bottom plate on vss and one TopMetal1 plate.

3 Trim banks
------------

Each bank holds 31 equal MIM units in binary groups of 16, 8, 4, 2 and 1
(instances xb1_* on u1 and xb2_* on v2). Every unit has its top plate on the
signal node, like the fixed part, and the bottom plates of a group meet at one
net (k1_4 to k1_0 and k2_4 to k2_0) that one sg13_hv_nmos switch takes to vss
(xs1_* and xs2_*). The switch gates are the trim pins, so a set bit adds its
group to the node and a higher code lowers f0. The reset code is 16 (10000b).

The unit is sized on the whole node capacitance, because the gates and the
wiring on each node are not scaled by the bank. With the extracted core at
typ and code 16, u1 carries 10.40 pF and v2 9.89 pF, of which 0.215 pF and
0.814 pF are the inverter gates and junctions and 0.115 pF and 0.160 pF the
wiring. One unit step adds 113.1 fF on u1 and 107.6 fF on v2, 1.088% of
either node, so the two nodes scale together and Q holds at every code. These
node figures come from an AC current into u1 or v2 of the core_f0 bench at
200 kHz, read as the imaginary part of the admittance.

The first bank, with a unit of 1.16% of the node, made the largest step
1.50% (into code 2), at the limit of 1.5%, so the unit was set to 1.09%. That still leaves code 0 about 21% above and code 31 about 14% below
the reset code's f0, against 15.4% and 12.8% needed.

The units of each bank stand in 4 columns and 8 rows with 1.9 um between MIM
edges. The groups are placed about a common centroid at the middle of the
bank, as shown below with rows bottom up and columns counted from the fixed
part outward. Only bit 0 and one empty place sit off the centroid.

.. list-table::
   :header-rows: 1

   * - Row
     - Bits in columns 0 to 3
   * - 0, 1, 6, 7
     - 4 4 4 4
   * - 2, 5
     - 3 3 3 3
   * - 3
     - 2 2 1 0
   * - 4
     - empty, 1, 2, 2

Neighbouring units of one bit share a Metal5 plate, and plates of different
bits stand 0.7 um apart. Each plate reaches its switch through a via stack in
its lower margin and a Metal2 lane down under the bank. Where a bit has two
plates, their lanes meet on a Metal3 join below the bank. The lanes were
first drawn on Metal4, where a lane passing under another bit's plate coupled
the two bottom plates by up to 6 fF and made the step into code 2 1.41%.
On Metal2 the same step is 1.35%.

4 Switches
----------

Every switch is an sg13_hv_nmos of 0.3 um by 0.6 um, drawn as the kit's nmosHV
cell draws it, with 0.34 um of diffusion on each side of the gate and
ThickGateOx 0.27 um round the Activ and 0.34 um round the GatPoly. Its drain
rises to its lane through a via stack and its source drops to the vss rail.

An off switch is a conductance in series with its group, and at fast_hot that
conductance loads the node like a resistor. The off conductance of one switch
at zero drain voltage is listed below, from a one-switch AC run at 6.49 kHz
with gate and source at 0 V, on the schematic device. That run's deck is not
kept in the project.

.. list-table::
   :header-rows: 1

   * - Device
     - typ
     - slow_cold
     - fast_hot
   * - sg13_hv_nmos 0.3 um x 0.6 um (drawn)
     - 0.00006 nS
     - 0.000002 nS
     - 0.0078 nS
   * - sg13_hv_nmos 0.3 um x 0.45 um
     - 0.0003 nS
     - 0.000003 nS
     - 0.052 nS
   * - sg13_lv_nmos 0.3 um x 0.45 um
     - 0.98 nS
     - 0.016 nS
     - 44 nS

With five switches on a node the drawn devices load each node by 0.039 nS at
fast_hot, against a budget of 0.3 nS. At 0.45 um the sum would be 0.26 nS,
which is why the gate is 0.6 um long. An on switch is 32 kOhm at slow_cold
and 1.08 V, which puts the pole of the 16-unit group near 2.7 MHz.

5 Matching
----------

The replica sits in the centre column. Every pair of equal filter units and
every ratio pair sits at mirror positions about it, so a linear gradient along
the row cancels in each pair's sum and in the product of the two integrators.
The inverting-stage pair xinv2b and xload2b is next to the replica, because
its ratio is the one term that a gradient still moves, by the pair's distance
from the centre. The column order is given below, from left to right.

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
     - xint1, xint2
   * - 6 and 10
     - xdamp, xin1
   * - 7 and 9
     - xinv2b, xload2b
   * - 8
     - xrep

Every unit is drawn the same way round, with the NMOS source at the bottom
and the PMOS source at the top, so no unit is a mirror image of another. Every
PMOS has a well of its own, 1.93 um from the next, with the same tie along its
top and left side. The replica's well is therefore no different from the
others, although it alone is tied to vrep. The two dummy columns at the row
ends have every terminal tied to vss (NMOS) or VREG (PMOS), and their stack
nodes are contacted and tied as well, so that every dummy device is shorted
and LVS drops it.

A substrate tie runs under the row and up between every two columns, so every
part of an NMOS lies within 3 um of a tie (LU.b). The side strip of each well
tie keeps the drain end of the PMOS stack within 20 um of its tie (LU.a).

``python3 scripts/core_gradient.py build/gradient`` runs the core_f0 bench at
typ on copies of the schematic core in which both thresholds of every unit are
raised by 0.2 mV for each column of distance from the replica (negative on the
left). It runs the drawn order and the order drawn before, in which xinv2b
and xload2b stood in columns 6 and 11. The results are given below against
the run without a gradient (6543.2 Hz, Q 1.0065).

.. list-table::
   :header-rows: 1

   * - Column order
     - f0
     - Q
   * - Drawn
     - +0.29%
     - -0.26%
   * - Before the redraw
     - +0.71%
     - +1.43%

6 Ports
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
   * - trim4 to trim0
     - Metal3
     - bus ends at the left edge, trim4 on top

The level above reaches the Metal3 ports from Metal4.

7 Verification
--------------

``signoff run signoff/soubiq_core.toml`` ends with SIGNOFF PASS: zero errors
in the kit's KLayout deck (density and antenna rules are not run on the
block), an LVS match after the dummies are dropped, 790 fF of extracted wiring
capacitance, and the planted fault caught. That fault (tests/faults) draws
every PMOS well one pitch wider, so the wells merge and LVS finds vrep shorted
to vreg. ``make rules`` reports no LU.b and no wide-space violation.

The configuration's own row, core_f0, drives vin2a of the core alone at code
16. The replica takes the bench's PTAT control current on VREP, and an ideal
follower copies VREP onto VREG in place of the regulator. f0 is the peak of
the band-pass gain at vo, found by an ngspice measure. The limit is the
specification's f0 range, 5192 Hz to 7788 Hz. The row reads 6453 Hz,
5914 Hz and 6972 Hz at typ, slow_cold and fast_hot on the extracted core.

8 Results
---------

The table below gives the band-pass figures of the whole circuit with the
extracted core and the regulator, start-up and buffer as schematics, at code
16, from ``signoff sim signoff/soubiq.toml ac supply psrr --corner
typ,slow_cold,fast_hot --samples 0``. At slow_cold the benches stop on their
working-state check, because VREG stands 2.1 mV above VREP (VREP 732.6 mV)
against a bound of 2 mV. The slow_cold f0 and Q were read from that run's
ac.dat and are not a sign-off figure, and the supply and psrr rows were not
measured there.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow_cold
     - fast_hot
   * - f0
     - 6495.4 Hz
     - 6009.4 Hz
     - 7001.2 Hz
   * - Q
     - 0.999
     - 0.993
     - 0.983
   * - f0_supply_shift
     - 0.042%
     - not measured
     - 0.062%
   * - psrr
     - 58.6 dB
     - not measured
     - 56.4 dB

The trim codes were swept with the trim_sweep deck, which runs the ac bench at
all 32 codes, on the same netlists at typ and fast_hot. The codes that bound
the span and the reset code are listed below.

.. list-table::
   :header-rows: 1

   * - Code
     - f0 at typ
     - Q at typ
     - f0 at fast_hot
     - Q at fast_hot
   * - 0
     - 7884.3 Hz (+21.4%)
     - 1.0157
     - 8476.5 Hz (+21.1%)
     - 1.0024
   * - 15
     - 6573.4 Hz
     - 1.0004
     - 7084.6 Hz
     - 0.9841
   * - 16
     - 6495.4 Hz
     - 0.9993
     - 7001.2 Hz
     - 0.9827
   * - 17
     - 6425.4 Hz
     - 0.9985
     - 6926.6 Hz
     - 0.9818
   * - 31
     - 5587.4 Hz (-14.0%)
     - 0.9902
     - 6031.9 Hz (-13.8%)
     - 0.9705

Every step lowers f0. The largest step is 1.35% at typ (into codes 2 and 8)
and 1.34% at fast_hot (into code 8), and the smallest is 0.90% at typ and
0.88% at fast_hot (into code 30). The step into a code that sets a higher bit
and clears the lower ones is up to 0.16% larger than its neighbours, because a
larger group carries more plate and lane wiring than the groups it replaces.

9 Regulator
-----------

The regulator, soubiq_reg, is drawn by ``layout/soubiq_reg.py`` into
build/gds/soubiq_reg.gds, 643.9 um by 151.1 um (97,295 um2), of which
42,912 um2 is MIM. Its width is set by Rz, an rhigh strip of 0.5 um with
eleven legs of 527 um, which lies on its side in its own n-well on vdd and is
drawn as the kit's PCell draws it, so that LVS matches its length. The n-well
under Rz holds the pass gate's side of the resistor to vdd, as the design
notes require.

.. image:: layout_reg.png
   :width: 100%

The bands of the block are listed below from the bottom up.

.. list-table::
   :header-rows: 1

   * - Band
     - Contents
   * - Device row, 0 to 43 um
     - NMOS: input pair, five tail fingers, the thick-oxide switches and the
       enable NMOS. PMOS well: mirror, pass device, gate pull-up and enable
       PMOS
   * - Channel, 44 to 59 um
     - 24 Metal3 tracks, one a net, with the ports labelled at the left edge
   * - Via band, 60 um
     - via stacks from Metal2 to TopMetal1 for the MIM plates
   * - Rz band, 62 to 72 um
     - Rz over its n-well, with a tie along the well strapped to vdd
   * - MIM row, 74 to 149 um
     - C_cm (3 x 66.33 um) and C_ref (3 x 74.13 um) on one vss plate, Cc
       (3 x 66.4 um) on a vdd plate

Every MOS is a column with its channel vertical and each stack node
contacted, and each node reaches its own track through a Metal2 lane. A
substrate tie stands between every two NMOS columns and n+ ties run along the
edges of the PMOS well, so LU.a and LU.b hold. The inner nets that the
benches' nodesets name are labelled on their tracks, so the extracted netlist
keeps their names.

The input pair and the mirror are each two adjacent columns, xin1 and xin2,
xld1 and xld2, between dummy columns of the same size with every terminal on
vss or vdd, so that both devices of a pair see the same neighbours. A
common-centroid order in half-width columns (xin1, xin2, xin2, xin1) was drawn
and passed DRC, LVS and every nominal row, but it left 9 of 30 mismatch
samples of the ac and psrr decks in the dead operating point at slow_cold
(SOUBIQ design failures, section 2.13). The kit's mismatch models have no
gradient, so the centroid's gain is not simulated, and over 30 samples at typ
the amplifier offset had a sigma of 0.55 mV with one column a device against
0.44 mV in the centroid order. The centroid order waits for a start-up that
also acts in DC.

The pass-gate track lies between the vdd track and the mirror-gate track,
which both follow vdd. Beside VREG it cost 1.9 dB of supply rejection at typ.

The devices take the left 160 um of the block, and the 480 um by 55 um below
Rz to their right holds no device. Rz's legs and the row of nine MIM units
set the width, and folding both to shorten the block is left to the macro's
floorplan.

10 Start-up
-----------

The start-up, soubiq_start, is drawn by ``layout/soubiq_start.py`` into
build/gds/soubiq_start.gds, 17.4 um by 18.9 um (329 um2). The thick-gate
kick (0.6 um by 1 um) and its thick-gate switch (0.6 um by 0.45 um) stand as
two columns in a ring of substrate ties, and eight Metal3 tracks run above
them. The outline and the port tracks are where the earlier 10 um kick placed
them, and the left tie stands 1.85 um out for TGO.b. vdd and vcm reach no
device and are port stubs. The extraction holds 14.8 fF of wiring.

11 Decoupling bank
------------------

The bank, soubiq_dec, is drawn by ``layout/soubiq_dec.py`` into
build/gds/soubiq_dec.gds, 527.6 um by 548.8 um (289,590 um2), of which 83% is
gate.

.. image:: layout_dec.png
   :width: 60%

The 2400 fingers lie in 48 rows of 50, with 0.38 um of shared diffusion
between gates, all in one n-well on vss. Rows are placed in mirrored pairs
about a poly strap that joins the gates of both rows. A contacted n-well tie
strip carrying the vss bus runs between pairs, so every diffusion lies within
11 um of a well tie. The Metal1 gate straps run to a vreg spine on the right
edge and the vss buses to a vss spine on the left, and both spines carry
Metal2 with the port labels. A substrate tie ring on vss encloses the bank.
Only Metal1 and Metal2 are used, so the level above can route over it. The
block holds no N+ outside its n-well, so the project's LU.b script has
nothing to judge there and says so (``--pmos-only``).

12 Output buffer
---------------

The output buffer, soubiq_buf, is drawn by ``layout/soubiq_buf.py`` into
build/gds/soubiq_buf.gds. It measures 234.9 um by 129.2 um (30,364 um2,
soubiq_buf.area_um2 of ``signoff run signoff/soubiq_buf.toml``), of which
10,470 um2 is MIM in five cap_cmim units. Its bands are listed below from the
bottom up.

.. list-table::
   :header-rows: 1

   * - Band
     - Contents
   * - Device row, -1.2 um to 53.5 um
     - NMOS row in a substrate tie ring, then the n-wells of the mirror-gate
       filter (vbpd), of the bias and switches (vdd) and of the follower
       (vout)
   * - Channel, 54.8 um to 66.7 um
     - 20 Metal3 tracks, one a net, with the ports at the edges
   * - Via band, 68.3 um
     - via stacks from Metal2 to TopMetal1 for the MIM plates
   * - MIM row, 70.8 um to 128.0 um
     - C_f (xcf1, xcf2) on a vdd plate, C_b (xcb) and the latch capacitor
       (xcmil) on a boost plate, xcbn on a vss plate

Every MOS is a column with a vertical channel, as in the other leaves, and
every column hangs from the top of its row so that the lanes to the channel
are short. The stacks of ten (xmb2a to xmb2j and xbrl2a to xbrl2j) each stand
as two columns of five that meet on a track, which keeps the row 52 um tall.
The follower xmf is eight columns of 5 um by 1 um in an n-well of its own,
tied to vout and 3 um from the next well. xmr and xmb share a well on vbpd,
and every other PMOS stands in the vdd well.

The four bias copies stand two on each side of their reference (xmda, xmdb)
in one row between dummy stacks whose terminals are all on vdd. Each copy and
the reference is one column of two 0.6 um by 10 um devices with its source at
the bottom, so every stack of the row is drawn the same way round. xbyp and
xpu, the other devices on vbp, stand at the left end of the vdd well next to
the filter's well, which keeps vbp short.

Any coupling from a net that follows vdd onto vo or vout costs supply
rejection. vout therefore runs on the lowest track, where only the lanes
inside its span cross it, and vo runs on the next track over the follower
alone to its port at the right edge. The cascode node vx lies between quiet
tracks, and vbp between vsf and vdd. The boost plate lies over an n-well on
vdd, because over the substrate its 52 fF to vss slowed the release of the
start-up bypass (SOUBIQ design failures, section 5.9).

The ports are labelled on Metal3 in the top cell. vo ends at the right edge,
and vout, vss, vcm, enb, en and vdd end at the left edge, from the bottom up.

13 Verification of the new leaves
---------------------------------

Each new leaf has a configuration of its own, which judges DRC with the kit's
deck, LVS and one row on the extracted leaf, with the blocks around it as
schematics. The figures below come from ``signoff run`` on each.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Row
     - typ
     - slow_cold
     - fast_hot
   * - soubiq_reg
     - psrr (dB, at least 40)
     - 51.83
     - 55.21
     - 52.54
   * - soubiq_start
     - startup at 1.08 V (us, at most 5000)
     - 3298
     - 4189
     - 2494
   * - soubiq_dec
     - dec_capacitance (nF, at least 0.85)
     - 0.980
     - 1.165
     - 0.862
   * - soubiq_dec
     - dec_leakage (nA, at most 45)
     - 7.7
     - 2.2
     - 28.6
   * - soubiq_buf
     - psrr (dB, at least 40)
     - 50.34
     - 53.32
     - 50.78

Every configuration reports no DRC error and an LVS match. Extraction gives
1,270 fF of wiring capacitance in soubiq_reg, 16.7 fF in soubiq_start,
27.0 pF in soubiq_dec and 557 fF in soubiq_buf. The buffer's row comes from
the whole circuit with the extracted buffer, the other blocks as schematics
and the 2 pF ADC input on vout. The same bench with the schematic buffer
reads 52.26 dB, 55.42 dB and 53.12 dB, and about 14 fF from vbp to vss in the
extraction accounts for most of the difference. The planted fault of soubiq_reg straps Rz's n-well to
vss. LVS does not compare resistor bodies, so the psrr row catches it
(33.1 dB to 34.1 dB). The planted fault of soubiq_dec leaves the gate strap of
one row pair out, and LVS finds 101 devices against 1 on that net. The
planted fault of soubiq_buf ties the follower's n-well to vdd, and LVS finds
the follower's body on vdd where the schematic has vout. ``make
rules`` reports no LU.b and no wide-space violation on any drawn leaf.

14 Macro
--------

The macro, soubiq, is drawn by ``layout/soubiq.py`` into build/gds/soubiq.gds,
with its LEF abstract build/lef/soubiq.lef (``make macro``). It measures
679.87 um by 879.37 um (597,857 um2, soubiq.area_um2 of ``signoff run
signoff/soubiq_macro.toml``). The script draws no device. It places each leaf
from its GDS by its outline and takes every connection from the leaf's own
port labels, so a changed leaf needs only a rerun. At the top level Metal3
runs horizontally and Metal4 vertically, and the other layers are left to the
leaves.

.. image:: layout_macro.png
   :width: 70%

The regulator lies across the top with the core right under it, so vreg,
vcm and vrep each run as one straight Metal4 line from the core's track into
the regulator's track (101 um, 120 um and 93 um). The vreg line continues
129 um down through the core to the bank's vreg spine. The bank is turned a
quarter so that this spine faces the core, and it fills the lower part of the
macro. The start-up is turned a quarter as well and sits under the left end
of the regulator, each of its ports one Metal4 line up into the regulator's
track of the same net.

The buffer is mirrored and stands right of the core, so that its vo port
faces the core. vo leaves the core eastwards on Metal3 under the vss plate of
C2 and its bank and drops 38 um in the gap to the buffer (165 um in all), with
no other line beside it. The buffer's supplies and vout leave its far edge for
the rings and the right edge, so no supply line runs near vo. A channel of
Metal3 tracks at a 1 um pitch between the core and the start-up carries the
four inputs, vcm, ictl and en to the left edge, and enb from the regulator to
the buffer.

The supplies run in two rings 6 um wide, vss outside round the whole macro
over a substrate tie and vdd inside it on the left, top and right. The ring
sides are Metal4 and the top and bottom Metal3, so every pin crosses the
rings on Metal3. The LEF obstructs every metal over the whole outline except
the pins, TopMetal2 included, so that no chip route crosses the filter's
high-impedance nodes. ``make rules`` reports no LU.b and no wide-space
violation on the macro.

The leaves take 75% of the macro, with the outlines and areas below
(area_um2 of each leaf's own configuration).

.. list-table::
   :header-rows: 1

   * - Leaf
     - Outline (um)
     - Area (um2)
   * - soubiq_dec
     - 527.64 x 548.84
     - 289,590
   * - soubiq_reg
     - 643.87 x 151.11
     - 97,295
   * - soubiq_buf
     - 234.94 x 129.24
     - 30,364
   * - soubiq_core
     - 313.80 x 95.89
     - 30,090
   * - soubiq_start
     - 17.38 x 18.91
     - 329

Every pin is a Metal3 rectangle 1 um deep on the macro's edge, 0.3 um wide for
a signal and 2 um for a supply. The datasheet's pin table gives their
centres.

The wire loads of cells/soubiq.sp are the macro's extraction less each leaf's
own (``make wires``, extracted layout, capacitance only), listed below. They
replace the earlier estimates of 25 fF, 20 fF and 8 fF.

.. list-table::
   :header-rows: 1

   * - Net
     - Macro (fF)
     - Leaves (fF)
     - Top-level wiring (fF)
   * - vreg
     - 27,216.4
     - 27,164.5
     - 51.9
   * - vcm
     - 329.7
     - 245.5
     - 84.2
   * - vo
     - 95.9
     - 79.1
     - 16.8

signoff/soubiq_macro.toml judges the macro with the kit's DRC deck, LVS (295
devices and 15 ports), the LEF check and the band-pass f0 at vout on the whole
extracted macro at every corner. The LVS view is cells/soubiq.sp without its
wire loads, which are ideal capacitors for the whole-circuit benches and are
drawn here. The macro is simulated from its Magic extraction with the bank's
parallel fingers merged (2645 fingers into 212 devices) and its nets given
their schematic paths back, because the benches' nodesets name them. The f0
row takes 26 s for three corners on the merged netlist against 67 s unmerged,
and the two agree within 0.05%. The planted fault moves every channel pin's
label one track up, and LVS and the LEF check both catch it.
