SOUBIQ design failures
======================

Each failure below was met while the circuit was brought up on the schematic,
repaired at the crossings of its ranges, or drawn. The cause and the fix are
given, and the figures come from block simulations or from the sign-off
benches at the corner named.

1 Core
------

1.1 Band-pass THD of 11.5% with an ideal rail
   The first inverter had a weak-inversion PMOS (4 um by 10 um) against an NMOS
   near moderate inversion. Their gm/ID of 29/V and 16.5/V did not match, so
   every cell made 6.3% of second harmonic, and the input and damping cells add
   their even-order currents at f0 because V2 equals -vin2a there. Both devices
   now run near 20/V, which brings each cell to 0.3% HD2 and the band-pass to
   0.5% at typ.

1.2 Trip point of 0.107 V and 29 dB of gain at fast_hot
   An NMOS of 0.6 um by 10 um let the trip point sink towards the threshold at
   fast_hot, where the inverter lost its gain. The NMOS is now 40 um long, which
   holds the trip point at 0.165 V. Going on to 60 um gained only 0.2 dB, because
   the output conductance at a drain voltage equal to the trip point dominates.

1.3 Inverter gain short of 46 dB
   The gm/ID tables give an lv NMOS gm*ro of only 27 to 52 from L = 1 um to
   10 um, and the inverter reaches 43 dB at typ and 39.7 dB at fast_hot. The
   lost Q is restored by drawing C2 (now 9.0 pF) smaller than C1 (9.9 pF), and every
   response keeps its window at all three corners.

1.4 Unit devices outside the model's range
   The unit NMOS (0.5 um by 40 um) and PMOS (1 um by 20 um) were single
   devices, while the kit's MOS models are fitted for L up to 10 um. The
   extrapolated model gave the unit 43.8 dB of gain at a 220.95 mV trip point,
   where four 10 um devices in series give 49.3 dB at 232.2 mV. Every long
   channel in the cells is now a series stack of equal 10 um devices with one
   gate, the C_dec bank is drawn in 10 um fingers, and a unit test reads
   every cell and fails on a device outside the fitted range.

1.5 Trim step at the limit
   The first trim bank, with a unit of 1.16% of the node capacitance, made the
   largest step between codes 1.495% (trim_sweep bench, typ), at the 1.5%
   limit. The unit is now 1.09% of the node (113.8 fF on u1, 108.2 fF on v2),
   the largest step is 1.35%, and the span stays at +21.4% and -14.0%.

1.6 Bank lanes under other bits
   Bottom-plate lanes on Metal4 ran under the plates of other bits and coupled
   them by up to 6 fF, so the step into code 2 read 1.415%. The lanes are now
   on Metal2, and that step reads 1.348% (extracted core).

1.7 Trimmed f0 held hot
   A part trimmed at 27 C and 1.20 V keeps its code over temperature, and f0
   then falls by 2.55% to 2.59% at ff from 27 C and 1.20 V to 70 C and
   1.32 V, with the real or an ideal rail alike. With the trim residue of up
   to half a step the held error at fast_hot reads 2.82% against 2.5%
   (trim bench, extracted core). Three changes of the unit inverter were run
   at ff, each from 27 C and 1.20 V to 70 C and 1.32 V with the schematic
   core. An NMOS of 0.25 um, 0.35 um, 0.5 um, 0.75 um and 1 um width (four
   10 um devices) gave -2.55%, -2.51%, -2.59%, -2.80% and -3.03%. A PMOS of
   0.6 um, 1 um and 2 um width gave -2.73%, -2.59% and -2.48%. An NMOS of six
   10 um devices gave -2.52%. The fall is the PTAT-biased inverter's own
   temperature coefficient at the fast corner, which no size of the unit
   removes, so the row stays open with its best figure in the pending list.

2 Regulator
-----------

2.1 NMOS decoupling leaking 0.75 nA/pF at fast_hot
   An NMOS capacitor in inversion would draw about 0.75 uA for 1 nF. C_dec is
   now a PMOS bank in depletion (gate on VREG, well on vss), which leaks
   0.043 nA/pF, 27.3 nA in all at fast_hot (make runs, leakage).

2.2 Operating point of very wide devices
   A single 4500 um capacitor device never converged, and ngspice's fallback
   gave a false operating point. The bank is split into 16 devices of 1000 um.

2.3 Compensation resistor over substrate
   With the body of the rhigh resistor on vss its own capacitance pulled the pass
   gate towards vss and cost 20 dB of supply rejection (31 dB at 7 kHz). Its
   body is now on vdd, so the layout must place it over an n-well on vdd.

2.4 Phase margin lost with a larger Rz
   Raising Rz from 26 MOhm to 34 MOhm dropped the margin to 50 degrees and raised
   the rail impedance at f0. A 200 pF MIM stack on VREG restored both.

2.5 Rail impedance with a 1 kHz crossover
   Below the crossover the rail impedance is near 1/(2 pi fc C_dec), about
   160 kOhm at 1 kHz with 1 nF. The first circuit crossed near 4.7 kHz with 0.83 nF
   to 1.04 nF on VREG, which kept the rail under 41 kOhm up to f0.

2.6 Amplifier offset against the working-state check
   In the whole sign-off run, 17 of the 90 mismatch samples of the ac and psrr
   benches failed the operating-point check, because VREG sat up to 2.8 mV
   from VREP. This was the error amplifier's own offset, with a sigma of
   1.3 mV from an input pair of 2 um by 10 um and a mirror of 0.6 um by 10 um,
   and it moves f0 by about 1.4% per mV. The pair is now 6 um by 30 um and the
   mirror 1.8 um by 30 um, at the same W/L, and the largest offset of 90
   samples is 1.32 mV. The loop margin fell from 58.3 deg to 53.4 deg at the
   worst crossing, and the DC loop gain rose from 68 to 92.

2.7 Loop gain of the wrong sign at fast_hot
   The loop deck tied the core inputs straight to vcm. Gate leakage from VREG
   then lifted vcm and VREP, and that path through the amplifier's inverting
   input outweighed the opened loop, so the DC loop gain read positive at
   fast_hot. The inputs are now driven through the bench's drivers, as in
   every other deck.

2.8 Tail switch in series at the drain
   An hv NMOS switch between the amplifier's pair and its tail was nearly off,
   because the hv threshold is 0.75 V at ss and 0 C and the tail sits near
   0.5 V. The switch is now at the foot of the tail stack.

2.9 Decoupling over its leakage budget
   Drawn in 10 um fingers, the PMOS decoupling gives 15% less capacitance for
   the same gate leakage, and 20 copies leaked 34.6 nA at fast_hot against
   30 nA. The bank stays at 16 copies (614 pF at typ, 27.8 nA at fast_hot)
   and four more MIM units of 25 pF make up the rest, about 0.91 nF in all.

2.10 Loop broken through 1 GH and 1 F
   At ff_bcs_0c_1v32 the loop deck's break, an inductor of 1 GH and a
   capacitor of 1 F, spanned too many decades for the solver, and the loop
   gain above 1 kHz came out random. The loop is now broken through a copy of
   VREG filtered far below the sweep.

2.11 Operating point with unguessed stack nodes
   The stacked amplifier and tail added nodes with no operating-point guess.
   Newton started them at 0 V, its first iterations left the working state,
   and ngspice's fallback stopped in the dead state at slow_cold. Every node
   of the regulator and start-up is now guessed, and the five tail stacks
   share their stack nodes. The core's signal nodes and the output are
   guessed too, after the vcm_load deck fell into the dead state at typ with
   the stacked core.

2.12 Wake with the control current present, stopped at long step limits
   With the control current flowing before en rises, the amplifier's tail
   pulls the pass gate to about 0.12 V and VREG slews at about 10 V/ms. At a
   step limit of 5 us to 20 us the wake_ictl run at slow_cold stops 28 us
   after en, as VREG passes 0.3 V, where the kick's VGS crosses zero and the
   amplifier's sense half starts to conduct. A weaker kick (1 um or 0.5 um by
   10 um) or no kick only moved the stop. 1 pF of MIM from the pass gate to
   VREG cleared it on the schematic but took psrr to 24.5 dB, and 1 pF from
   the pass gate to vdd did not clear it. The stop is not fixed and is listed
   as open. The benches' own 2 us limit never stops.

2.13 Operating point with the common-centroid pair
   With the input pair and mirror drawn as common-centroid halves (xin1,
   xin2, xin2, xin1 and the same for the mirror, 3 um and 0.9 um halves
   between dummies), 9 of 30 mismatch samples of the ac and psrr decks fell
   into the dead state at slow_cold (VREP 8 mV to 10.5 mV, VREG 0.1 mV). With
   one column a device none did, though 9 needed gmin stepping. The halves'
   stack nodes are one net on their named tracks, so the guesses reach them.
   The nominal loop deck needed 2,293 Newton iterations against 53 for one
   column while the bank was a schematic, and 219 to more than 5,000 with the
   same devices listed in another order, so the count follows the solver's
   path rather than the layout's topology. A failing sample converged in 13
   iterations from a guess of every node at the working state, and guesses
   moved towards the slow_cold values left 14 of 30 dead. The regulator keeps
   one column a device until its start-up also acts in DC, so that the dead
   state is no DC solution.

2.14 Thin-gate start-up gated from VREP
   Moving the kick's gate from vcm to VREP on the 2 um by 10 um lv NMOS left
   its VGS at zero once regulated, where a thin gate conducts 0.39 nA at
   fast_hot (0.16 nA at 0.15 um by 10 um, device runs at VDS = 0.5 V),
   against 50 pA allowed into the pass gate. On the common-centroid regulator
   the nominal ac deck at slow_cold also ended in the transient fallback (VREP
   7.7 mV). The kick is now a thick-gate NMOS of 0.6 um by 1 um, which
   conducts under 0.01 pA at VGS = 0 and 37 nA to 0.33 uA at VGS = VREP.

2.15 Start-up drive against the fallbacks of the operating point
   The common-centroid regulator was tried again with the kick gated from
   VREP. Op-only runs of its 31 ac decks at slow_cold ended in ngspice's
   transient fallback 10 times with the kick gated from vcm, 10 times with a
   0.3 um by 2 um thick-gate kick on VREP, 13 times with the kick as built, 8
   times with the kick's gate on vss, and 2 times with soubiq_start removed
   (8 and 11 with other Newton settings). With soubiq_dec removed, or replaced
   by 100 MOhm, none did. A DC sweep of the supply at ss, wcs and 0 C failed
   from 0.35 V to 0.69 V with either start-up and converged at 0.45 V once the
   bank was removed. The fallbacks follow Newton's path through the bank's
   gate current, not a dead DC solution, so the start-up is kept for its DC
   action and the regulator keeps one column a device. With the drawn buffer
   as well, 6 of 30 samples of the ac and psrr decks ended in the fallback
   (VREP 8.7 mV).

2.16 Pull-up fault within the off-current rows
   The planted slip that leaves out the pass gate's pull-up, xgoff, raised
   the off supply current at typ from 0.12 nA to 2.2 nA, above the idd_off
   row, while the kick was a thin-gate device on vcm whose leakage pulled the
   floating pass gate down. With the thick-gate kick on VREP the pass gate
   settles at 1.0 V and the same slip gives 0.85 nA at typ, 0.45 nA at
   slow_cold and 7.6 nA at fast_hot, within the rows' 1 nA and 20 nA, so no
   row caught it. No row judged what the pull-up is for. The pass_gate_off
   row now holds the pass gate at 0.98 of vdd or more with en low, which the
   circuit meets at 1.00 and the slip misses at 0.76 to 0.87.

3 Buffer
--------

3.1 Offset of the bias filter resistor
   A pseudo-resistor with its gate on the diode node was too weak against 7 pA
   to 30 pA of gate leakage from the source devices, and its 14 mV to 48 mV of
   offset cut the follower current by 20% to 60%. The filter resistor is now a
   PMOS held at the VSG of a small diode branch (2.4 nA at typ), which leaves
   about 1 mV.

3.2 Single-finger follower
   A 40 um follower drawn as one finger models about 0.13 V higher in threshold,
   which pushed the cascode into triode. It is drawn as eight 5 um fingers.

3.3 Cascode gate on vo
   The bias cascode with its gate on vo left the source's VSD following vdd
   (43 dB of rejection at slow_cold) and fell into triode. Its gate is now on the
   filter bias vgr.

3.4 Output held near zero after the ramp
   With vout at zero the NMOS reference cascode is off, and vout sat near 14 mV
   for about 2 ms. A long start-up device from the reference diode to vcm fixes
   this and carries under 0.1 nA once running.

3.5 Reference current off by a factor of five
   The buffer reference was first sized against a replica NMOS of 0.6 um by
   10 um. When the core's unit NMOS became 0.5 um by 40 um, the same reference
   devices would have carried about five times their current. The reference is
   now three copies of the unit NMOS, so it follows I_CTL exactly.

3.6 Bias branch too weak at slow_cold
   Lengthening xmb2 from 100 um to 220 um to bring the filter branch from
   2.4 nA to 1.3 nA left the cascode xmc in triode at slow_cold, where supply
   rejection fell to 38.2 dB (psrr bench). xmb2 stays at 100 um.

3.7 Bypass too weak to pass levels near vdd
   The first start-up bypass of the mirror filter was an NMOS from vbp to vbpd
   with its gate coupled to vdd. With vbp and vbpd within 0.1 V of vdd before
   the reference runs, its VGS was about 0.1 V with body effect, so it never
   conducted, and vout still settled at 5.51 ms at ss, 0 C, 1.08 V (startup
   bench). The bypass is now a PMOS whose gate is driven low through an
   inverter of boost, which brings that crossing to 3.86 ms.

3.8 Supply ripple through the bypass release
   With boost held at vss only by the release devices, boost followed vdd
   through the 3 pF of xcb, and the channel of xbrel1, whose gate is vout,
   passed that ripple to the output. psrr_100k fell from 63.7 dB to 46.6 dB at
   typ (psrr bench, schematic). An NMOS latched by boostn now holds boost at
   vss once released, and psrr_100k is 64.0 dB.

3.9 Bias copies against an unstacked replica
   With the buffer's copies of the unit NMOS stacked and the core's replica
   still a single 40 um device, the copies carried half their current at
   slow_cold (68 nA of follower bias), the ADC bench read 3.7 mV and start-up
   took 7.4 ms at 1.32 V (schematic core). The core's unit is now stacked the
   same way, so the copies follow the replica again.

3.10 Cascode in triode after stacking
   With the stacked bias devices the cascode xmc sat 4 mV below its
   saturation voltage at slow_cold. It is narrowed from 4 um to 2 um, which
   gives 130 mV against 120 mV there, while the bias copies keep 25 mV at
   fast_hot.

3.11 Start-up latch not armed in power-down
   With the arming PMOS xarm at 0.3 um by 0.4 um against xhold at 0.3 um by
   0.45 um, boost stayed at 0.1 V while the part was off, and vout drifted for
   6 ms after wake. xarm is now 0.3 um by 1 um against xhold at 0.3 um by
   10 um.

3.12 Thin-gate leakage in power-down
   The latch inverter's NMOS xbin, 0.15 um by 10 um with its gate at vdd while
   off, leaked 1.4 nA at typ and 11 nA at fast_hot. It is now an sg13_hv_nmos,
   as is xhold.

3.13 Fast edges stopping the transient
   With xhold at 0.3 um by 1 um the latch's release edge stopped 5 to 7 of 30
   start-up runs with perturbed vcm load ("timestep too small" at the
   control-current node), and the first vout pull-down, 0.3 um by 0.45 um,
   pulled vout down in 30 ns and stopped a wake run. Both are now 10 um long,
   and no run of 75 stopped. The cause inside ngspice was not found.

3.14 Latch flip stopping long-step transients
   With a step limit of 5 us to 20 us, as an integrator's own transient can
   use, 14 of 60 en-sequence runs (en_glitch with pulses of 3, 9 and 20 us,
   wake_ictl and wake at three corners) stopped with "timestep too small" at
   the control-current node, on the schematics. 11 of them stopped 0.7 ms to
   1.7 ms after en rose, as boostn passed 0.3 V to 0.6 V, while the start-up
   latch flipped, and none stopped at the en edge. The benches' own 2 us limit
   hid it. These were tried and failed: a thin-gate xhold (mode_change at
   slow_cold 5049 us), the same with a thick-gate xarm of 1 um by 0.4 um (8 of
   12 wake runs stopped), xcbn of 2 pF or 4 pF, a stacked xhold, a thick-gate
   xhold of 1 um by 10 um and a thin-gate xbin. A 2 pF MIM, xcmil, now sits
   from boostn to boost. It holds the inverter in its linear range, so boostn
   ramps at the release current, and 3 of the 60 runs stop, all of them the
   case of section 2.12. The ramp delays the release, and wake at slow_cold
   grows from 2.70 ms to 4.57 ms. Doubling the release current to win that
   back made start-up at slow_cold and 1.08 V miss its row (5.53 ms).

4 Benches
---------

4.1 vcm pulled below ground before the ramp
   The first vcm load was an ideal 20 pA sink, which pulled the dead chip's vcm
   to -44.5 mV and failed the start-up bench's check that every node is dead
   before the ramp. The bench leakage now fades below 0.1 V, as gate leakage
   does.

4.2 Supply rejection measured with the loop open
   A first supply-rejection run on the regulator used the deck with the loop
   opened at AC and read 19 dB. Supply rejection is taken from the closed loop
   only.

4.3 Loop deck in the dead state
   With the amplifier tail widened to five replica copies, the operating point
   of the loop deck failed at ss, 0 C, 1.08 V, and ngspice's fallback stopped
   with VREP at 10 mV and VREG at zero. The first sweep read this as a loop
   gain of -0.2. The ac deck at the same crossing reached the working state,
   so the circuit was sound and only the solver's guess was not. Every deck
   that starts from a DC solution now sets nodesets on VREP, VREG, vcm, the
   pass gate and the amplifier's internal nodes, writes its operating point,
   and fails unless VREG is within 2 mV of VREP and vcm is above 0.1 V.

4.4 Tail slip not seen by the off current
   The planned power-down fault left the amplifier's tail unswitched. With the
   control current stopped, VREP falls to 0.14 V to 0.40 V and vcm to 0.02 V
   to 0.13 V, so the unswitched tail adds only 0.43 nA at typ, 0.24 nA at
   slow_cold and 1.5 nA at fast_hot to the off current, under both idd_off
   limits. The planted power-down fault leaves out the pull-up on the pass
   gate instead, which adds 3.7 nA at typ and 25 nA at fast_hot.

4.5 Wake transient stopped at the enable edge
   With an enable edge of 1 us or 10 us the wake deck stopped with
   "timestep too small" at the control-current node as en passed about 0.3 V,
   at one or more corners, and a smaller time step did not clear it at every
   corner. The deck now drives en and the control current with an edge of
   100 ns, as a logic driver gives, and runs at every corner.

4.6 ADC bench with a second part
   The first ADC deck held a second part on the fixed 2 pF load as the
   reference, and its operating point fell into the dead state at slow_cold,
   because only the first part had operating-point guesses. The sampler's
   clock starts low, so at the operating point the track switch is open and
   the part sees the fixed load alone. That operating point is now the
   reference, and the deck holds one part.

4.7 Block currents read during start-up
   With the stacked units the current run's operating point at typ fell into
   the dead state (VREP 18 mV), so its 1 ms to 3 ms window read start-up
   currents (regulator 348 nA, buffer 82 nA). The run now lasts 10 ms and
   averages from 8 ms, by which time the part has started from any state.
   The supply deck on the schematic core fell into the dead state at typ in
   the same way, outside CI, and that figure is not given.

5 Layout
--------

5.1 Capacitors over the MIM area limit
   C1 (81.1 um square) and C2 (77.5 um square) were each drawn as one
   cap_cmim, and the kit's deck allows at most 5,625 um2 of MIM in one device
   (MIM.g). Each is now four equal units of half the side, in the schematic
   and in the layout, which keeps the sized area exactly.

5.2 Decoupling bank's MIM over the chip's budget
   C_dec carried twelve 25 pF MIM units over its MOS bank, and the macro held
   264,638 um2 of MIM, 151% of what the kit's deck recommends for a whole chip
   (MIM.gR). The MIM left C_dec, and the bank grew from 16 to 24 copies of
   100 fingers. With 16 copies rail_impedance_2f0 read 26.4 kOhm at typ, and
   with 20 copies the wake deck's operating point fell dead at slow_cold. The
   macro now holds 68,166 um2 (mim_area row).

5.3 Bank leakage lost in rounding
   The first bank testbench held VREG at the rail voltage, and the leakage of
   the 2400 extracted fingers read 2.06 nA at typ, -2.29 nA at slow_cold and
   14.8 nA with KLU, where the fingers sum to 7.73 nA. Each finger's gate
   current is a few pA, below what the summed current at a node near 0.6 V
   resolves. The testbench now holds VREG at 0 V and vss at the negative rail
   voltage, and the figure scales exactly with the finger count.

5.4 pSD short of the bank's gates
   The first bank enclosed each row's Activ in pSD by 0.18 um and failed
   pSD.i in 4800 places, because a PMOS gate needs 0.30 um of pSD beyond it.
   The pSD now reaches 0.30 um beyond the row, and contacts that overlapped at
   the corners of the substrate ring (Cnt.b) were removed.

5.5 Dead operating point on the extracted regulator
   With the extracted regulator the supply-rejection deck's operating point
   fell dead at typ (VREP 17 mV), while the schematic converged. Nodes that
   the shared nodesets left out, the core's stack nodes and the buffer's bias
   nodes, started Newton at 0 V. They are now guessed in the shared nodesets.

5.6 Pass-gate track beside VREG
   The first track order of the regulator put the pass-gate track beside
   VREG, and the coupling cost 1.9 dB of supply rejection at typ. The gate
   track now lies between the vdd track and the mirror-gate track, which both
   follow vdd, and only port tracks run to the edge.

5.7 Narrow stacked gates apart from their spine
   The first buffer failed Gat.b in 24 places, and LVS missed 16 gates on
   vcm. The shared column drew each gate from the edge of a narrow channel,
   0.075 um inside the widened contact ends, while the gate spine lies
   outside those ends. Stacked narrow gates now reach the spine. A single gate
   is drawn as before, and the other leaves' GDS is unchanged.

5.8 Supply rejection lost in the buffer's first floorplan
   The first drawn buffer gave psrr of 49.16 dB, 46.79 dB and 49.29 dB at
   typ, slow_cold and fast_hot in its own configuration, against 52.26 dB,
   55.42 dB and 53.12 dB with the schematic buffer. Lanes from short wells
   crossed bare substrate and gave vbp 23.5 fF to vss, vo and vout ran side
   by side, and nets that follow vdd ran beside vo, vout and vx. The wells now
   hang from the top of the row, vo leaves at the right edge, and the tracks
   were reordered, which gives 50.34 dB, 53.32 dB and 50.78 dB. About 14 fF
   from vbp to vss remains and costs about 2 dB at 10 kHz. A Metal1 strip on
   vdd under the vbp track, a wider Metal5 plate, a Metal4 sheet under C_f
   and an n-well under C_f each moved it by less than 2 fF, and its place in
   Magic's extraction was not found.

5.9 Bypass release slowed by the boost plate
   With the first drawn buffer the start-up bench at slow_cold and 1.08 V
   settled vout after 4641 us, against 4492 us with the schematic buffer. The
   boost plate's 52 fF of Metal5 to the substrate, and long lanes from short
   NMOS columns, slowed the release of the bypass, and removing that one
   capacitance from the netlist gave back 105 us. The plate now lies over an
   n-well on vdd and the NMOS row hangs from its top, and the same bench gives
   4490 us.

5.10 Wire loads in the LVS schematic
   signoff refuses ideal capacitors in an LVS schematic, and still found the
   top level's wire loads behind an .include or an .if. ``make macro`` now
   writes the LVS view from cells/soubiq.sp without them.

5.11 Nodesets on the flat extraction
   The macro's flat netlist names inner nets as xreg_diode, and the ac deck
   stopped with a syntax error on every nodeset written as an expression.
   The merged netlist now gives each net its schematic path back
   (xreg.diode).

5.12 MIM and rhigh lines in the finger merge
   merge_fingers.py refused the macro's cap_cmim and rhigh lines as unknown
   devices. They are now written unchanged, and any other device is still
   refused.

5.13 Stale merged netlist
   With the merged netlist named in the configuration, ``signoff extract``
   handed that netlist back, so the merge was rebuilt from itself and f0 was
   simulated on the first buffer layout for several runs. ``make macro`` now
   extracts with the merged netlist unset.

5.14 Pin wires outside the outline
   Pin wires reached 0.15 um past the macro's edge, which the LEF check saw
   only under the planted fault. Their ends are now clipped at the edge.

5.15 Via3 space at the right ring
   A supply tap of the buffer met a via stack of the substrate tie (V3.b).
   The tie's stacks now keep clear of every cut.

5.16 ADC deck stopped with the extracted buffer
   With the extracted buffer and the earlier start-up, the adc deck stopped
   at typ 5.785 ms into its transient ("timestep too small" at ictl), where
   the schematic buffer read 0.289 mV. On the circuit as built, with the
   start-up gated from VREP, the same deck reads 0.287 mV (``signoff sim
   signoff/soubiq.toml adc --corner typ``). The stalling edge was not found,
   so the row's margin against the solver is thin.

6 Model
-------

6.1 Rail noise left over below zero
   The first model bench split the rail noise into a part shared with vcm,
   through one transfer from vcm to VREG measured by an AC current into the
   control-current node, and an independent rest. At typ the rest came out
   negative from about 300 Hz to 100 kHz, down to -1.6 times the rail density
   near 30 kHz, because the replica's own device noise reaches vcm and VREG
   through other transfers than the control current does. The bench now
   measures the cross spectrum of VREG and vcm from the noise of v(vreg) -
   v(vcm) and of v(vreg) minus a noiseless all-pass copy of vcm at seven
   corners, and the model splits rail and vcm noise by a Cholesky factor.

6.2 Unit noise fit above 250 kHz
   The unit's output current noise rises above about 250 kHz, which a thermal
   plus flicker fit can't follow, and a fit over the whole spectrum missed by
   up to 22%. The fit now stops at 100 kHz, above the noise band and the
   record's useful range, and misses by 0.3% at every corner.

6.3 Harmonic balance slowed by threaded BLAS
   With the machine busy, multi-threaded OpenBLAS made each 252 x 252
   harmonic-balance solve about 100 times slower. The model sets one BLAS
   thread before numpy loads, and once more at run time through ctypes for a
   test session that has already loaded numpy.
