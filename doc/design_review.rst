SOUBIQ design review
====================

1 Findings on the plan
----------------------

The plan was worked through by hand at the worst corner before any circuit was
drawn, and each fault below was shown with a failing case. Every fix is in the
circuit, and the last column names the bench or run that shows it holds. Benches
are those of signoff/soubiq.toml unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 44 10 26 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With VREP on the amplifier's non-inverting input, the inverting pass PMOS
       closes a positive loop, so the rail latches at zero or runs away.
     - blocker
     - VREG drives the non-inverting input (mirror diode side) and VREP the
       inverting one.
     - loop (DC loop gain printed with its sign), startup
   * - 2
     - The inverters' PMOS carry half of every output current, so the rail
       carries about 0.7 gm v at f0 and its second harmonic. On a 20 pF rail
       (0.45 MOhm) the trip points move by 3 mV, Q falls to 0.56 and f0 by 11%.
     - blocker
     - MOS decoupling of about 1 nF under the MIM keeps the rail under 50 kOhm
       up to 2 f0, and VREG is the loop's dominant pole.
     - ac, thd, and the ideal-rail run of the design notes
   * - 3
     - 19.8 nS of pass-device leakage into VREG, passed to vout with a gain up to
       1.54 near 11 kHz, gives only 37 dB of rejection. The buffer's reference
       path alone was 49 dB.
     - blocker
     - Pass leakage under 10 nS (long, cascoded pass device against C_dec) and a
       cascoded buffer reference.
     - psrr and psrr_100k at every corner
   * - 4
     - A follower at 50 nA into 2 pF has its pole at 111 kHz and loses 1.3 dB at
       10 f0, so three responses leave their windows.
     - serious
     - Follower biased at 100 nA or more.
     - modes
   * - 5
     - Inverter gain of 40 dB lowers the band-pass peak to 1/1.05 and the
       all-pass to -1.1 dB at f0.
     - serious
     - Inverter gain made as high as the devices allow, and Q centred on 1.0
       after the losses.
     - modes, ac
   * - 6
     - A weak-inversion NMOS puts the trip point near 0.05 V at fast_hot, where
       the inverter loses its gain.
     - serious
     - NMOS near an inversion coefficient of 1, trip point at or above 5 UT.
     - gm/ID tables, ac (vcm printed) and modes
   * - 7
     - A 0.27 um by 4 um NMOS has 3.8 mV of threshold spread, about 8% in Q,
       and the lowest of 30 samples reaches Q = 0.80.
     - serious
     - Gate area of at least 6 um2 per device, Q centred on 1.0.
     - q with 30 samples at every corner
   * - 8
     - The MIM corner and the slope factor both raise f0 at fast_hot, which then
       reads 8.01 kHz against 7.788 kHz.
     - serious
     - Corners budgeted linearly from the gm/ID tables, typical f0 placed near
       6.31 kHz.
     - f0 at every corner
   * - 9
     - The buffer bias mirrored 5:1 from a 10 nA reference adds a 49 dB supply
       path and 44 uVrms of noise.
     - serious
     - Reference at a quarter of the follower current or more, cascoded, with a
       filtered mirror gate.
     - psrr, noise
   * - 10
     - Current drawn from the pass gate by the released start-up is an offset
       of 3.4 mV per nA, or 5% of f0, and moves with VDD.
     - minor
     - Long-channel start-up devices leaking under 50 pA when released.
     - supply, startup, and the leakage run of make runs (3.2 pA at fast_hot)
   * - 11
     - C_ref was never sized. The bench source's 50 fF couples VDD into VREP,
       and a large C_ref slows start-up at slow_cold.
     - minor
     - C_ref of 25 pF and C_cm of 20 pF, both MIM, and start-up budgeted at
       slow_cold.
     - startup at slow_cold and 1.08 V, psrr

2 Second review of the plan
---------------------------

Three further cases were raised by reading the plan. Each was run on the
circuit at the shortest bench that shows it, and all three held for the plan.
Each is now covered by a row of signoff/soubiq.toml. The figures below are from
the schematic, by sign-off (case 12) and by make runs (cases 13 and 14).

.. list-table::
   :header-rows: 1
   :widths: 4 44 10 26 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - A loop dominated by the rail's load pole and crossing at 1 kHz has a DC
       gain near 3 and a rail impedance above 100 kOhm, while an ordinary
       mirror-loaded amplifier crosses near 14 kHz with little margin.
     - blocker
     - Series Rz-Cc from the pass gate to vdd with its zero near the load
       pole. The first circuit had a DC gain of 77 to 172, crossed near 4.7 kHz with
       56 to 62 degrees, and held the rail under 41 kOhm up to f0.
     - loop (loop_pm, loop_dc_gain, rail_impedance, rail_impedance_2f0)
   * - 13
     - The bench control current was an ideal source, so the start-up run began
       with VREP at 0.70 V and vcm at 0.27 V (slow_cold) and never saw empty
       capacitors or a starved tail.
     - serious
     - The bench source collapses with VDD - VREP, and the start-up bench fails
       unless VREP, vcm and VREG are all below 10 mV before the ramp. The ideal
       source now fails that check (make runs).
     - startup, chip
   * - 14
     - Current drawn from vcm is taken from the replica's NMOS. 1 nA drawn from
       vcm lowers f0 by 3.5% at typ.
     - serious
     - vcm drives gates only, with at most 20 pA and 2 pF, and every bench
       applies that load.
     - vcm_load (vcm_load_shift), and every bench through its load

3 Review of the first circuit
-----------------------------

The first circuit, which met every row at the three sign-off corners, was run
at crossings of process, passives, temperature and supply beyond those
corners and with extra supply ramps, steps and overloads. Each case below was
shown by a simulation of the schematic. The fixes were made at the cause, and
no limit was eased. Crossings are named by process, passives, temperature and
supply (ff_wcs_0c_1v32 is ff MOS with wcs passives at 0 C and 1.32 V), and
the figures after each fix come from ``CROSSINGS_JOBS=7 make crossings`` with
the extracted core unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - At ff_wcs_0c_1v32 loop_pm was 43.97 deg with the crossover at
       5.93 kHz. Above the Rz-Cc zero the loop gain scales with Rz, which is
       25% high at wcs, and the pole of Rz with the pass gate's capacitance
       sits near the crossover.
     - serious
     - The amplifier tail is five replica copies instead of three, Rz is
       20.5 MOhm instead of 34 MOhm and Cc is 20 pF, so the same loop gain is
       reached with the gate pole further out. The worst margin over the 60
       crossings is 53.4 deg, and the rail stays under 43.0 kOhm up to f0.
     - loop_pm at ff_wcs_0c_1v32 in signoff/crossings.toml, loop at every
       crossing
   * - 16
     - At fs, 0 C and 1.08 V the operating point fell into the dead state
       and psrr and thd were measured on it. This circuit converged at that
       crossing, but the loop deck with the wider tail, and later every deck
       with the buffer's start-up latch, stopped in the dead state at
       ss_typ_0c_1v08 (VREP 130 mV, VREG 1.6 mV).
     - serious
     - Every bench that starts from a DC solution writes its operating point
       and fails unless VREG is within 2 mV of VREP and vcm is above 0.1 V.
       Nodesets on the rails, the amplifier and the latch, and up to 1000
       Newton steps, reach the working state at all 60 crossings.
     - fs_wcs_0c_1v08 and ss_typ_0c_1v08 in signoff/crossings.toml, every
       DC-started bench
   * - 17
     - At slow_cold the start-up figure was read when VREG came within 2% of
       VREP, while VREG was still 13.9 mV short and vout needed 6.14 ms. vout
       lagged because the buffer's mirror filter (xmr with xcf) settles slowly
       at low current.
     - serious
     - settle_us is the time until VREG and vout each stay within 1 mV of
       their final values. A PMOS bypass holds the filter's two ends together
       from the supply ramp until vout has been up for about 1.5 ms, and a
       latch then holds it off. slow_cold reads 4260 us at 1.08 V and 4237 us
       at 1.32 V, the worst of all crossings.
     - startup at both supply ends at every corner, ss_bcs_70c_1v08 in
       signoff/crossings.toml
   * - 18
     - The sign-off corners do not bound f0. Its extremes lie at crossings,
       and mismatch reached 5438 Hz at slow_cold.
     - minor
     - The crossings are recorded in the corner crossings document, f0 over
       30 mismatch samples is a row at every sign-off corner, and C1 and C2
       were resized so that the extracted core reads 6482 Hz at typ. f0 spans
       5759 Hz (ss_wcs_70c_1v08) to 7275 Hz (ff_bcs_0c_1v32).
     - f0_mismatch, crossings
   * - 19
     - The bench's control current was a noiseless B-source, so the noise
       row left out the source's own shot noise.
     - minor
     - The noise bench's source carries the shot noise of a 1:1 mirror in
       weak inversion, 4qI. It adds 13.1 uVrms in quadrature to 73.3 uVrms at
       typ (make runs, schematic core).
     - noise

4 Review of the drawn core and the model
----------------------------------------

The circuit with its drawn core, its model and its datasheet was reviewed on
its netlists, layout script, extraction and published figures. Each case below
was shown by a simulation or by a line of the kit or the netlist. Figures
after each fix come from ``signoff sim signoff/soubiq.toml`` with the
extracted core unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The kit's MOS models are fitted for L from 0.13 um to 10 um and W from
       0.15 um to 10 um a finger. Every core unit (NMOS 40 um, PMOS 20 um
       long), the amplifier, its tail, the buffer's bias and the C_dec bank
       (50 um fingers) lay outside. One unit at typ gave 43.8 dB of gain as
       drawn and 49.3 dB as a stack of 10 um devices, and f0 moved by 1.1%.
     - serious
     - Every long channel is a series stack of equal 10 um devices with one
       gate, with junction areas on the stack nodes, and every wide device
       is drawn in fingers of at most 10 um. C1 and C2, the trim bank and the
       loop were centred again. f0 reads 6474 Hz and Q 0.999 at typ at the
       reset code.
     - test_device_range (every cell, and a case with one long device), and
       every row rerun
   * - 21
     - Every bench loaded vout with a fixed 2 pF, while the ADC samples it.
       A 2 pF sample reset to vss each cycle pulls vout down and kicks vo, and
       the rectified kicks shift the buffer's bias. The datasheet gave no
       sample rate or track time.
     - minor
     - The adc bench samples vout through a kit switch with real edges at the
       datasheet's rate, and the rate and track time are in the datasheet.
     - adc (adc_sample_error)
   * - 22
     - The inverting-stage pair xinv2b and xload2b did not sit symmetrically
       about the replica, so a linear gm gradient along the row moved f0 at
       about 2.5 times the gradient per pitch.
     - minor
     - Every ratio pair sits at mirror positions about the replica. With
       0.2 mV of threshold gradient a column, f0 moves by +0.29% and Q by
       -0.26%, against +0.71% and +1.43% in the old order (schematic core,
       typ).
     - layout script, gradient run of the layout document

5 Review of the plan for power-down and f0 trim
-----------------------------------------------

The plan for power-down, the f0 trim, the ADC load and the whole macro was
reviewed by reading it against the netlists, with short runs where a number
settled a case.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - A wake after power-down with the control current stopped left the
       buffer's start-up latch released, because only a supply ramp sets it.
       The start-up bench at slow_cold with the latch released settled vout
       at 6227 us, against 5000 us.
     - serious
     - While en is low a PMOS from vdd with its gate on en holds boost at
       vdd, so the bypass is armed again and lets go about 1.5 ms after wake.
       The wake benches stop the control current with en and start from the
       released latch.
     - wake, mode_change
   * - 24
     - An off trim unit is C_unit in series with its switch's off
       conductance. A minimum sg13_lv_nmos conducts 3.7 nS at fast_hot,
       about the admittance of the smallest unit at f0, so the off bits load
       u1 and v2 like resistors. With thin-oxide switches f0 falls 12% hot and
       Q reaches 0.675 at code 0.
     - serious
     - The switches are sg13_hv_nmos of 0.3 um by 0.6 um, 0.0078 nS off at
       fast_hot, 0.039 nS on each node against 0.3 nS allowed, and 32 kOhm on
       at slow_cold. f0 and Q are checked at codes 0, 16 and 31 at every
       corner.
     - trim_q_low, trim_q_high, trim_span_up, trim_span_down, and the planted
       thin-oxide switch fault
   * - 25
     - The trim span left out the node capacitance that the bank does not
       scale (0.81 pF of gates on v2, 0.22 pF on u1, and wiring), so code 31
       fell short of the span that a die at the fastest crossing with 3 sigma
       of mismatch needs.
     - serious
     - The unit is sized on the whole node capacitance, 1.09% of it, and the
       span reads +21.4% and -14.0% at typ, against 15.4% and 12.8%.
     - trim_span_up, trim_span_down, trim_f0_error over 30 samples and at
       ss_wcs_70c_1v08 and ff_bcs_0c_1v32
   * - 26
     - At slow_cold, 40 kS/s, 12.5 us track and reset to vss with a
       4 um by 0.13 um switch, the held sample sank by 2.14 mV after 8 ms,
       because each sample takes 40% of the follower's current on average.
     - serious
     - The follower current, the switch and the sample rate are chosen
       together, and the adc bench runs for 8 ms.
     - adc_sample_error
   * - 27
     - A trim row that searched a new code at every corner read under 0.6%
       everywhere, while a die trimmed once at 27 C reads about +1.2% at 0 C
       and -1.8% at 70 C.
     - minor
     - The trim bench searches at 27 C and 1.20 V with the corner's process
       and passives, then holds the code at the corner's temperature and
       supply. The held error at fast_hot is 2.82% against 2.5%, because f0
       falls 2.55% at ff from 27 C to 70 C, and stays open.
     - trim_hold_error (open, pending list)

6 Review of the landed power-down, trim and stacked devices
-----------------------------------------------------------

The circuit with every device in the model's range, power-down, the 5-bit
trim and the drawn core was reviewed on its netlists and benches, with short
probes on the schematic regulator and buffer. Findings 30 and 32 concern the
trim bench and the DC operating point, and their fixes came with the drawn
macro.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - The macro held 264,638 um2 of MIM, 151% of the 174,800 um2 that the
       kit's deck recommends for a whole chip (MIM.gR), 197,846 um2 of it in
       C_dec's twelve MIM units. Sixteen cap_cmim devices were each over the
       5,625 um2 of MIM.g, so the regulator and buffer would fail DRC once
       drawn.
     - serious
     - Every cap_cmim is at most 5,625 um2, as equal units. C_dec's MIM is
       gone and its MOS bank grew from 16 to 24 copies. The macro holds
       68,166 um2, against 87,400 um2 (half of MIM.gR), measured on the GDS
       of each drawn leaf.
     - mim_area, DRC of soubiq_reg and soubiq_dec, loop and rail rows at
       every corner
   * - 29
     - en rising while the control current flows stopped the transient with
       the project's options ("timestep too small" at ictl) after a 9 us low
       pulse on en and after a power-up with en held low, while trap
       integration, a slower en edge or a 0.1 us step limit passed. A 9 us
       pulse pulled VREG from 0.617 V to 0.456 V and vout to 0 V.
     - serious
     - The stalling edges were found inside the part, not at en. The start-up
       latch's flip now ramps through a 2 pF MIM across its inverter, which
       cut the stops at step limits of 2 us to 20 us from 14 to 3 of 60
       runs. The wake with the control current present at slow_cold, where
       VREG slews through 0.3 V, still stops at long step limits and is open.
       The datasheet gives the shortest pulse that powers the part down
       (80 us at typ) and the recovery from shorter ones.
     - wake_ictl_on and en_glitch at every corner, the open item of the
       pending list
   * - 30
     - trim_f0_error at ss_wcs_70c_1v08 and ff_bcs_0c_1v32 repeated the
       slow_cold and fast_hot rows, because the search runs at 27 C and
       1.20 V with the same process and passives, and only the held code sees
       the crossing. The operating points of the end codes and of the
       search's trials were never checked.
     - minor
     - The two crossings judge trim_hold_error, the code found at 27 C and
       1.20 V held at the crossing (0.83% at ff_bcs_0c_1v32, 2.65% at
       ss_wcs_70c_1v08, unmet and pending). The trim bench fails unless every
       trial and every end code (0, 16, 31) has VREG within 2 mV of VREP, vcm
       above 0.1 V and the pass gate at least 0.2 V below the supply.
     - trim_hold_error of signoff/crossings.toml, tests/test_trim.py (a dead
       trial, a dead end code, a gate at the supply, a missing or unreadable
       point)
   * - 31
     - Magic extracts each of the bank's fingers as its own device. With
       1600 separate sg13_lv_pmos instances the ac and startup benches at typ
       took 366 s against 10.6 s, so a whole sign-off on extracted leaves
       would run for hours.
     - serious
     - C_dec is its own leaf, soubiq_dec, judged on Magic's netlist in its own
       configuration. The whole-circuit configurations simulate a netlist of
       the same extraction with the parallel fingers merged back into
       100-finger devices and the wiring capacitance kept, made in the build
       and given through the cell's extracted key.
     - soubiq_dec configuration, CI time
   * - 32
     - A plain ac deck of the top level with no nodesets was reported to fail
       its operating point at slow_cold, and eight 0 C crossings fell into the
       dead state in the ac, psrr or loop deck. The benches reached the
       working state only through their nodesets.
     - serious
     - The start-up pull-down is gated from VREP through a thick-gate NMOS,
       so it acts in every DC solution, and the dead rail is no DC solution.
       Released, it leaks 5.7 fA at fast_hot. On the drawn leaves the plain
       deck at slow_cold had in fact converged before the change, and the
       dead states were where ngspice's pseudo-transient fallback stops. The
       fallbacks that remain follow Newton's path through the bank's gate
       current (SOUBIQ design failures, section 2.15).
     - tests/test_plain_deck.py (no nodesets, typ, slow_cold and fast_hot,
       working state and band-pass checked), all 60 crossings in the working
       state (make crossings)
   * - 33
     - The datasheet gave trim codes 0 to 31 for section 5, which holds at
       code 16, and a rejection minimum 3 dB above the sign-off run's.
     - minor
     - Restated from the sign-off run.
     - SOUBIQ datasheet, sections 4 and 6
