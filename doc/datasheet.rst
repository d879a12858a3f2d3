SOUBIQ datasheet
================

1 Description
-------------

SOUBIQ is a second-order universal Gm-C biquad for IHP SG13G2, centred at
6.49 kHz with Q = 1, for the band-pass stage ahead of an ADC. It draws 0.46 uW
at the typical corner, control current included. Every transconductor is a
subthreshold CMOS inverter of sg13_lv devices and every integrating capacitor
is a grounded cap_cmim. The inverters run from an internal rail, VREG, which a
replica-bias loop sets so that a replica inverter at its trip point carries
the PTAT control current. The control current holds f0 over temperature, and
the chip supply reaches the filter only through the regulator, the output
buffer and the control-current source. A PMOS source follower drives the output into the ADC's 2 pF. The
response is chosen by how the four inputs are connected. f0 is not trimmed.

The blocks and their signal paths are shown below.

::

                       vdd
                        │
                ┌───────┴───────┐
                │  PTAT source  │   outside SOUBIQ
                └───────┬───────┘
                        │ ictl
                        ▼
      C_ref ───────── VREP ─────────────────► (−)
                        │                         error amp ──► gate ──► PMOS pass
      replica inverter ─┘              ┌────► (+)                ▲           │
                │                      │                   soubiq_start      │
                ▼                      │                                     ▼
      C_cm ──── vcm                    └─────────────────────────────────── VREG ──── C_dec
                                                                             │
      vin1, vin2a, vin2b, vin3 ──► filter inverters on VREG ◄────────────────┘
                                           │ vo
                                           ▼
                                    PMOS follower ──► vout ──► ADC, 2 pF

The replica inverter, the filter inverters, C1 and C2 form soubiq_core. The
error amplifier, pass device, compensation, C_dec, C_ref and C_cm form
soubiq_reg, and the follower with its cascoded bias forms soubiq_buf. vcm
also biases the amplifier's tail and the buffer's reference. The blocks are
listed below.

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
     - Ports
   * - soubiq_inv
     - unit inverter transconductor
     - in out vreg vss
   * - soubiq_core
     - fourteen unit inverters (the output summer's three at double width),
       replica inverter, C1 and C2
     - vreg vrep vss vin1 vin2a vin2b vin3 vo vcm
   * - soubiq_reg
     - error amplifier, PMOS pass device, Rz-Cc, C_dec, C_ref and C_cm
     - vdd vss vrep vreg sense vcm gate
   * - soubiq_start
     - start-up pull-down on the pass gate
     - vdd vss vrep vreg gate vcm
   * - soubiq_buf
     - PMOS source follower with cascoded, filtered bias
     - vdd vss vcm vo vout
   * - soubiq
     - top level, wiring only
     - vdd vss ictl vin1 vin2a vin2b vin3 vcm vout

2 Pins
------

The pins of the top level, soubiq, are listed below with their levels at the
typical corner.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Typical
     - Description
   * - vdd
     - supply
     - 1.20 V
     - chip supply, 1.08 V to 1.32 V
   * - vss
     - ground
     - 0 V
     -
   * - ictl
     - current in
     - 10.4 nA at 27 °C
     - PTAT control current from vdd, which sits at VREP (0.59 V)
   * - vin1
     - input
     - vcm
     - low-pass weight
   * - vin2a, vin2b
     - input
     - vcm
     - band-pass weight each, the all-pass weight together
   * - vin3
     - input
     - vcm
     - direct weight
   * - vcm
     - output
     - 0.22 V
     - replica trip point, for gates only
   * - vout
     - output
     - 0.46 V
     - buffered output into 2 pF

Each response drives the inputs below with the signal. Every input that is
not driven goes to vcm.

.. list-table::
   :header-rows: 1

   * - Response
     - Inputs driven with the signal
   * - low-pass
     - vin1
   * - band-pass
     - vin2a
   * - high-pass
     - vin1, vin2a, vin3
   * - notch
     - vin2a, vin3
   * - all-pass
     - vin2a, vin2b, vin3

The signal and its common mode come from a driver whose output resistance is
10 kOhm and whose DC level is taken from vcm.

vcm may load the replica with gates only, with at most 20 pA of DC current and
2 pF. Current drawn from vcm is taken from the replica's NMOS, so it lowers
every unit current. With 1 nA drawn, f0 falls by 3.5% at typ (``make runs``,
schematic core). Every bench applies the largest allowed load, and its own
effect is the vcm_load_shift row of section 5.

The DC levels of the internal rails and of the outputs are given below from
``signoff sim signoff/soubiq.toml ac startup --samples 0`` at the three
corners (extracted core). vout is the start-up bench's final value at the
corner's supply.

.. list-table::
   :header-rows: 1

   * - Node
     - typ
     - slow_cold
     - fast_hot
   * - VREP
     - 0.595 V
     - 0.702 V
     - 0.466 V
   * - VREG
     - 0.595 V
     - 0.703 V
     - 0.466 V
   * - vcm
     - 0.221 V
     - 0.268 V
     - 0.164 V
   * - vout
     - 0.459 V
     - 0.578 V
     - 0.312 V

3 Control current
-----------------

SOUBIQ takes its control current from a PTAT source outside the block, which
feeds VREP from vdd. Its value sets every unit current and therefore f0, and
its PTAT law cancels the 1/T of the subthreshold transconductance. The
figures of this datasheet hold for a source with the properties below, which
is how every bench models it.

.. list-table::
   :header-rows: 1

   * - Property
     - Value
   * - Current at 27 °C
     - 10.4 nA
   * - Temperature law
     - 10.4 nA · T / 300.15 K, 34.6 pA/K (9.46 nA at 0 °C, 11.89 nA at 70 °C)
   * - Voltage across the source, vdd to ictl
     - 0.38 V to 0.86 V
   * - Output resistance, vdd to ictl
     - at least 10 GOhm
   * - Output capacitance, vdd to ictl
     - at most 50 fF
   * - Current noise
     - 4qI, the shot noise of a 1:1 mirror in weak inversion

The voltage range follows from VREP, which spans 0.466 V to 0.703 V over the
crossings of process, passives, temperature and supply. The source's noise
adds 13.2 uVrms in quadrature to the output noise at typ (``make runs``,
schematic core).

The output resistance sits between vdd and VREP, so it carries a current of
(VDD − VREP)/R beside the PTAT current. That current is not PTAT, and it
follows the supply. At 1 GOhm and typ it adds 0.6 nA, about 6% of the
control current, and a supply step from 1.08 V to 1.32 V changes it by
0.24 nA. The table below gives f0 and its shift over the supply range with
the bench source at 10 GOhm and at 1 GOhm. These runs simulate the schematic
core (``make ctl``, which runs benches/ac.sp and benches/supply.sp through
scripts/run_deck.py with and without ``--param ictl_rout=1g``). The sign-off
figures at 10 GOhm with the extracted core are given beside them, from the
whole sign-off run in CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - f0, 10 GOhm (Hz)
     - f0, 1 GOhm (Hz)
     - f0 shift, 10 GOhm (%)
     - f0 shift, 1 GOhm (%)
     - f0, sign-off (Hz)
     - f0 shift, sign-off (%)
   * - typ
     - 6530
     - 6766
     - 0.057
     - 1.420
     - 6482
     - 0.055
   * - slow_cold
     - 5979
     - 6127
     - 0.086
     - 1.600
     - 5938
     - 0.087
   * - fast_hot
     - 7079
     - 7396
     - 0.111
     - 1.307
     - 7022
     - 0.110

A source of 1 GOhm raises f0 by 2.5% to 4.5% and multiplies its supply shift
by 12 to 25. Both rows would still hold at the three corners. The highest
crossing, 7275 Hz, would move by about the fast_hot increase to near 7600 Hz,
which leaves about 2% to the limit. In these runs f0 moves by about 0.6% for
each 1% of extra control current, at every corner.

4 Operating conditions
----------------------

The conditions under which the figures of section 5 hold are given below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply, vdd
     - 1.08
     - 1.20
     - 1.32
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - °C
   * - Control current (PTAT)
     - 9.46
     - 10.4
     - 11.89
     - nA
   * - Load on vout (ADC sampling capacitor)
     -
     - 2
     -
     - pF
   * - Output resistance of the input drivers
     -
     - 10
     -
     - kOhm
   * - Input level at f0 (THD row)
     -
     - 40
     -
     - mVpp
   * - DC load on vcm
     -
     -
     - 20
     - pA
   * - Capacitive load on vcm
     -
     -
     - 2
     - pF

Every figure is judged at the three sign-off corners below.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - VDD
     - Temperature
     - res, cap and hbt
   * - typ
     - tt
     - 1.20 V
     - 27 °C
     - typ
   * - slow_cold
     - ss
     - 1.08 V
     - 0 °C
     - wcs
   * - fast_hot
     - ff
     - 1.32 V
     - 70 °C
     - bcs

5 Electrical characteristics
----------------------------

The table below holds every row of the sign-off configuration with its limit.
Min and Max are the extremes over the three corners, and over the 30 mismatch
samples of each corner on a mismatch row. Typ is the typ corner's value, or
the mean of its 30 samples on a mismatch row. A row that the specification
states at the typical corner alone (power, power_low, responses) has one
value. The table is written by ``scripts/datasheet_table.py`` from the
values.csv of ``signoff run signoff/soubiq.toml``, run by CI in a fresh clone
(named "signoff run, CI" in the Run column), and equals the results table in
the SOUBIQ overview (section 3). The model_f0 row compares the model with the
transistors at the same corner, and section 7 gives its figures.

A Source of "extracted core" means the extracted layout of soubiq_core with
the schematics of soubiq_reg, soubiq_start and soubiq_buf. signoff labels
such a figure "schematic" in its values.csv, because it calls a figure
extracted only when every block of the bench is drawn. Stretch rows gate
nothing.

.. list-table::
   :header-rows: 1

   * - Row
     - Condition
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Source
     - Run
   * - f0
     - -
     - 5938
     - 6482
     - 7022
     - 5192 to 7788
     - Hz
     - extracted core
     - signoff run, CI
   * - f0_supply_shift
     - -
     - 0.05545
     - 0.05545
     - 0.1103
     - <= 3
     - %
     - extracted core
     - signoff run, CI
   * - psrr
     - -
     - 54.67
     - 56.9
     - 56.9
     - >= 40
     - dB
     - extracted core
     - signoff run, CI
   * - q
     - mismatch
     - 0.9653
     - 0.9947
     - 1.014
     - 0.8 to 1.25
     -
     - extracted core
     - signoff run, CI
   * - thd
     - -
     - 0.3077
     - 0.434
     - 1.23
     - <= 3
     - %
     - extracted core
     - signoff run, CI
   * - noise
     - -
     - 68.85
     - 74.06
     - 80.44
     - <= 120
     - uVrms
     - extracted core
     - signoff run, CI
   * - power
     - -
     - 0.4639
     - 0.4639
     - 0.4639
     - <= 0.8
     - uW
     - extracted core
     - signoff run, CI
   * - psrr_100k (stretch)
     - -
     - 60.57
     - 64.7
     - 65.35
     - >= 50
     - dB
     - extracted core
     - signoff run, CI
   * - power_low (stretch)
     - -
     - 0.4639
     - 0.4639
     - 0.4639
     - <= 0.5
     - uW
     - extracted core
     - signoff run, CI
   * - loop_pm
     - -
     - 65.22
     - 67.3
     - 71.02
     - >= 45
     - deg
     - extracted core
     - signoff run, CI
   * - startup
     - vdd=1.08
     - 2437
     - 3477
     - 4260
     - <= 5000
     - us
     - extracted core
     - signoff run, CI
   * - startup
     - vdd=1.32
     - 2428
     - 3522
     - 4237
     - <= 5000
     - us
     - extracted core
     - signoff run, CI
   * - responses
     - -
     - 5
     - 5
     - 5
     - >= 5
     -
     - extracted core
     - signoff run, CI
   * - chip_bp_gain
     - -
     - -0.3981
     - -0.03501
     - -0.03501
     - -3 to 1
     - dB
     - extracted core
     - signoff run, CI
   * - model_f0
     - -
     - 0.05402
     - 0.1357
     - 0.4347
     - <= 5
     - %
     - model
     - signoff run, CI
   * - loop_dc_gain
     - -
     - 104.7
     - 148.2
     - 286.2
     - >= 20
     -
     - extracted core
     - signoff run, CI
   * - rail_impedance
     - -
     - 25.75
     - 29.15
     - 36.51
     - <= 50
     - kOhm
     - extracted core
     - signoff run, CI
   * - rail_impedance_2f0
     - -
     - 15.08
     - 16.89
     - 17.92
     - <= 25
     - kOhm
     - extracted core
     - signoff run, CI
   * - vcm_load_shift
     - -
     - 0.06383
     - 0.06901
     - 0.07658
     - <= 0.5
     - %
     - extracted core
     - signoff run, CI
   * - f0_mismatch
     - mismatch
     - 5804
     - 6494
     - 7230
     - 5192 to 7788
     - Hz
     - extracted core
     - signoff run, CI
   * - psrr_mismatch
     - mismatch
     - 54.48
     - 56.86
     - 57.09
     - >= 40
     - dB
     - extracted core
     - signoff run, CI

6 Typical curves
----------------

The five responses at vout at the typical corner are plotted below, with f0
and Q taken from the band-pass connection (``make typ``, extracted core).

.. image:: responses_typ.png
   :width: 80%

The rejection from vdd to vout in the band-pass connection at the typical
corner is plotted below (``make curves``, psrr bench, extracted core). It is
lowest near 8.4 kHz, where C1 and C2 hold the integrating nodes while the trip
points follow the rail.

.. image:: psrr_typ.png
   :width: 80%

The output noise density at the typical corner is plotted below from the
noise bench's .noise run (``make curves``, extracted core). Its integral from
100 Hz to 20 kHz is the noise row, 74.1 uVrms. The density peaks near f0,
where the band-pass shapes the noise of the core and of the rail.

.. image:: noise_typ.png
   :width: 80%

Start-up from a 10 us supply ramp at slow_cold and 1.08 V, the slowest
sign-off case, is plotted below (``make curves``, startup bench, extracted
core). The control current charges C_ref first, vcm follows, and the loop
then charges C_dec. vout settles within 1 mV at 4.26 ms.

.. image:: startup_slow_cold.png
   :width: 80%

f0 at the 60 crossings of MOS process, passives, temperature and supply is
plotted below against temperature, one colour a MOS process and one marker a
passive corner, with the three sign-off corners as stars. The crossings come
from ``make crossings`` and the corners from ``make curves`` (ac bench), both
with the extracted core and without mismatch. f0 falls by about 3% from
0 °C to 70 °C, and the MIM corner sets most of the spread.

.. image:: f0_temperature.png
   :width: 80%

The drawn core is plotted below from its GDS by ``layout/plot_core.py``
(``make layout``). Its floorplan is described in SOUBIQ core layout, section 2.

.. image:: layout_core.png
   :width: 100%

7 Behavioural model
-------------------

The model (model/) is a Python description of the core's node equations. Each
of the fourteen unit inverters is its NMOS and PMOS drain currents, read from
device tables by cubic splines, with its gate and output capacitance as a
3 x 3 matrix of the in, out and rail terminals. The KCL of v2b, u1, v2, vo and
VREG is solved for the operating point, linearised for the five responses and
the noise, and solved by harmonic balance for distortion. The regulator is a
Norton source at VREG with its measured output impedance, so the units' signal
current moves the rail as it does on the chip. Each unit carries a seeded trip
offset and current factor for mismatch, and the thermal and flicker noise
fitted to its own spectrum. The noise of the rail and of vcm enters with its
measured cross spectrum, because both come from the control current and the
replica.

The parameters come from block simulations that the model bench makes at each
corner through signoff's header and netlist, so nothing is typed in from an
earlier run. They are listed below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block simulation
   * - NMOS and PMOS drain current over gate and drain voltage, 0 to 0.9 V in
       5 mV steps
     - DC sweeps of the replica's own devices, copied from the core netlist
   * - Unit trip point, admittance matrix and output current noise
     - operating point, AC at 1 kHz to 10 kHz and .noise of one unit on VREG
   * - Trip-offset and current-factor sigma of one unit
     - 128 copies of the unit with the corner's mismatch models, seed 1
   * - C1, C2 and the wiring capacitance
     - the MIM units of the core netlist measured at the corner, and the
       extracted capacitors (extracted core)
   * - Rail impedance, rail and vcm noise and their cross spectrum
     - soubiq_reg and soubiq_start with the replica, the core's current drawn
       by a noiseless sink

The model bench (``model`` in signoff/soubiq.toml) then runs the transistor
band-pass on its own and compares it with the model at the core output vo. The
figures of the last run, ``make model`` (extracted core), are given below.
The model_f0 row of section 5 allows 5% at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow_cold
     - fast_hot
   * - f0, model (Hz)
     - 6492.0
     - 5942.1
     - 7053.4
   * - f0, transistors (Hz)
     - 6483.2
     - 5938.9
     - 7022.8
   * - model_f0 error (%)
     - 0.14
     - 0.05
     - 0.43
   * - Q, model / transistors
     - 0.9946 / 0.9936
     - 0.9872 / 0.9868
     - 0.9924 / 0.9870
   * - Noise at vo, 100 Hz to 20 kHz, model / .noise (uVrms)
     - 71.6 / 71.5
     - 67.0 / 66.9
     - 77.4 / 77.0

The long records that CI can't run on transistors come from the model
(``make model``, ``python3 -m model records`` on the bench's parameters of the
extracted core) and are given below. The noise record is 1.0 s long at
131 kHz. Its Welch spectrum, integrated over 100 Hz to 20 kHz, agrees with the
analytic integral within 0.9%. The mismatch rows use 1000 seeded draws (seed 1).

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow_cold
     - fast_hot
   * - Noise at vo, analytic / 1 s record (uVrms)
     - 71.6 / 72.2
     - 67.0 / 67.6
     - 77.4 / 77.9
   * - Band-pass input for 1 dB compression at 6.49 kHz (mVpp)
     - 264
     - 372
     - 137
   * - f0 over 1000 draws, min to max (Hz)
     - 6357 to 6668
     - 5803 to 6122
     - 6930 to 7220
   * - f0 sigma (Hz)
     - 48.9
     - 50.6
     - 44.4
   * - Q over 1000 draws, min to max
     - 0.959 to 1.032
     - 0.948 to 1.028
     - 0.961 to 1.025

THD at vo for a tone at 6.49 kHz is given below at the typical corner for each
connection with an output at f0, from the model and, at 10, 40 and 100 mVpp,
from transistor transients (``scripts/thd_points.py``, schematic core). The
model's curves at every level are plotted further below.

.. list-table::
   :header-rows: 1

   * - Connection
     - 10 mVpp, model / transistors (%)
     - 40 mVpp, model / transistors (%)
     - 100 mVpp, model / transistors (%)
   * - low-pass
     - 0.038 / 0.050
     - 0.26 / 0.26
     - 1.44 / 1.47
   * - band-pass
     - 0.113 / 0.112
     - 0.44 / 0.43
     - 1.06 / 1.02
   * - high-pass
     - 0.100 / 0.111
     - 0.78 / 0.81
     - 4.15 / 4.26
   * - all-pass
     - 0.338 / 0.330
     - 1.35 / 1.32
     - 3.30 / 3.15

.. image:: thd_typ.png
   :width: 80%

The model's output noise density at the typical corner is plotted below with
the spectrum of its 1 s record and the transistor .noise density of the model
bench's own run (``make model``, ``scripts/plot_model.py``).

.. image:: model_noise_typ.png
   :width: 80%

The model shows the following about the circuit.

- The fourteen units give 65.8 uVrms of the 71.6 uVrms at typ. The rail and
  the part of vcm that moves with it give 26.5 uVrms, and the rest of vcm
  9.8 uVrms. The rail and vcm noise are coherent below about 1 kHz and nearly
  independent near f0, so their cross spectrum changes the total by only
  0.2% (71.8 uVrms with the cross spectrum set to zero, same parameters).
- The unit's flicker corner lies near 260 Hz, and the fitted flicker slope is
  1.000 at every corner, so the band from 100 Hz up carries some flicker
  noise from every unit.
- Distortion grows fastest in the high-pass, and the all-pass is the worst
  connection up to about 75 mVpp. The band-pass compresses by 1 dB at 137 mVpp
  at fast_hot, where the trip point is lowest (0.165 V), against 264 mVpp at
  typ.
- Mismatch moves f0 by 0.75% (one sigma) at typ. The model's range over
  1000 draws, 6357 Hz to 6668 Hz, is close to the 6353 Hz to 6703 Hz of the
  30 transistor samples of the f0_mismatch row.
- The planted C_dec fault of the sign-off configuration (a MOS decoupling
  bank of 100 um copies) raises the rail impedance at 2 f0 to 53 kOhm at typ
  (``signoff sim signoff/soubiq.toml model loop --corner typ`` in a copy of
  the project with the patch applied, extracted core). The model bench tracks
  it: f0 falls from 6492 Hz to 6440 Hz in the model
  and from 6483 Hz to 6432 Hz on transistors, and the output noise rises from
  71.6 uVrms to 87.5 uVrms because the rail noise grows with the impedance.

8 Power
-------

The supply current of each block is given below from a transient of
runs/currents.sp, which feeds each block from its own copy of vdd
(``python3 scripts/run_deck.py runs/currents.sp CORNER build/ctl/currents_CORNER``,
schematic core). The control current is drawn from vdd by the source and
counts in the power.

.. list-table::
   :header-rows: 1

   * - Block
     - typ (nA)
     - slow_cold (nA)
     - fast_hot (nA)
   * - Control current
     - 10.5
     - 9.5
     - 12.0
   * - soubiq_reg with soubiq_core and soubiq_start
     - 208.5
     - 185.3
     - 256.1
   * - soubiq_buf
     - 168.0
     - 148.1
     - 198.7
   * - Total
     - 386.9
     - 342.9
     - 466.8
   * - Power
     - 0.464 uW
     - 0.370 uW
     - 0.616 uW

Of the regulator's share at typ, the fourteen core units take about 147 nA,
the amplifier's tail of five replica copies about 52 nA, and C_dec leaks
7.4 nA (``make runs``, leakage run). The power row, at typ, reads 0.4639 uW on the
extracted core. ``signoff sim signoff/soubiq.toml power --corner
typ,slow_cold,fast_hot --samples 0`` gives 0.370 uW and 0.616 uW at the
other corners, so the 0.5 uW stretch limit, stated at typ, is not held at
fast_hot.

9 Area
------

Only soubiq_core is drawn. The other blocks are estimated from their
schematics as the sum of their device areas (gate area, MIM area and
resistor body), without spacing, wells, guard rings or wiring, so their
drawn area will be larger. The MIM above C_dec is counted once with the MOS
bank below it.

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - Basis
   * - soubiq_core
     - 20,299
     - drawn, 243.1 um x 83.5 um
   * - soubiq_reg
     - 206,700
     - estimate, of which C_dec 160,000, C_ref, C_cm and Cc 42,900
   * - soubiq_buf
     - 9,000
     - estimate, mostly the 9.7 pF filter capacitor
   * - soubiq_start
     - 20
     - estimate
   * - Total
     - 236,000
     - about 0.24 mm2 before placement and wiring

10 Limits of verification
-------------------------

The figures above come from the runs named beside them, and the points below
were not simulated or drawn.

- ngspice has no periodic noise analysis and its devices are silent in
  transient, so noise is a small-signal .noise result at the operating point,
  and the THD and start-up runs carry no noise.
- soubiq_reg, soubiq_start and soubiq_buf are simulated as schematics with
  estimated wire loads (25 fF on VREG, 20 fF on vcm and 8 fF on vo). They
  have no layout, and no DRC or LVS. Their area is an estimate.
- The core is extracted with capacitance only. Density and antenna rules are
  not run on the block.
- The crossings run without mismatch. Mismatch is simulated at the three
  sign-off corners only, with 30 samples for the q, f0_mismatch and
  psrr_mismatch rows.
- Temperatures outside 0 °C to 70 °C and supplies outside 1.08 V to 1.32 V
  were not simulated.
- The control current is a bench model of a cascoded PTAT source, not a
  circuit. Its tolerance, its own temperature error and its mismatch are in
  no figure.
- The control-current resistance runs of section 3, the DC currents of
  section 7 and the vcm load figure of section 2 use the schematic core.
