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
       pole. The loop now has a DC gain of 77 to 172, crosses near 4.7 kHz with
       56 to 62 degrees, and holds the rail under 41 kOhm up to f0.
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
