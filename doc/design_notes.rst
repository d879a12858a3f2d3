SOUBIQ design notes
===================

1 Design
--------

SOUBIQ is a second-order universal Gm-C biquad in which every transconductor is
a subthreshold CMOS inverter of sg13_lv devices on an internal rail, VREG. A
replica inverter on VREP, with its input tied to its output, carries the PTAT
control current I_CTL and settles at the unit trip point, vcm. An error
amplifier copies VREP onto VREG through a PMOS pass device, so every filter
inverter carries the replica's current scaled by its width. A PMOS source
follower drives the band-pass output into the ADC's 2 pF.

Figures in these notes come from the schematic of the regulator, start-up and
buffer, with the core as named beside each figure (schematic, or extracted
from its layout). Those marked *sign-off* are from ``signoff run
signoff/soubiq.toml``, which simulates the extracted core, those marked *runs*
are from ``make runs``, which simulates the schematic core and keeps its
output in build/runs/summary.txt, and those marked *crossings* are from
``CROSSINGS_JOBS=7 make crossings`` with the extracted core.

2 Sizing
--------

Every device was sized from the gm/ID tables that ``make gmid`` writes into
gmid/ for sg13_lv_nmos and sg13_lv_pmos at L = 1, 2, 5 and 10 um and at each
corner. The table below gives the figures that set the core.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow_cold
     - fast_hot
   * - NMOS slope factor n (L = 10 um)
     - 1.22
     - 1.16
     - 1.24
   * - PMOS slope factor n (L = 10 um)
     - 1.15
     - 1.15
     - 1.15
   * - NMOS gm*ro at VGS 0.2 V (L = 10 um)
     - 49
     - 53
     - 45

The unit inverter is an NMOS of 0.5 um by 40 um and a PMOS of 1 um by 20 um,
each with 20 um2 of gate for matching. Both run near a gm/ID of 20/V, because
unequal gm/ID in the two devices makes a second harmonic in every cell. The
unit current is 10.5 nA at typ and the unit gm is 411 nS, a gm/I of 39/V
(runs, unit inverter). C1 is 9.9 pF and C2
9.0 pF of cap_cmim. C2 is drawn smaller because V2 carries four inverter gates,
and because the ratio restores the Q lost to the inverter's finite gain. Both
were scaled down by 3% from the first cut, because the drawn core's wiring
lowers f0 by about 0.7%, and the extracted core reads 6482 Hz at typ
(sign-off). Each is drawn as four equal units, because the kit allows at most
5,625 um2 of MIM in one device.

The inverter gain is 43.1 dB at typ, 43.9 dB at slow_cold and 39.7 dB at
fast_hot (runs, unit inverter). One lv NMOS can't
reach 46 dB at a drain voltage equal to the trip point, because its gm*ro stays
near 50 even at L = 10 um and barely rises beyond 40 um. The loss is taken up
in C2/C1, and the all-pass stays within 0.5 dB from f0/10 to 10 f0 at every
corner.

3 Rail regulation
-----------------

3.1 Why the rail is regulated
   In the published form of this biquad the inverters run from a split supply
   that sets their transconductance, and the filter is tuned by that supply.
   The inverter there runs from +-0.3 V and has 36.2 dB of supply rejection
   (Design of a Low-Power Universal Gm-C Filter in Sub-Threshold Region,
   M. Aghaei Jeshvaghani and M. Dolatshahi, in Persian, section 2, Table 1),
   and f0 moves from 626 Hz to 84.3 kHz as the supply goes from +-0.4 V to
   +-0.2 V (same paper, simulation results, Fig. 10). On a die that has digital
   logic beside the filter and a supply of 1.08 V to 1.32 V, that tuning would
   be noise and drift. SOUBIQ therefore sets VREG from the replica, which
   draws a PTAT current, and the chip supply reaches the filter only through
   the pass device, the amplifier and the bias sources.

3.2 Loop and compensation
   The rail must stay under 50 kOhm up to f0 and under 25 kOhm at 2 f0, because
   the inverters' PMOS carry half of every output current and the rail's
   voltage moves every trip point together. The 14 units load VREG lightly, so
   the rail's own pole on about 1 nF lies at a few hundred hertz, and the loop
   must hold the rail low well above it.

   The error amplifier is an NMOS pair (2 um by 10 um) with a PMOS mirror and a
   tail of five copies of the replica NMOS (about 52 nA at typ). VREG drives
   the non-inverting input on the mirror's diode side, because the pass PMOS
   inverts. A series Rz-Cc from the pass gate to vdd (20.5 MOhm of rhigh and
   20 pF of MIM) puts a zero near 390 Hz, close to the rail's load pole, so the
   loop keeps a high DC gain and crosses once near 5 kHz. VREG carries a PMOS
   depletion bank of about 0.96 nF at typ in its own leaf, soubiq_dec
   (section 9).

   Above the zero the loop gain is gm_amp Rz gm_pass over s C_dec, and the
   pole of Rz with the pass gate's capacitance is the next one out. The first
   circuit had three tail copies and 34 MOhm, and at ff MOS with wcs passives,
   0 C and 1.32 V that pole came close enough to the crossover to leave
   43.97 deg. The wider tail gives the same loop gain with a smaller Rz, so the
   rail impedance below the crossover, 1/(gm_amp Rz gm_pass), is unchanged
   while the gate pole moves out. Over the 60 crossings the margin is at least
   53.4 deg and the rail stays under 43.0 kOhm up to f0 (crossings).

   The input pair is 6 um by 30 um and the mirror 1.8 um by 30 um. An offset
   between VREG and VREP moves every unit current by about 1.4% per mV, and
   with the first pair (2 um by 10 um) and mirror (0.6 um by 10 um) it had a
   sigma of 1.3 mV over 30 samples. The larger devices keep every W/L and bring
   it to 0.43 mV, with 1.32 mV the largest of 90 samples (signoff sim ac with
   30 samples at each corner).

   The figures below are from sign-off (loop bench, extracted leaves).

   .. list-table::
      :header-rows: 1

      * - Figure
        - typ
        - slow_cold
        - fast_hot
      * - DC loop gain (positive is negative feedback)
        - 260
        - 199
        - 320
      * - Phase margin (deg)
        - 65.0
        - 62.0
        - 69.5
      * - Crossover (kHz)
        - 5.23
        - 5.13
        - 4.69
      * - Rail impedance, largest from DC to f0 (kOhm)
        - 29.5
        - 25.8
        - 37.9
      * - Rail impedance at 2 f0 (kOhm)
        - 15.9
        - 13.4
        - 17.3

   The crossover is higher than the 1 kHz of the plan. Below the crossover the
   rail impedance is about 1/(2 pi fc C_dec), so a 1 kHz loop on 1 nF leaves
   160 kOhm at f0. The amplifier's noise on the rail is therefore spread to
   about 5 kHz, and the whole output noise is 73.7 uVrms at typ and 79.6 uVrms
   at fast_hot (sign-off), against 120 uVrms allowed.

   The noise bench gives the control current the shot noise of a 1:1 mirror in
   weak inversion, 4qI, because a real PTAT source is a mirror. Without it the
   output noise at typ is 72.9 uVrms, so the source adds 13.2 uVrms in
   quadrature (runs, schematic core).

3.3 Ideal rail beside the real one
   The run below replaces the regulator's output with an ideal copy of VREP
   (runs/soubiq_ideal_rail.sp), so the difference is what the rail's impedance
   and its signal current cost.

   .. list-table::
      :header-rows: 1

      * - Corner
        - f0, real rail (Hz)
        - f0, ideal rail (Hz)
        - Q, real
        - Q, ideal
        - THD, real (%)
        - THD, ideal (%)
      * - typ
        - 6530
        - 6486
        - 0.987
        - 1.001
        - 0.44
        - 0.56
      * - slow_cold
        - 5979
        - 5937
        - 0.981
        - 0.995
        - 0.31
        - 0.37
      * - fast_hot
        - 7079
        - 7031
        - 0.980
        - 0.990
        - 1.24
        - 1.34

   The real rail raises f0 by 0.7% and lowers Q by 1.0% to 1.4%, far from the
   11% and Q = 0.56 of a 20 pF rail (runs, schematic core).

3.4 Supply current
   The idle supply current of each block is given below from a transient of
   runs/currents.sp (runs, schematic core). The power row is judged by
   sign-off on the whole circuit, 0.464 uW at typ.

   .. list-table::
      :header-rows: 1

      * - Block
        - typ (nA)
        - slow_cold (nA)
        - fast_hot (nA)
      * - Control current (bench PTAT source)
        - 10.5
        - 9.5
        - 12.0
      * - Regulator with core, amplifier and C_dec leakage
        - 208
        - 185
        - 256
      * - Buffer with its bias
        - 168
        - 148
        - 199

   The buffer runs its follower at about 130 nA (four times a reference of
   three replica NMOS), above the 100 nA that its pole with 2 pF needs, so the buffer
   is the first place to save power if the 0.5 uW stretch row must hold at
   every corner.

4 Start-up
----------

A supply ramp leaves C_ref, C_cm and C_dec empty and the control current dead.
As VDD rises the PTAT source charges C_ref (25 pF) and the replica raises vcm on
C_cm (20 pF). vcm biases the amplifier's tail and the loop then charges C_dec
through the pass device. soubiq_start is one thick-gate NMOS, xkick (0.6 um
by 1 um), from the pass gate to VREG with its gate on VREP, and a thick-gate
en switch, xkoff (0.6 um by 0.45 um), in series on its source side. The
control current holds VREP at the replica's level in every DC solution, and
whenever VREG lies a threshold below VREP, xkick pulls the pass gate down with
37 nA (ff, 0 C) to 0.33 uA (slow_cold) without waiting for vcm and the
amplifier's tail. A rail at vss with the gate at vdd is therefore no DC
solution. Regulated, VREG sits 0.2 mV to 0.3 mV above VREP, so the kick's VGS
is slightly negative. The start-up bench checks that VREP, vcm and VREG are
all below 10 mV before the ramp, and counts the time until VREG and vout each
stay within 1 mV of their final values.

A thick gate is used because a thin one at VGS = 0 conducts 0.16 nA to
0.39 nA at fast_hot, against 50 pA allowed into the pass gate. The earlier
kick, a 2 um by 10 um lv NMOS gated from vcm, acted only once vcm was up, and
the dead states that benches met (VREP 8 mV to 11 mV, VREG near 0) were where
ngspice's last fallback, a 10 us pseudo-transient from zero, stops. A deck of
the schematic cells with the bench's control current and drivers and no
nodesets now reaches the working state at typ, slow_cold and fast_hot
(tests/test_plain_deck.py), and so do all 60 crossings with the benches'
nodesets. The fallbacks that remain follow Newton's path through the
decoupling bank's gate current, which the start-up's drive does not change
(SOUBIQ design failures, section 2.15).

The buffer's bias has a slow path of its own. Its mirror gate vbp is filtered
by xmr, a MOS resistor of about 100 MOhm at slow_cold, and 9.7 pF, which needs
about 1 ms for each decade of settling, while the reference vbpd keeps moving
until VREP has settled. A PMOS bypass, xbyp, ties vbp to vbpd from the supply
ramp on. Its gate comes through an inverter from boost, which xcb couples up
with the ramp. Once vout is up, a branch of about 0.12 I_CTL drains boost, so
the bypass lets go about 1.5 ms later, and xhold then latches boost at vss.
Without the bypass vout needed 5.58 ms at ss, 0 C and 1.08 V, and the worst
crossing now reads 4.26 ms (crossings). Both parts of the latch sit at a rail
when released and draw no static current.

The run below removes soubiq_start (runs/soubiq_no_start.sp).

.. list-table::
   :header-rows: 1

   * - Corner (VDD)
     - With soubiq_start (us)
     - Without soubiq_start (us)
   * - typ (1.20 V)
     - 3497
     - 3511
   * - slow_cold (1.08 V)
     - 4260
     - 4260
   * - fast_hot (1.32 V)
     - 2428
     - 2430

The leakage run (runs/leakage.sp) probes the released start-up device in the
running circuit and holds a second regulator's rail at the running VREG with
its pass device off. The released start-up leaks 0.42 fA at typ and 5.7 fA
at fast_hot and 1.32 V, against 50 pA allowed, and C_dec with the off pass
device leaks 11.9 nA at typ and 43.3 nA at fast_hot, against 45 nA allowed
(runs, schematic).

Without soubiq_start the loop still starts, because the polarity of the loop
lets vcm bias the tail as soon as the replica runs. The time is set by I_CTL
charging C_ref and C_cm and by the buffer's bias, not by the loop, so the two
columns differ by under 15 us. soubiq_start is kept so that start-up does not
rest on the loop's own polarity alone.

5 The vcm pin
-------------

The replica's NMOS carries I_CTL less whatever the user draws from vcm, so a
load on vcm lowers every unit current. With 1 nA drawn from vcm, f0 falls from
6530 Hz to 6304 Hz (3.5%) at typ (runs, schematic core). vcm may therefore drive gates only,
with at most 20 pA of DC current and 2 pF. Every bench applies that load, and
the vcm_load row holds the shift it causes under 0.5% (0.07% by sign-off).

6 Power-down
------------

The pin en (vdd domain, active high) turns SOUBIQ off. A minimum inverter in
soubiq_reg makes enb. With en low the pass gate is pulled to vdd by an hv
PMOS, the amplifier's tail is opened at its foot, VREG is pulled to vss, and
the start-up kick is opened in series, so that it can't fight the pulled-up
gate. The buffer opens its bias reference and follower current in series and
pulls vout to vss. The core is then unpowered, and only the replica stays on
VREP. The control current comes from outside and is not switched, so the
chip's bias generator must stop it to reach the off current.

The switches whose gates sit at vdd are sg13_hv devices, because sg13_lv
gates leak about 0.5 nA per um2 at 1.2 V in inversion, and the off current
must stay under 1 nA at typ. A rising en restarts the part as a supply ramp
does. The buffer's start-up bypass must be armed again for that, so a PMOS
from vdd with its gate on en holds boost at vdd while the part is off, and
the bypass lets go about 1.5 ms after wake as at power-up.

An unswitched amplifier tail would cost little once the control current has
stopped, because vcm falls to 0.02 V to 0.13 V and the tail then carries a few
times the replica's leakage. The pull-up on the pass gate matters more. Left
out, the gate settles 0.23 V to 0.29 V below vdd and the pass device conducts
into the VREG pull-down.

7 f0 trim
---------

Five static pins, trim4 to trim0, set a binary code. C1 and C2 each carry a
bank of 31 equal MIM units (1, 2, 4, 8 and 16 for the five bits) beside their
fixed part, with the top plate on u1 or v2 and the bottom plate switched to
vss. A higher code adds capacitance and lowers f0. The unit ratio equals
C1/C2, so Q holds at every code. Code 16 is the reset code, at which every
row of the specification is judged.

The trim acts on the capacitors and not on the unit current, because the
current is the control current that the chip's PTAT source sets, and a
current trim inside SOUBIQ would have to divide it. A mirror ratio of that
kind would add mismatch and noise to every unit, and the replica would no
longer carry exactly the current that the filter units copy. A capacitor
bank leaves the bias untouched, and its steps are set by MIM area, which
matches well.

An off bank unit is its capacitance in series with the off conductance of its
switch. At ff and 70 C a minimum sg13_lv_nmos conducts about 3.7 nS, which is
the admittance of the smallest unit at f0. The off units would then load u1
and v2 like resistors, and f0 and Q would drift hot with no code able to
remove it. The switches are therefore sg13_hv_nmos of 0.3 um by 0.6 um, which
conduct 0.0078 nS off at fast_hot (0.039 nS on each node, against 0.3 nS
allowed) and 32 kOhm on at slow_cold, far below the unit's impedance at f0
(one-switch run of SOUBIQ layout, section 4, schematic device). The
planted fault with thin-oxide switches lowers Q at code 0 to 0.675 at
fast_hot (ac bench on a patched copy, extracted core).

The unit is sized on the whole node capacitance and not on C1 and C2 alone,
because u1 also carries about 0.2 pF and v2 about 0.8 pF of gates and
junctions, plus wiring, which the bank does not scale. A unit of 1.09% of the
node gives steps of at most 1.35% and a span of +21.4% and -14.0% about the
reset code at typ (trim_sweep, extracted core).

A part is trimmed once, at 27 C and 1.20 V, and keeps its code. f0 then
falls by about 2.6% from 27 C to 70 C at ff, the PTAT-biased inverter's own
residue, so the held error at fast_hot exceeds its 2.5% row (SOUBIQ design
failures, section 1.7).

8 Rail decoupling and the MIM budget
------------------------------------

The kit's DRC deck recommends at most 174,800 um2 of MIM on a whole chip
(MIM.gR), and an IP block's MIM counts against it. SOUBIQ keeps its MIM at
87,400 um2 or less, half of that figure, so the sensor chip keeps the other
half. The kit also allows at most 5,625 um2 in one cap_cmim (MIM.g), so every
capacitor is drawn as equal units of that size or less. The circuit held
264,638 um2 of MIM before, 197,846 um2 of it in twelve 25 pF units of C_dec
over the MOS bank. Those units are gone, and the MIM left is listed below
(``python3 scripts/mim_area.py``, the mim_area row of the sign-off, which
measures the MIM layer of each drawn leaf's GDS and the buffer's schematic).

.. list-table::
   :header-rows: 1

   * - Leaf
     - MIM (um2)
     - Capacitors
     - Source
   * - soubiq_core
     - 14,784
     - C1 and C2, 4 units each, and the two trim banks of 31 units
     - layout
   * - soubiq_reg
     - 42,912
     - C_ref 3 x 74.13 um, C_cm 3 x 66.33 um, Cc 3 x 66.4 um
     - layout
   * - soubiq_start
     - 0
     -
     - layout
   * - soubiq_dec
     - 0
     -
     - layout
   * - soubiq_buf
     - 10,470
     - bias filter 2 x 56.57 um, start-up latch 45 um, 26 um and 37 um
     - schematic
   * - Total
     - 68,166
     - 78% of the 87,400 um2 allowed
     -

C_ref and C_cm keep their 25 pF and 20 pF, because the budget holds them and
they carry the supply rejection of the control-current path.

C_dec is now a MOS bank alone, in its own leaf soubiq_dec. It is sg13_lv_pmos
in depletion, with the gate on VREG and drain, source and n-well on vss,
because an NMOS in inversion leaks about 15 times more for each pF. The bank
is 24 devices of 100 fingers of 10 um by 10 um, 240,000 um2 of gate, so every
finger lies inside the model's fitted range. The count came from the rows
that the rail carries. With 16 copies and no MIM, rail_impedance_2f0 read
26.4 kOhm at typ against 25 kOhm. 20 copies met every row, but the wake
deck's operating point fell dead at slow_cold. 24 copies meet every row, with
loop_pm at least 63.8 deg. Their gate leakage at fast_hot is within the
45 nA that the power budget allows for the decoupling.

The bank's own configuration judges its capacitance at f0 and its leakage
from VREG, with VREG at each corner's running rail, on Magic's netlist
(signoff run signoff/soubiq_dec.toml, extracted layout).

.. list-table::
   :header-rows: 1

   * - Corner
     - VREG
     - Capacitance at f0
     - Leakage from VREG
   * - typ
     - 0.617 V
     - 0.980 nF
     - 7.7 nA
   * - slow_cold
     - 0.733 V
     - 1.165 nF
     - 2.2 nA
   * - fast_hot
     - 0.481 V
     - 0.862 nF
     - 28.6 nA

The extracted leakage is lower than the schematic's (11.9 nA at typ and
43.5 nA at fast_hot), because Magic's netlist sets pre_layout=0 on every
finger, which lowers the model's gate current by about 35%. The testbench
holds VREG at 0 V and vss at the negative rail voltage, because the gate
current of 2400 fingers summed at a node near 0.6 V was lost in rounding
(SOUBIQ design failures, section 5.3).

Magic writes each finger as a device of its own, and 1600 separate fingers
made the ac and startup benches 34 times slower. The build therefore merges
the extraction (``make dec``). ``signoff extract`` writes Magic's netlist, and
scripts/merge_fingers.py joins parallel fingers into devices of at most 100
fingers. Fingers are parallel when they share model, nodes, length, finger
width and parameters, with drain and source taken in either order. A merged
device has w equal to the total width and ng equal to the finger count, with
the junction areas and perimeters summed, and every other line, the wiring
capacitance among them, is kept as extracted. The whole-circuit
configurations read this netlist through the cell's extracted key, and
signoff checks it against the schematic and Magic's capacitance. The merged
bank reads 0.5% less capacitance than the separate fingers and the same
leakage, and the ac and loop benches take as long as with the schematic
bank.

9 Departures from the plan
--------------------------

The circuit disagreed with the architecture's estimates in the places below.

.. list-table::
   :header-rows: 1

   * - Item
     - Plan
     - Circuit
   * - Inverter gain
     - 46 dB
     - 43 dB at typ, 39.7 dB at fast_hot, made up in C2/C1
   * - Unit gm/I and gm
     - 47/V, 489 nS
     - 39/V, 411 nS, so sqrt(C1 C2) is 9.4 pF
   * - Loop crossover
     - near 1 kHz
     - near 5 kHz, needed for the rail impedance
   * - C_dec
     - 0.5 nF to 1 nF, NMOS or PMOS accumulation, 0.05 mm2 to 0.1 mm2
     - PMOS depletion bank of 0.24 mm2 of gate, no MIM
   * - VREG at fast_hot
     - 0.38 V
     - 0.466 V
   * - vout at typ and slow_cold
     - 0.65 V and 0.75 V
     - 0.46 V and 0.58 V, which leaves more headroom for the bias source
   * - Buffer bias filter
     - not sized
     - 9.7 pF of MIM and a MOS resistor of about 36 MOhm, bypassed at start-up
   * - Error amplifier tail
     - 30 nA with its bias
     - five replica copies, about 52 nA at typ, so that Rz can be 20.5 MOhm
