SOUBIQ corner crossings
=======================

1 Crossings
-----------

The sign-off corners pair each MOS corner with passives and a temperature of
the same direction (typ, slow_cold and fast_hot). The crossings run each
block's shortest bench at every combination that the specification's ranges
allow, so that a block which only fails with mixed corners is found before the
corners count as closed. They run outside CI.

The crossings are every combination of the values below, 60 in all.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Values
   * - MOS process
     - tt, ss, ff, sf, fs
   * - res, cap and hbt, together
     - typ, wcs, bcs
   * - Temperature
     - 0 °C and 70 °C
   * - VDD
     - 1.08 V and 1.32 V

The temperature and supply ends are taken from the locked corners. A crossing
is named by its process, passives, temperature and supply, for example
ss_wcs_70c_1v08.

Each block is covered by the benches below, which run at every crossing.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Figures
   * - soubiq_core
     - ac
     - f0_hz, q
   * - soubiq_reg
     - loop
     - pm_deg, dc_loop_gain, rail_z_kohm, rail_z_2f0_kohm
   * - soubiq_start
     - startup
     - settle_us
   * - soubiq_buf
     - chip, psrr
     - bp_gain_db, psrr_db, psrr_100k_db

The benches also print their operating point (vrep_v, vreg_v, vcm_v and the
pass gate, gate_v), which goes into the tables with the other figures.

2 Running
---------

``make crossings`` runs three steps of ``scripts/crossings.py``:

1. It writes build/crossings/crossings.toml from signoff/soubiq.toml. The
   library, cells, SPICE options and benches are copied as they stand, so a
   drawn block is simulated from its extracted layout exactly as in sign-off.
   The specification's corners and rows are left out, and one corner is added
   for each crossing.
2. It runs ``signoff sim build/crossings/crossings.toml ac loop startup chip
   psrr --corner <every crossing> -j N --samples 0 --out build/crossings/runs``
   and keeps the printed lines in build/crossings/sim.log. N is 3, or
   CROSSINGS_JOBS where that is set.
3. It writes build/crossings/table.csv and build/crossings/table.md, with one
   line for each crossing and the worst case of each figure under it.

The limits are read from the sign-off configuration and the file that it
includes at the time of the run. A run that fails is listed with its first
error line, and a run that has no line in the log is listed as such. The
target exits with an error when a run fails or a row other than a stretch row
is missed. An unfinished or unreadable log writes no table. The sweep of 300
runs took 4 min 21 s with CROSSINGS_JOBS=7 on eight cores.

3 Results
---------

The table below gives the worst case of each row over the 300 runs of
``CROSSINGS_JOBS=7 make crossings`` (6 min 21 s on eight cores), on the
circuit with the start-up gated from VREP and the trim banks at the reset
code, with every leaf extracted and the top level's wire loads taken from the
drawn macro. For a row with a window, the worst case is the value
nearest to either limit, and the other end is given beside it.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Crossing
     - Other end
   * - f0
     - 5192 to 7788 Hz
     - 7254 Hz
     - ff_bcs_0c_1v32
     - 5765 Hz (ss_wcs_70c_1v08)
   * - q
     - 0.8 to 1.25
     - 0.956
     - ff_wcs_70c_1v32
     - 1.020 (ss_bcs_0c_1v08)
   * - loop_pm
     - >= 45 deg
     - 50.0 deg
     - ff_wcs_0c_1v32
     - -
   * - loop_dc_gain
     - >= 20
     - 168
     - ss_typ_70c_1v08
     - -
   * - rail_impedance
     - <= 50 kOhm
     - 43.8 kOhm
     - ss_bcs_70c_1v08
     - -
   * - rail_impedance_2f0
     - <= 25 kOhm
     - 21.3 kOhm
     - ff_wcs_0c_1v32
     - -
   * - startup
     - <= 5000 us
     - 4522 us
     - ss_wcs_0c_1v08
     - -
   * - chip_bp_gain
     - -3 to 1 dB
     - -0.47 dB
     - ff_wcs_70c_1v08
     - 0.24 dB (ss_typ_0c_1v32)
   * - psrr
     - >= 40 dB
     - 46.8 dB
     - ff_wcs_0c_1v08
     - -
   * - psrr_100k (stretch)
     - >= 50 dB
     - 54.0 dB
     - ss_wcs_0c_1v08
     - -

Every run finished and reached the working state, and every row is met. The
eight crossings at 0 °C whose ac, psrr or loop deck had stopped in the dead
state or with VREG far below VREP on the earlier start-up now read VREG 0.1 mV
to 0.2 mV above VREP (for example VREP 0.733 V and the pass gate at 0.872 V
at ss_typ_0c_1v32, and psrr 46.8 dB and loop_pm 51.6 deg at ff_wcs_0c_1v08).
The same sweep with the buffer as a schematic, before it was drawn, gave the
same worst cases within 1.2 dB of psrr and 4 us of start-up.

The held trim error, with the code found at 27 °C and 1.20 V, is judged at
the two crossings that bound f0 in signoff/crossings.toml. It reads 0.83% at
ff_bcs_0c_1v32 and 2.65% at ss_wcs_70c_1v08, against 2.5%, so the second
stands in the pending list with that figure.

4 Crossings that failed
-----------------------

The crossings below missed a row or stopped a bench on an earlier version of
the circuit or the benches. Each was mended, and each is kept as a corner of
signoff/crossings.toml, which CI runs with the specification's limits on f0,
psrr, thd, loop_pm and startup.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Failure
     - Mended by
   * - ff_wcs_0c_1v32
     - loop_pm 43.97 deg. rhigh runs 25% high at wcs, which pulls the gate
       pole Rz Cgs of the pass device towards the crossover.
     - Amplifier tail of five replica copies with Rz of 20.5 MOhm and Cc of
       20 pF, so the same loop gain is reached with a smaller Rz. 53.4 deg
       now, with the larger amplifier devices that hold its offset.
   * - fs_wcs_0c_1v08
     - The operating point fell into the dead state on the first circuit
       (design review, finding 16). It was not reproduced here, because every
       bench converged at fs, 0 C and 1.08 V with typ, wcs and bcs passives.
     - Every bench that starts from a DC solution checks its operating point.
   * - ss_typ_0c_1v08
     - The loop deck, and later every deck once the buffer had its start-up
       latch, stopped in the dead state (VREP 130 mV, VREG 1.6 mV). The
       operating-point check failed the run.
     - Nodesets on the amplifier's nodes and on the latch, and up to 1000
       Newton steps (itl1) before the fallback.
   * - ss_bcs_70c_1v08
     - The start-up transient stopped at 2.32 ms (timestep too small) at the
       regenerative edge of the buffer's start-up latch.
     - 0.5 pF on boostn, which slows the edge to microseconds.
