SOUBIQ datasheet
================

1 Description
-------------

SOUBIQ is a second-order universal Gm-C biquad for IHP SG13G2, centred at
6.49 kHz with Q = 1, for the band-pass stage ahead of an ADC. It draws
0.455 uW at the typical corner, control current included. Every
transconductor is a subthreshold CMOS inverter of sg13_lv devices and every
integrating capacitor is a grounded cap_cmim. The inverters run from an
internal rail, VREG, which a replica-bias loop sets so that a replica inverter
at its trip point carries the PTAT control current. The control current holds
f0 over temperature, and the chip supply reaches the filter only through the
regulator, the output buffer and the control-current source. A PMOS source
follower drives the output into the ADC's 2 pF. The response is chosen by how
the four inputs are connected.

The pin en powers the part down, with every path from vdd opened. Five static
pins, trim4 to trim0, trim f0 by binary banks of MIM units on both integrating
capacitors. Every MOS lies within the length and finger width that the kit's
models are fitted for, and long channels are series stacks of 10 um devices
with one gate.

The blocks and their signal paths are shown below.

::

                       vdd
                        │
                ┌───────┴───────┐
                │  PTAT source  │   outside SOUBIQ, stopped with en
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
      trim4 to trim0 ──► C1 and C2 banks  │ vo
                                          ▼
                                   PMOS follower ──► vout ──► ADC, 2 pF

      en ──► soubiq_reg (enb), soubiq_start, soubiq_buf

The replica inverter, the filter inverters, C1 and C2 with their trim banks
form soubiq_core. The enable inverter, error amplifier, pass device,
compensation, C_ref, C_cm and the power-down switches form soubiq_reg, the
MOS bank of C_dec forms soubiq_dec, and the follower with its cascoded bias,
its start-up bypass and its power-down switches forms soubiq_buf. vcm also
biases the amplifier's tail and the buffer's reference. The blocks are listed below.

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
     - Ports
   * - soubiq_inv
     - unit inverter transconductor
     - in out vreg vss
   * - soubiq_core
     - eleven filter inverters as fourteen unit cells (the summer's three at
       double width), replica, C1, C2 and their trim banks
     - vreg vrep vss vin1 vin2a vin2b vin3 vo vcm trim4 trim3 trim2 trim1
       trim0
   * - soubiq_reg
     - enable inverter, error amplifier, pass device, Rz-Cc, C_ref, C_cm,
       power-down switches
     - vdd vss vrep vreg sense vcm gate en enb
   * - soubiq_start
     - start-up pull-down on the pass gate, opened in power-down
     - vdd vss vrep vreg gate vcm en
   * - soubiq_dec
     - C_dec, 24 PMOS depletion capacitors of 100 fingers on VREG
     - vreg vss
   * - soubiq_buf
     - PMOS follower with cascoded, filtered bias, a start-up bypass of its
       filter and power-down switches
     - vdd vss vcm vo vout en enb
   * - soubiq
     - top level, wiring only
     - vdd vss ictl en trim4 trim3 trim2 trim1 trim0 vin1 vin2a vin2b vin3
       vcm vout

2 Pins
------

The pins of the top level, soubiq, are listed below with their levels at the
typical corner and the centre of each pin in the macro's coordinates. Every
pin is a Metal3 rectangle 1 um deep on the macro's edge, 0.3 um wide for a
signal (the trim pins at a 0.6 um pitch) and 2 um for a supply. vout is on
the right edge and every other pin on the left. The LEF abstract
(build/lef/soubiq.lef) carries the same pins.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Typical
     - Centre x, y (um)
     - Description
   * - vdd
     - supply
     - 1.20 V
     - 0.50, 695.88
     - chip supply, 1.08 V to 1.32 V
   * - vss
     - ground
     - 0 V
     - 0.50, 690.88
     -
   * - ictl
     - current in
     - 10.4 nA at 27 °C
     - 0.50, 683.88
     - PTAT control current from vdd, which sits at VREP (0.62 V)
   * - en
     - input
     - vdd
     - 0.50, 684.88
     - high runs the part, low powers it down (vdd domain)
   * - trim4 to trim0
     - input
     - 10000b
     - 0.50, 581.54 to 579.14
     - static binary f0 trim code, trim4 first (vdd domain)
   * - vin1
     - input
     - vcm
     - 0.50, 681.88
     - low-pass weight
   * - vin2a, vin2b
     - input
     - vcm
     - 0.50, 680.88 and 679.88
     - band-pass weight each, the all-pass weight together
   * - vin3
     - input
     - vcm
     - 0.50, 678.88
     - direct weight
   * - vcm
     - output
     - 0.24 V
     - 0.50, 682.88
     - replica trip point, for gates only
   * - vout
     - output
     - 0.48 V
     - 679.37, 601.86
     - buffered output into 2 pF

en is a logic level at vdd or vss. While it is low every path from vdd inside
SOUBIQ is open, but the control current comes from outside and is not
switched, so the chip's bias generator must stop it together with en to reach
the off current of section 10.

trim4 to trim0 are static levels at vdd or vss that form a binary code, trim4
first. A higher code adds capacitance and lowers f0. The reset code is 16
(10000b), and every row of section 5 is judged at it. Every bench drives en
and the trim pins from vdd or vss through 10 kOhm.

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
every unit current. With 1 nA drawn, f0 falls by 3.5% at typ, from 6566 Hz to
6339 Hz (``python3 scripts/run_deck.py benches/ac.sp typ`` with and without
``--param vcm_leak=1n``, schematic core). Every bench applies the largest
allowed load, and its own effect is the vcm_load_shift row of section 5.

The ADC may sample vout onto its 2 pF at up to 20 kS/s with a track time of
half the period (25 us), as the adc bench does. The bench tracks through an
sg13_lv_nmos of 4 um by 0.13 um whose gate is driven with 20 ns edges, holds,
and resets the sample to vss for 10 us before the next track, which is the
largest charge that a sample can take. After 8 ms of sampling the held sample
lies 0.289 mV, 0.249 mV and 0.304 mV below vout on the fixed 2 pF load at typ,
slow_cold and fast_hot, against the 2 mV of the adc_sample_error row (whole
sign-off run, extracted core).

The DC levels of the internal rails and of the outputs are given below from
the whole sign-off run, ``signoff run signoff/soubiq.toml`` (extracted core).
VREP, VREG and vcm are the ac bench's operating point, and vout is the adc
bench's operating point with the fixed 2 pF alone, at the corner's supply.
The start-up bench's final vout at 1.08 V and 1.32 V lies within 0.5 mV of it
at every corner.

.. list-table::
   :header-rows: 1

   * - Node
     - typ
     - slow_cold
     - fast_hot
   * - VREP
     - 0.617 V
     - 0.733 V
     - 0.480 V
   * - VREG
     - 0.617 V
     - 0.733 V
     - 0.481 V
   * - vcm
     - 0.243 V
     - 0.299 V
     - 0.180 V
   * - vout
     - 0.481 V
     - 0.607 V
     - 0.326 V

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
     - 0.35 V to 0.84 V at the sign-off corners
   * - Output resistance, vdd to ictl
     - at least 10 GOhm
   * - Output capacitance, vdd to ictl
     - at most 50 fF
   * - Current noise
     - 4qI, the shot noise of a 1:1 mirror in weak inversion
   * - Power-down
     - stopped while en is low, started with en

The voltage range follows from VREP, 0.480 V at fast_hot and 0.733 V at
slow_cold in the whole sign-off run. The crossings of process, passives,
temperature and supply have not been rerun since the units were stacked, so
the range of VREP over the crossings is not known for this circuit. The
source's noise adds 13.0 uVrms in quadrature to the output noise at typ
(74.2 uVrms against 73.0 uVrms with ``--param ictl_noise=0``, noise bench
through ``scripts/run_deck.py``, schematic core).

The output resistance sits between vdd and VREP, so it carries a current of
(VDD − VREP)/R beside the PTAT current. That current is not PTAT, and it
follows the supply. At 1 GOhm and typ it adds 0.6 nA, about 6% of the
control current, and a supply step from 1.08 V to 1.32 V changes it by
0.24 nA. The table below gives f0 and its shift over the supply range with
the bench source at 10 GOhm and at 1 GOhm. These runs simulate the schematic
core (benches/ac.sp and benches/supply.sp through ``scripts/run_deck.py`` with
and without ``--param ictl_rout=1g``, as ``make ctl`` runs them). The sign-off
figures at 10 GOhm with the extracted core are given beside them, from the
whole sign-off run.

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
     - 6566
     - 6795
     - not obtained
     - not obtained
     - 6474
     - 0.109
   * - slow_cold
     - 6012
     - 6151
     - 0.145
     - 1.653
     - 5934
     - 0.144
   * - fast_hot
     - 7098
     - 7413
     - 0.142
     - 1.351
     - 6989
     - 0.142

At typ the supply deck's operating point fell into the dead state with the
schematic core (VREP 15.5 mV at 1.08 V with 10 GOhm, and 21 mV at 1.32 V with
1 GOhm), so the typ shift was not obtained on the schematic. The same deck
reaches the working state with the extracted core, which gives the sign-off
figure.

A source of 1 GOhm raises f0 by 2.3% to 4.4% and multiplies its supply shift
by about 9 to 11. The f0 row would still hold at every sign-off corner and the
supply-shift row at slow_cold and fast_hot, and f0 at fast_hot would stay
4.8% under its upper limit of 7788 Hz. In these runs f0 moves by about 0.6%
for each 1% of extra control current, at every corner. The margin at the
fastest crossing was not rerun with the stacked units.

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
   * - ADC sample rate, track for half the period, reset to vss
     -
     -
     - 20
     - kS/s
   * - ADC track time
     - 25
     -
     -
     - us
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
   * - en and trim pins, high level
     -
     - vdd
     -
     - V
   * - en and trim pins, low level
     -
     - 0
     -
     - V
   * - Source resistance of the en and trim drivers
     -
     - 10
     -
     - kOhm
   * - Edge time of en
     -
     - 100
     -
     - ns
   * - Trim code: 16 (10000b) for the figures of section 5 and for a part
       that is not trimmed; codes 0 to 31 move f0 as in section 10.2, which
       fails the f0 row at code 0 (typ, fast_hot) and code 31 (slow_cold)
     -
     - 16
     -
     -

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

The table below holds every row of the sign-off configuration with its limit,
at the reset code. Min and Max are the extremes over the row's corners, and
over the 30 mismatch samples of each corner on a mismatch row. Typ is the typ
corner's value, or the mean of its 30 samples on a mismatch row. A row that
is stated at the typical corner alone (power, power_low, responses, idd_off,
trim_step and trim_monotonic) has one value, and idd_off_extremes is judged at
slow_cold and fast_hot only, because the typical corner has its own bound. The
table is written by ``scripts/datasheet_table.py`` from the values.csv of the
whole sign-off run, ``signoff run signoff/soubiq.toml`` on the circuit with
every leaf drawn (named "signoff run" in the Run column). That run ended
SIGNOFF OPEN with every planted fault caught. The model_f0 row
compares the model with the transistors at the same corner, and section 7
gives its figures.

A Source of "extracted leaves, drawn wire loads" means the extracted layouts
of all five leaves, joined by the top level with the wire loads taken from
the drawn macro. signoff labels such a figure "configured" in its values.csv,
and "schematic" where any block of the bench is a schematic. mim_area is read
from the macro's GDS. Stretch rows gate nothing.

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
     - 6477
     - 6989
     - 5192 to 7788
     - Hz
     - extracted leaves, drawn wire loads
     - signoff run
   * - f0_supply_shift
     - -
     - 0.1126
     - 0.1126
     - 0.1511
     - <= 3
     - %
     - extracted leaves, drawn wire loads
     - signoff run
   * - psrr
     - -
     - 49.65
     - 49.65
     - 53.35
     - >= 40
     - dB
     - extracted leaves, drawn wire loads
     - signoff run
   * - q
     - mismatch
     - 0.9474
     - 0.997
     - 1.018
     - 0.8 to 1.25
     -
     - extracted leaves, drawn wire loads
     - signoff run
   * - thd
     - -
     - 0.299
     - 0.434
     - 1.232
     - <= 3
     - %
     - extracted leaves, drawn wire loads
     - signoff run
   * - noise
     - -
     - 68.34
     - 73.71
     - 79.54
     - <= 120
     - uVrms
     - extracted leaves, drawn wire loads
     - signoff run
   * - power
     - -
     - 0.4548
     - 0.4548
     - 0.4548
     - <= 0.8
     - uW
     - extracted leaves, drawn wire loads
     - signoff run
   * - psrr_100k (stretch)
     - -
     - 54.01
     - 56.05
     - 56.87
     - >= 50
     - dB
     - extracted leaves, drawn wire loads
     - signoff run
   * - power_low (stretch)
     - -
     - 0.4548
     - 0.4548
     - 0.4548
     - <= 0.5
     - uW
     - extracted leaves, drawn wire loads
     - signoff run
   * - loop_pm
     - -
     - 61.96
     - 65.01
     - 69.54
     - >= 45
     - deg
     - extracted leaves, drawn wire loads
     - signoff run
   * - startup
     - vdd=1.08
     - 2512
     - 3669
     - 4522
     - <= 5000
     - us
     - extracted leaves, drawn wire loads
     - signoff run
   * - startup
     - vdd=1.32
     - 2492
     - 3212
     - 4235
     - <= 5000
     - us
     - extracted leaves, drawn wire loads
     - signoff run
   * - responses
     - -
     - 5
     - 5
     - 5
     - >= 5
     -
     - extracted leaves, drawn wire loads
     - signoff run
   * - chip_bp_gain
     - -
     - -0.2279
     - 0.2017
     - 0.2017
     - -3 to 1
     - dB
     - extracted leaves, drawn wire loads
     - signoff run
   * - model_f0
     - -
     - 0.1165
     - 0.2282
     - 0.5465
     - <= 5
     - %
     - model
     - signoff run
   * - mim_area
     - -
     - 6.817e+04
     - 6.817e+04
     - 6.817e+04
     - <= 87400
     - um2
     - drawn macro
     - signoff run
   * - loop_dc_gain
     - -
     - 199.3
     - 260.4
     - 322
     - >= 20
     -
     - extracted leaves, drawn wire loads
     - signoff run
   * - rail_impedance
     - -
     - 25.79
     - 29.48
     - 37.93
     - <= 50
     - kOhm
     - extracted leaves, drawn wire loads
     - signoff run
   * - rail_impedance_2f0
     - -
     - 13.44
     - 15.94
     - 17.26
     - <= 25
     - kOhm
     - extracted leaves, drawn wire loads
     - signoff run
   * - vcm_load_shift
     - -
     - 0.06394
     - 0.06792
     - 0.0752
     - <= 0.5
     - %
     - extracted leaves, drawn wire loads
     - signoff run
   * - f0_mismatch
     - mismatch
     - 5767
     - 6458
     - 7129
     - 5192 to 7788
     - Hz
     - extracted leaves, drawn wire loads
     - signoff run
   * - psrr_mismatch
     - mismatch
     - 49.26
     - 49.73
     - 54.08
     - >= 40
     - dB
     - extracted leaves, drawn wire loads
     - signoff run
   * - idd_off
     - -
     - 0.1126
     - 0.1126
     - 0.1126
     - <= 1
     - nA
     - extracted leaves, drawn wire loads
     - signoff run
   * - idd_off_extremes
     - -
     - 0.01778
     - -
     - 1.057
     - <= 20
     - nA
     - extracted leaves, drawn wire loads
     - signoff run
   * - pass_gate_off
     - -
     - 1
     - 1
     - 1
     - >= 0.98
     -
     - extracted leaves, drawn wire loads
     - signoff run
   * - wake
     - -
     - 2011
     - 2399
     - 4563
     - <= 5000
     - us
     - extracted leaves, drawn wire loads
     - signoff run
   * - mode_change
     - -
     - 1621
     - 1775
     - 3778
     - <= 5000
     - us
     - extracted leaves, drawn wire loads
     - signoff run
   * - wake_ictl_on
     - -
     - 686.1
     - 1132
     - 1594
     - <= 5000
     - us
     - extracted leaves, drawn wire loads
     - signoff run
   * - en_glitch
     - -
     - 415.2
     - 415.2
     - 4267
     - <= 5000
     - us
     - extracted leaves, drawn wire loads
     - signoff run
   * - adc_sample_error
     - -
     - 0.2061
     - 0.2872
     - 0.2997
     - <= 2
     - mV
     - extracted leaves, drawn wire loads
     - signoff run
   * - trim_f0_error
     - mismatch
     - 0.01198
     - 0.3268
     - 0.6622
     - <= 1
     - %
     - extracted leaves, drawn wire loads
     - signoff run
   * - trim_hold_error
     - -
     - 0.1991
     - 0.1991
     - 2.799
     - <= 2.5
     - %
     - extracted leaves, drawn wire loads
     - signoff run
   * - trim_span_up
     - -
     - 20.99
     - 21.33
     - 21.58
     - >= 15.4
     - %
     - extracted leaves, drawn wire loads
     - signoff run
   * - trim_span_down
     - -
     - 13.81
     - 14
     - 14.12
     - >= 12.8
     - %
     - extracted leaves, drawn wire loads
     - signoff run
   * - trim_q_low
     - -
     - 0.9718
     - 0.9885
     - 0.9885
     - >= 0.8
     -
     - extracted leaves, drawn wire loads
     - signoff run
   * - trim_q_high
     - -
     - 1.005
     - 1.02
     - 1.02
     - <= 1.25
     -
     - extracted leaves, drawn wire loads
     - signoff run
   * - trim_step
     - -
     - 1.345
     - 1.345
     - 1.345
     - <= 1.5
     - %
     - extracted leaves, drawn wire loads
     - signoff run
   * - trim_monotonic
     - -
     - 31
     - 31
     - 31
     - >= 31
     -
     - extracted leaves, drawn wire loads
     - signoff run

The trim_hold_error row is open. It is unmet at fast_hot, 2.80% against 2.5%
in this run, and is listed as unmet with its best figure in the pending list.
A part trimmed at 27 °C and 1.20 V keeps its code, and at ff f0 falls by 2.55%
from 27 °C and 1.20 V to 70 °C and 1.32 V, which is the PTAT-biased inverter's
own temperature residue. Added to the trim residue of up to half a step, it
takes the held error past the limit. Three recorded changes of the unit
inverter left that fall between 2.48% and 3.03% (SOUBIQ design failures,
section 1.7).

6 Typical curves
----------------

The plots of this section, except that of the layout, were made before the
units were stacked and the trim banks were added, and they have not been
renewed since. The figures
quoted beside them come from the whole sign-off run of section 5, unless they
are marked as older.

The five responses at vout at the typical corner are plotted below, with f0
and Q taken from the band-pass connection (``make typ``, extracted core,
circuit before the stacking).

.. image:: responses_typ.png
   :width: 80%

The rejection from vdd to vout in the band-pass connection at the typical
corner is plotted below (``make curves``, psrr bench, extracted core, circuit
before the stacking). In the whole sign-off run its lowest at typ is the psrr
row of section 5, 49.65 dB. The psrr bench run alone at typ on the same circuit
(``signoff sim signoff/soubiq.toml psrr --corner typ``, extracted leaves)
gives the same 49.65 dB and puts it at 8.43 kHz, where C1 and C2 hold the
integrating nodes while the trip points follow the rail.

.. image:: psrr_typ.png
   :width: 80%

The output noise density at the typical corner is plotted below from the
noise bench's .noise run (``make curves``, extracted core, circuit before the
stacking). Its integral from 100 Hz to 20 kHz is the noise row, 74.1 uVrms in
the whole sign-off run. The density peaks near f0, where the band-pass shapes
the noise of the core and of the rail.

.. image:: noise_typ.png
   :width: 80%

Start-up from a 10 us supply ramp at slow_cold and 1.08 V is plotted below
(``make curves``, startup bench, extracted core, circuit before the
stacking). The control current charges C_ref first, vcm follows, and the loop
then charges C_dec. In the whole sign-off run vout settles within 1 mV at
3.95 ms and VREG at 4.17 ms in this case, and the slowest case is slow_cold
at 1.32 V, 4.19 ms.

.. image:: startup_slow_cold.png
   :width: 80%

f0 at the 60 crossings of MOS process, passives, temperature and supply is
plotted below against temperature, one colour a MOS process and one marker a
passive corner, with the three sign-off corners as stars. The crossings come
from ``make crossings`` and the corners from ``make curves`` (ac bench), both
with the extracted core, without mismatch and before the stacking. f0 fell by
about 3% from 0 °C to 70 °C there, and the MIM corner set most of the spread.

.. image:: f0_temperature.png
   :width: 80%

The drawn core with its trim banks is plotted below from its GDS by
``layout/plot_layout.py`` (``make layout``). Its floorplan is described in
SOUBIQ layout, section 2.

.. image:: layout_core.png
   :width: 100%

7 Behavioural model
-------------------

The model (model/) is a Python description of the core's node equations. Each
of the fourteen unit inverters is the drain current of its NMOS and PMOS
stacks, read from device tables by cubic splines, with its gate and output
capacitance as a 3 x 3 matrix of the in, out and rail terminals. The KCL of
v2b, u1, v2, vo and VREG is solved for the operating point, linearised for the
five responses and the noise, and solved by harmonic balance for distortion.
The regulator is a Norton source at VREG with its measured output impedance,
so the units' signal current moves the rail as it does on the chip. Each unit
carries a seeded trip offset and current factor for mismatch, and the thermal
and flicker noise fitted to its own spectrum. The noise of the rail and of vcm
enters with its measured cross spectrum, because both come from the control
current and the replica.

The parameters come from block simulations that the model bench makes at each
corner through signoff's header and netlist, so nothing is typed in from an
earlier run. They are listed below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block simulation
   * - NMOS and PMOS drain current over gate and drain voltage, 0 to 0.9 V in
       5 mV steps
     - DC sweeps of the replica's own device stacks, copied from the core
       netlist
   * - Unit trip point, admittance matrix and output current noise
     - operating point, AC at 1 kHz to 10 kHz and .noise of one unit on VREG
   * - Trip-offset and current-factor sigma of one unit
     - 128 copies of the unit with the corner's mismatch models, seed 1
   * - C1, C2 and the wiring capacitance
     - the MIM units of the core netlist with the trim banks at the reset
       code, measured at the corner, and the extracted capacitors (extracted
       core)
   * - Rail impedance, rail and vcm noise and their cross spectrum
     - soubiq_reg and soubiq_start with the replica, the core's current drawn
       by a noiseless sink

The model bench (``model`` in signoff/soubiq.toml) then runs the transistor
band-pass on its own and compares it with the model at the core output vo.
Its figures in the whole sign-off run (extracted core) are given below. The
model_f0 row of section 5 allows 5% at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow_cold
     - fast_hot
   * - f0, model (Hz)
     - 6489.3
     - 5941.3
     - 7027.8
   * - f0, transistors (Hz)
     - 6474.5
     - 5934.5
     - 6989.8
   * - model_f0 error (%)
     - 0.23
     - 0.11
     - 0.54
   * - Q, model / transistors
     - 1.0012 / 0.9994
     - 0.9920 / 0.9910
     - 0.9883 / 0.9839
   * - Noise at vo, 100 Hz to 20 kHz, model / .noise (uVrms)
     - 71.8 / 71.6
     - 67.2 / 67.1
     - 76.7 / 76.4

The long records that CI can't run on transistors come from the model
(``make model``, ``python3 -m model records`` on the bench's parameters of the
extracted core) and are given below. They were made before the units were
stacked and have not been rerun since. The noise record is 1.0 s long at
131 kHz. Its Welch spectrum, integrated over 100 Hz to 20 kHz, agreed with the
analytic integral within 0.9%. The mismatch rows use 1000 seeded draws
(seed 1).

.. list-table::
   :header-rows: 1

   * - Figure, before the stacking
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
from transistor transients (``scripts/thd_points.py``, schematic core). These
figures were also made before the stacking and not rerun. The model's curves
at every level are plotted further below.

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
bench's own run (``make model``, ``scripts/plot_model.py``, before the
stacking).

.. image:: model_noise_typ.png
   :width: 80%

The model showed the following about the circuit before the units were
stacked. These runs have not been repeated on the present circuit.

- The fourteen units gave 65.8 uVrms of the 71.6 uVrms at typ. The rail and
  the part of vcm that moves with it gave 26.5 uVrms, and the rest of vcm
  9.8 uVrms. The rail and vcm noise are coherent below about 1 kHz and nearly
  independent near f0, so their cross spectrum changed the total by only
  0.2% (71.8 uVrms with the cross spectrum set to zero, same parameters).
- The unit's flicker corner lay near 260 Hz, and the fitted flicker slope was
  1.000 at every corner, so the band from 100 Hz up carries some flicker
  noise from every unit.
- Distortion grows fastest in the high-pass, and the all-pass was the worst
  connection up to about 75 mVpp. The band-pass compressed by 1 dB at
  137 mVpp at fast_hot, where the trip point is lowest, against 264 mVpp at
  typ.
- Mismatch moved f0 by 0.75% (one sigma) at typ. The model's range over
  1000 draws, 6357 Hz to 6668 Hz, was close to the 6353 Hz to 6703 Hz of the
  30 transistor samples of the f0_mismatch row at that time.
- The planted C_dec fault then drawn (a MOS decoupling bank of 100 um copies)
  raised the rail impedance at 2 f0 to 53 kOhm at typ (``signoff sim
  signoff/soubiq.toml model loop --corner typ`` in a copy of the project with
  the patch applied, extracted core). The model bench tracked it: f0 fell
  from 6492 Hz to 6440 Hz in the model and from 6483 Hz to 6432 Hz on
  transistors, and the output noise rose from 71.6 uVrms to 87.5 uVrms
  because the rail noise grows with the impedance. The fault has been renewed
  for the present regulator and is caught in the whole sign-off run, but
  these figures were not remeasured.

8 Power
-------

The supply current of each block is given below from a transient of
runs/currents.sp, which feeds each block from its own copy of vdd (schematic
core, at the reset code with en high). The control current is drawn from vdd
by the source and counts in the power.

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
     - 206.2
     - 182.8
     - 255.3
   * - soubiq_buf
     - 162.6
     - 142.6
     - 189.5
   * - Total
     - 379.3
     - 334.9
     - 456.7
   * - Power
     - 0.455 uW
     - 0.362 uW
     - 0.603 uW

The deck as committed averages from 1 ms to 3 ms of a transient that starts
at its own operating point. At typ that operating point fell into the dead
state (ictl at 18 mV), so the window caught the start-up. The figures above
come from a copy of the deck that runs 10 ms and averages from 8 ms to 10 ms
(``python3 scripts/run_deck.py`` on that copy at each corner). At slow_cold
and fast_hot both windows give the same currents.

Of the regulator's share at typ, C_dec leaked 7.9 nA with 16 copies and its
MIM (runs/leakage.sp at typ, schematic core). The 24 copies of the drawn bank
leak 7.7 nA at typ and 28.6 nA at fast_hot from the running rail
(``signoff run signoff/soubiq_dec.toml``, extracted layout). The rest is the fourteen core units and the amplifier's tail
of five replica copies, each unit carrying about the control current, and was
not measured apart. The power row, at typ, reads 0.455 uW on the extracted
core, as does the total above. At the other corners the total gives 0.362 uW
and 0.603 uW, so the 0.5 uW stretch limit, stated at typ, is not held at
fast_hot.

9 Area
------

Every block is drawn, and the macro places the leaves and wires them. The
areas below are signoff's area figure (CELL.area_um2) from each block's own
configuration, the bounding box of its drawn layout.

.. list-table::
   :header-rows: 1

   * - Block
     - Outline (um)
     - Area (um2)
     - Notes
   * - soubiq_core
     - 313.80 x 95.89
     - 30,090
     - trim banks included
   * - soubiq_reg
     - 643.87 x 151.11
     - 97,295
     - C_ref, C_cm and Cc 42,912 of MIM
   * - soubiq_start
     - 17.38 x 18.91
     - 329
     -
   * - soubiq_dec
     - 527.64 x 548.84
     - 289,590
     - 240,000 of gate
   * - soubiq_buf
     - 234.94 x 129.24
     - 30,364
     - 10,470 of MIM
   * - soubiq (macro)
     - 679.87 x 879.37
     - 597,857
     - the leaves fill 75%, with supply rings and the wiring between them

The MIM of each block is given below against the macro's budget of 87,400
um2, half of the 174,800 um2 that the kit's DRC deck recommends for a whole
chip (MIM.gR). The total is the mim_area row of the sign-off
(``python3 scripts/mim_area.py``), which reads the MIM layer of the whole
macro's GDS. Every MIM device is at most 5,625 um2 (MIM.g).

.. list-table::
   :header-rows: 1

   * - Block
     - MIM (um2)
   * - soubiq_core
     - 14,784
   * - soubiq_reg
     - 42,912
   * - soubiq_start
     - 0
   * - soubiq_dec
     - 0
   * - soubiq_buf
     - 10,470
   * - Macro
     - 68,166, 78% of the 87,400 um2 budget

10 Power-down and trim
----------------------

10.1 Power-down
   soubiq_reg makes enb from en with its enable inverter. With en low, every
   block takes the state below. The switches whose gates sit at vdd are
   thick-oxide sg13_hv devices, because thin sg13_lv gates leak about
   0.5 nA per um2 at 1.2 V in inversion.

   .. list-table::
      :header-rows: 1

      * - Block
        - Off state
      * - soubiq_reg
        - pass gate pulled to vdd, error-amplifier tail opened at its foot,
          VREG pulled to vss
      * - soubiq_start
        - kick device opened in series, so that it can't fight the pulled-up
          gate
      * - soubiq_buf
        - bias copies and reference opened from vdd, reference also opened at
          its foot, mirror gate held at vdd, vout pulled to vss, start-up
          bypass armed again
      * - soubiq_core
        - unpowered with VREG at vss, the replica alone on VREP

   The off current is the supply current from vdd with en low and the control
   current stopped, without the control current itself. The off bench holds
   en low for 3 ms, and its figures from ``signoff sim signoff/soubiq.toml
   off`` on every leaf extracted are given below. The pull-up must hold the
   pass gate at vdd, because a pass gate left floating sits about 0.2 V lower
   and the pass device then conducts into the VREG pull-down.

   .. list-table::
      :header-rows: 1

      * - Figure
        - typ
        - slow_cold
        - fast_hot
        - Limit
      * - Off current (nA)
        - 0.113
        - 0.018
        - 1.057
        - 1 at typ, 20 elsewhere
      * - VREG (uV)
        - 0.15
        - 0.03
        - 1.7
        -
      * - vout (uV)
        - 1.4
        - 0.3
        - 12.4
        -
      * - Pass gate (V)
        - 1.20
        - 1.08
        - 1.32
        - at least 0.98 of vdd (pass_gate_off)

   A rising en restarts the part as a supply ramp does, and the buffer's
   start-up bypass lets go about 1.5 ms after wake as at power-up. The wake
   bench stops and starts the control current together with en, drives en
   with 100 ns edges, and starts from the buffer's released latch, as a part
   that ran before power-down leaves it. Wake is the time after en rises until
   VREG and vout stay within 1 mV. Mode change is the time after 1 ms of
   power-down under a 40 mVpp band-pass input until VREG and vout are back
   within 1 mV. Both are given below from the whole sign-off run (extracted
   leaves). The start-up latch's release ramps through its 2 pF capacitor, so
   at slow_cold vout is the last to settle.

   .. list-table::
      :header-rows: 1

      * - Figure
        - typ
        - slow_cold
        - fast_hot
        - Limit
      * - Wake (us)
        - 2368
        - 4572
        - 2004
        - 5000
      * - Mode change (us)
        - 1756
        - 3759
        - 1621
        - 5000

   en may also rise while the control current still flows, after a glitch on
   en or after a power-up with en held low. Two benches cover these cases at
   every corner with 100 ns edges and the wake row's limit. wake_ictl ramps
   the supply with en low and the control current on, and raises en after
   20 ms. en_glitch pulls en low for 10 us under a 40 mVpp band-pass input,
   and its figure is judged as the mode change is. Their rows, wake_ictl_on
   and en_glitch, are given in section 5.

   A low pulse on en of 80 us or longer powers the part down at typ with the
   control current flowing. VREG then falls to within 1 mV of vss (0.74 mV
   after 80 us, 2.2 mV after 70 us), and vout reaches its off level. A shorter
   pulse pulls the rail part of the way down, and the part recovers without a
   full start-up. The table below gives the lowest VREG during the pulse and
   the time after en rises until VREG and vout are back within 1 mV, under a
   40 mVpp band-pass input (``signoff sim signoff/soubiq.toml en_glitch
   --corner typ --samples 0 --at low_time=...``, with the core, regulator,
   start-up and bank extracted and the buffer as a schematic).

   .. list-table::
      :header-rows: 1

      * - Pulse
        - Lowest VREG
        - Recovery
      * - 1 us
        - 601 mV
        - 1445 us
      * - 3 us
        - 571 mV
        - 1616 us
      * - 10 us
        - 455 mV
        - 415 us
      * - 30 us
        - 142 mV
        - 1031 us
      * - 80 us
        - 0.74 mV
        - 557 us
      * - 100 us
        - 0.09 mV
        - 422 us
      * - 1 ms
        - 0.003 mV
        - 1197 us

   The recovery from a short pulse is set by the buffer rather than the rail.
   The pulse arms the buffer's start-up bypass again, and the bypass lets go
   about 1 ms after en rises, so at slow_cold vout is the last to return.
   Pulses of 20 us to 50 us leave VREG part of the way down but above the
   kick's threshold, and they recover more slowly than a 100 us pulse that
   empties the rail.

10.2 Trim
   C1 and C2 each carry a bank of 31 equal MIM units in binary groups of 16,
   8, 4, 2 and 1 beside their fixed part. Each unit has its top plate on u1 or
   v2 and its bottom plate switched to vss by an sg13_hv_nmos of 0.3 um by
   0.6 um whose gate is the trim pin. The unit is 1.09% of the whole node
   capacitance, and the unit ratio equals the node ratio, so Q holds at every
   code. The thick-oxide switches keep the off units from loading the nodes
   hot, where a thin-oxide switch would conduct about as much as the smallest
   unit's admittance at f0.

   f0 against the code at the three corners is given below at every fourth
   code and around the reset code, from ``signoff sim signoff/soubiq.toml
   trim_sweep --corner typ,slow_cold,fast_hot`` (``make curves``, extracted
   core, each corner at its own temperature and supply).

   .. list-table::
      :header-rows: 1

      * - Code
        - typ (Hz)
        - slow_cold (Hz)
        - fast_hot (Hz)
      * - 0
        - 7855.7
        - 7215.2
        - 8456.5
      * - 4
        - 7454.3
        - 6842.9
        - 8030.3
      * - 8
        - 7091.2
        - 6506.4
        - 7644.5
      * - 12
        - 6767.5
        - 6206.3
        - 7300.7
      * - 15
        - 6551.5
        - 6005.7
        - 7071.8
      * - 16
        - 6473.7
        - 5933.9
        - 6988.7
      * - 17
        - 6403.9
        - 5869.4
        - 6914.4
      * - 20
        - 6199.3
        - 5680.5
        - 6696.1
      * - 24
        - 5951.1
        - 5451.1
        - 6431.7
      * - 28
        - 5722.2
        - 5239.8
        - 6187.5
      * - 31
        - 5567.9
        - 5097.0
        - 6023.3

   Every one of the 31 steps lowers f0 at every corner. The largest step is
   1.346% at typ, 1.355% at slow_cold and 1.338% at fast_hot, against the
   1.5% of the trim_step row, which sign-off judges at typ. All 32 codes are
   plotted below from the same run.

   .. image:: trim_f0.png
      :width: 80%

   A part is trimmed once, at 27 °C and 1.20 V, and keeps its code over
   temperature and supply. The trim bench does this with the corner's process
   and passives. It searches the code bit by bit from trim4 down, keeping a
   bit while f0 stays at or above 6.49 kHz, and then takes whichever of the
   code found and the next one up lies nearer to 6.49 kHz. The code is then
   held at the corner's own temperature and supply, where f0 and Q are also
   measured at codes 0, 16 and 31. The bench's figures in the whole sign-off
   run (extracted core) are given below.

   .. list-table::
      :header-rows: 1

      * - Figure
        - typ
        - slow_cold
        - fast_hot
        - Limit
      * - Code found
        - 16
        - 8
        - 26
        -
      * - f0 trimmed, 27 °C and 1.20 V (Hz)
        - 6473.7
        - 6447.4
        - 6472.0
        -
      * - Trimmed error (%)
        - 0.25
        - 0.66
        - 0.28
        - 1
      * - f0 with the code held at the corner (Hz)
        - 6473.7
        - 6506.4
        - 6307.2
        -
      * - Held error (%)
        - 0.25
        - 0.25
        - 2.82
        - 2.5
      * - Rise of f0 from code 16 to code 0 (%)
        - 21.35
        - 21.59
        - 21.00
        - at least 15.4
      * - Fall of f0 from code 16 to code 31 (%)
        - 13.99
        - 14.10
        - 13.81
        - at least 12.8
      * - Q at code 0 / code 31
        - 1.018 / 0.989
        - 1.007 / 0.983
        - 1.004 / 0.971
        - 0.8 to 1.25

   Over the 30 mismatch samples of each corner the search found codes 13 to
   18 at typ, 5 to 9 at slow_cold and 23 to 28 at fast_hot, and the trimmed
   error stayed between 0.026% and 0.611%, against 1% (trim_f0_error row). At
   fast_hot one operating point of the search settled in a false state, with
   VREG 132.7 mV below VREP, so the bench ran the search again with 10 TOhm
   from every node to ground, as it does whenever an operating point fails
   its check. The held error at fast_hot is the open row of section 5.

11 Limits of verification
-------------------------

The figures above come from the runs named beside them, and the points below
were not simulated or drawn.

- ngspice has no periodic noise analysis and its devices are silent in
  transient, so noise is a small-signal .noise result at the operating point,
  and the THD, start-up, wake and ADC runs carry no noise.
- Every leaf and the macro are drawn and extracted with capacitance only.
  Density and antenna rules are not run on them. The rows of section 5 are
  simulated on the extracted leaves joined by the schematic top level, with
  the top-level wire loads taken from the drawn macro as a capacitance to
  vss on vreg, vcm and vo. Coupling between the top-level wires and the
  leaves is in the macro's own simulation, which judges f0 alone
  (6475.7 Hz, 5937.1 Hz and 6988.1 Hz at typ, slow_cold and fast_hot).
- The whole circuit simulates the bank from its extraction with the parallel
  fingers merged, which reads 0.5% less capacitance than the separate
  fingers of Magic's netlist that the bank's own configuration judges.
- The 60 crossings recorded in SOUBIQ corner crossings run five short
  benches (ac, loop, startup, chip, psrr) on every extracted leaf, without
  mismatch. The mode, trim, noise, THD and ADC benches were not run there.
- The model's long records, its THD points and the transistor THD points of
  section 7, and the plots of section 6, were not rerun since the units were
  stacked.
- Mismatch is simulated at the three sign-off corners only, with 30 samples
  for the q, f0_mismatch, psrr_mismatch and trim_f0_error rows. The held trim
  error, the spans and the Q at the end codes are judged without mismatch.
- The trim_sweep of all 32 codes is judged at typ in sign-off. The other two
  corners come from the curve run of section 10.
- Temperatures outside 0 °C to 70 °C and supplies outside 1.08 V to 1.32 V
  were not simulated.
- The control current is a bench model of a cascoded PTAT source, not a
  circuit. Its tolerance, its own temperature error and its mismatch are in
  no figure. The off and wake benches stop and start that bench source
  together with en, so how a real bias generator stops and restarts is not
  simulated.
- en was simulated with 100 ns edges only. Edges of 1 us and 10 us stopped
  the wake transient in the solver at one or more corners (SOUBIQ design
  failures, section 4.5).
- The ADC is modelled as a track switch, a reset switch and 2 pF at 20 kS/s
  with a 25 us track. No other rate or track time was simulated.
- The control-current resistance runs and the source noise of section 3, the
  vcm load figure of section 2 and the currents of section 8 use the
  schematic core.
