# SOUBIQ

SOUBIQ is a nanowatt second-order universal Gm-C biquad for IHP SG13G2, the
band-pass stage ahead of the ADC in a sensor chip: 6.49 kHz, Q = 1, under
0.8 uW. Every transconductor is a subthreshold CMOS inverter of sg13_lv devices
and every integrating capacitor is a grounded cap_cmim. The inverters run from
an internal rail, VREG, that a replica-bias loop regulates against a PTAT
control current, so the chip supply no longer tunes the filter. A PMOS source
follower drives the band-pass output into the ADC's 2 pF. The response
(low-pass, band-pass, high-pass, notch or all-pass) is chosen by how the inputs
are connected. A pin en powers the part down, and five static pins trim f0 by
binary banks of MIM units on both integrating capacitors. Every MOS lies within
the length and finger width that the kit's models are fitted for, and long
channels are series stacks of 10 um devices.

The datasheet, doc/datasheet.rst, gives the pins, the control current, the
operating conditions, every figure with its source and the typical curves.

## 1 Block diagram

The blocks and their main nets are shown below.

```
 vdd ──┬────────────────────┬────────────────────────────────┬─────────────┐
       │ PTAT control       │ soubiq_reg                     │ soubiq_buf  │
       │ current (off chip) │   error amp       PMOS pass    │             │
       ▼                    │                                │  PMOS       │
 ictl ─► VREP ──────────────┼──(−) out ──┬──► gate           │  follower ─►├── vout
       │  C_ref             │  (+)◄──┐   Rz─Cc to vdd        │     ▲       │   2 pF ADC
       │                    │        └──── VREG ◄── drain    │     │       │
       │ soubiq_core        │ soubiq_start ──► gate   C_dec  │     │       │
       │ replica inverter ──┼──────► vcm  C_cm               │     │       │
       └ on VREP            │                                │     │       │
 vin1, vin2a, vin2b, vin3 ──► biquad on VREG ─────────► vo ──────────┘       │
 vss ─────────────────────────────────────────────────────────────────────────┘
```

| Block | Contents | Ports |
|---|---|---|
| soubiq_inv | unit inverter transconductor | in out vreg vss |
| soubiq_core | eleven filter inverters as fourteen unit cells (the summer's three at double width), replica, C1, C2 and their trim banks | vreg vrep vss vin1 vin2a vin2b vin3 vo vcm trim4 trim3 trim2 trim1 trim0 |
| soubiq_reg | enable inverter, error amplifier, pass device, Rz-Cc, C_ref, C_cm, power-down switches | vdd vss vrep vreg sense vcm gate en enb |
| soubiq_start | start-up pull-down on the pass gate, opened in power-down | vdd vss vrep vreg gate vcm en |
| soubiq_dec | C_dec, a bank of 24 PMOS depletion capacitors of 100 fingers on VREG | vreg vss |
| soubiq_buf | PMOS follower with cascoded, filtered bias, a start-up bypass of its filter and power-down switches | vdd vss vcm vo vout en enb |
| soubiq | top level, wiring only | vdd vss ictl en trim4 trim3 trim2 trim1 trim0 vin1 vin2a vin2b vin3 vcm vout |

The sense port of soubiq_reg is the amplifier's rail input. The top level ties
it to VREG, and the loop bench opens it there for AC.

soubiq_core, soubiq_reg, soubiq_start and soubiq_dec are drawn, each by its
own gdstk script in layout/, and every bench simulates their extracted
netlists (capacitance only). The decoupling bank is simulated from its
extraction with the parallel fingers merged back into 100-finger devices
(`make dec`), because Magic writes each of its 2400 fingers as a device of
its own. soubiq_buf is still simulated as a schematic, and the wires between
the leaves carry estimated loads until the top level is drawn. The layout is
described in doc/layout.rst, with plots of the core, the regulator and the
bank.

## 2 Pins

The top-level pins are listed below with their values at the typical corner,
from the ac bench with the extracted core.

| Pin | Direction | Nominal | Notes |
|---|---|---|---|
| vdd | supply | 1.20 V | 1.08 V to 1.32 V |
| vss | ground | 0 V | |
| ictl | current in | 10.4 nA at 27 °C, PTAT | from a cascoded PTAT source on vdd, into VREP, stopped outside SOUBIQ in power-down |
| en | input | vdd | high to run, low for power-down (vdd domain) |
| trim4 to trim0 | input | 10000 | static binary f0 trim code, trim4 first (vdd domain), reset code 16 |
| vin1 | input | vcm | low-pass weight |
| vin2a, vin2b | input | vcm | band-pass weight each, together the all-pass weight |
| vin3 | input | vcm | direct weight |
| vcm | output | 0.22 V | replica trip point, for gates only: at most 20 pA DC and 2 pF |
| vout | output | 0.46 V | band-pass (or selected) output into 2 pF |

Current drawn from vcm is taken from the replica and lowers f0 (1 nA moves it
by 3.5% at typ in `make runs`, schematic), so vcm may bias the driver's gates but never a resistor. Unused inputs
go to vcm.

| Response | Inputs driven with the signal |
|---|---|
| low-pass | vin1 |
| band-pass | vin2a |
| high-pass | vin1, vin2a, vin3 |
| notch | vin2a, vin3 |
| all-pass | vin2a, vin2b, vin3 |

## 3 Results

The table below is written by `make results` from the spec/values.csv of
`signoff run signoff/soubiq.toml`, run here before the last commit; CI runs
the same in a fresh clone. Every figure comes from the extracted layouts of
soubiq_core, soubiq_reg, soubiq_start and soubiq_dec with the schematic of
soubiq_buf. signoff labels such a figure "schematic", because it calls a
figure extracted only when every block of its bench is drawn. mim_area is
measured on the GDS of the drawn leaves and the buffer's schematic, which
signoff labels "configured". model_f0 compares the model with the
transistors. Rows below it are the project's own.

| Row | Condition | Limit | Unit | typ | slow_cold | fast_hot |
|---|---|---|---|---|---|---|
| f0 | - | 5192 to 7788 | Hz | 6477 (schematic) | 5938 (schematic) | 6990 (schematic) |
| f0_supply_shift | - | <= 3 | % | 0.1132 (schematic) | 0.1509 (schematic) | 0.1379 (schematic) |
| psrr | - | >= 40 | dB | 51.33 (schematic) | 55.45 (schematic) | 52.36 (schematic) |
| q | mismatch | 0.8 to 1.25 |  | 0.9594 to 1.018 (30 samples, schematic) | 0.9472 to 1.011 (30 samples, schematic) | 0.9521 to 0.9994 (30 samples, schematic) |
| thd | - | <= 3 | % | 0.4342 (schematic) | 0.2994 (schematic) | 1.233 (schematic) |
| noise | - | <= 120 | uVrms | 73.72 (schematic) | 68.34 (schematic) | 79.56 (schematic) |
| power | - | <= 0.8 | uW | 0.4548 (schematic) | not a row here | not a row here |
| psrr_100k (stretch) | - | >= 50 | dB | 55.23 (schematic) | 55.49 (schematic) | 55.15 (schematic) |
| power_low (stretch) | - | <= 0.5 | uW | 0.4548 (schematic) | not a row here | not a row here |
| loop_pm | - | >= 45 | deg | 65.02 (schematic) | 61.95 (schematic) | 69.55 (schematic) |
| startup | vdd=1.08 | <= 5000 | us | 3653 (schematic) | 4509 (schematic) | 2506 (schematic) |
| startup | vdd=1.32 | <= 5000 | us | 3185 (schematic) | 4210 (schematic) | 2486 (schematic) |
| responses | - | >= 5 |  | 5 (schematic) | not a row here | not a row here |
| chip_bp_gain | - | -3 to 1 | dB | 0.2011 (schematic) | 0.05874 (schematic) | -0.229 (schematic) |
| model_f0 | - | <= 5 | % | 0.228 (schematic) | 0.1158 (schematic) | 0.545 (schematic) |
| mim_area | - | <= 87400 | um2 | 6.817e+04 (configured) | 6.817e+04 (configured) | 6.817e+04 (configured) |
| loop_dc_gain | - | >= 20 |  | 260.4 (schematic) | 199.2 (schematic) | 319.6 (schematic) |
| rail_impedance | - | <= 50 | kOhm | 29.47 (schematic) | 25.79 (schematic) | 37.91 (schematic) |
| rail_impedance_2f0 | - | <= 25 | kOhm | 15.94 (schematic) | 13.44 (schematic) | 17.26 (schematic) |
| vcm_load_shift | - | <= 0.5 | % | 0.06833 (schematic) | 0.07539 (schematic) | 0.06376 (schematic) |
| f0_mismatch | mismatch | 5192 to 7788 | Hz | 6312 to 6626 (30 samples, schematic) | 5767 to 6093 (30 samples, schematic) | 6842 to 7131 (30 samples, schematic) |
| psrr_mismatch | mismatch | >= 40 | dB | 50.86 to 52.17 (30 samples, schematic) | 51.92 to 56.06 (30 samples, schematic) | 52.08 to 52.76 (30 samples, schematic) |
| idd_off | - | <= 1 | nA | 0.118 (schematic) | not a row here | not a row here |
| idd_off_extremes | - | <= 20 | nA | not a row here | 0.01835 (schematic) | 1.102 (schematic) |
| wake | - | <= 5000 | us | 2368 (schematic) | 4572 (schematic) | 2004 (schematic) |
| mode_change | - | <= 5000 | us | 1756 (schematic) | 3759 (schematic) | 1621 (schematic) |
| wake_ictl_on | - | <= 5000 | us | 1136 (schematic) | 3067 (schematic) | 694.1 (schematic) |
| en_glitch | - | <= 5000 | us | 415.2 (schematic) | 4229 (schematic) | 453.7 (schematic) |
| adc_sample_error | - | <= 2 | mV | 0.2891 (schematic) | 0.2487 (schematic) | 0.3037 (schematic) |
| trim_f0_error | mismatch | <= 1 | % | 0.08932 to 0.542 (30 samples, schematic) | 0.05745 to 0.6609 (30 samples, schematic) | 0.01637 to 0.4653 (30 samples, schematic) |
| trim_hold_error | - | <= 2.5 | % | 0.1979 (schematic) | 0.326 (schematic) | 2.788 (schematic) |
| trim_span_up | - | >= 15.4 | % | 21.34 (schematic) | 21.58 (schematic) | 20.99 (schematic) |
| trim_span_down | - | >= 12.8 | % | 14 (schematic) | 14.12 (schematic) | 13.81 (schematic) |
| trim_q_low | - | >= 0.8 |  | 0.9883 (schematic) | 0.9823 (schematic) | 0.9716 (schematic) |
| trim_q_high | - | <= 1.25 |  | 1.019 (schematic) | 1.009 (schematic) | 1.005 (schematic) |
| trim_step | - | <= 1.5 | % | 1.345 (schematic) | not a row here | not a row here |
| trim_monotonic | - | >= 31 |  | 31 (schematic) | not a row here | not a row here |

trim_hold_error is not met at fast_hot and stands in signoff/pending with its
best figure. A part trimmed at 27 °C and 1.20 V loses about 2.55% of f0 at ff
from 27 °C to 70 °C, and three recorded changes of the unit inverter did not
remove that fall (SOUBIQ design failures, section 1.7). Three parts are also
open there. With a step limit of 5 us to 20 us, as an integrator's own
transient may use, a wake with the control current already flowing stops at
slow_cold, though the benches' own 2 us limit never stops (SOUBIQ design failures, sections 2.12
and 3.14). The regulator's input pair and mirror are drawn side by
side between dummies, because the common-centroid order left mismatch samples
in the dead operating point at slow_cold (the same document, section 2.13). Eight crossings at
0 °C still fall into the dead state in their ac, psrr or loop deck.

The model row (model_f0) compares the Python model of the core (model/) with
the transistor band-pass at each corner. The model takes its parameters from
block simulations that its bench makes at the same corner, and gives the long
noise and distortion records and the spread over 1000 mismatch draws
(`make model`, datasheet section 7). signoff/soubiq_core.toml,
signoff/soubiq_reg.toml, signoff/soubiq_start.toml and signoff/soubiq_dec.toml
pass each drawn leaf's DRC, LVS and extraction with one row on it, and
signoff/crossings.toml holds the crossings of process,
passives, temperature and supply that once failed (doc/crossings.rst). The five
responses at typ are plotted in doc/responses_typ.png, and the design notes
give the reasons behind the sizes.

## 4 Set-up

Two commands set up and run the project on a fresh machine. The first runs
every bench at the typical corner and writes build/typ/results.md and
doc/responses_typ.png; the second runs the unit tests and the whole sign-off.

```
make typ
make check
```

Both install the Python packages they need (requirements.txt). The machine must
also have:

| Tool | Use |
|---|---|
| signoff | the project's sign-off; `signoff run` judges every row |
| ngspice 45 | every simulation, one thread a run |
| IHP SG13G2 PDK under $PDK_ROOT/ihp-sg13g2 | device models, OSDI files and layout rules |
| Python 3.11 with numpy, scipy, matplotlib, pytest and gdstk | bench measurements, the model, tables, plots and the layouts |
| klayout Python module | the project's own layout rule scripts |

Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending, which CI
prints.

`make check` also draws the leaves (build/gds/, never committed), makes the
bank's merged netlist (build/extracted/, through `signoff extract`) and
measures two of the kit's layout rules on every drawn leaf with the project's
own scripts (`make rules`): LU.b, and the space beside wide lines on Metal1 to
TopMetal2. The bank holds no N+ outside its n-well, so the LU.b script has
nothing to judge there and says so.

Other targets are `make gmid` (the gm/ID tables in gmid/ and doc/gmid_typ.png),
`make gds` and `make dec` (the leaves' GDS and the bank's merged netlist), `make layout` (doc/layout_core.png, doc/layout_reg.png and doc/layout_dec.png), `make runs` (the runs
outside CI that the design notes record), `make crossings` (the short benches
at the 60 crossings of process, passives, temperature and supply, recorded in
doc/crossings.rst), `make model` (the model's records at the three corners,
the transistor THD points and the datasheet's model plots), `make ctl` (f0 and
its supply shift with the control-current source at 10 GOhm and 1 GOhm),
`make curves` (the datasheet's typical curves and f0 against the trim code) and `make results`.

## 5 Contents

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block |
| benches/ | ngspice decks, one a bench, their shared sources, and the model bench's block decks (benches/model/) |
| measure/ | the figures that the benches compute from their tables |
| model/ | the Python model of the core, its command bench and its records |
| signoff/ | sign-off configurations (the whole circuit, each drawn leaf, the kept crossings), the locked limits and the pending list |
| layout/ | one gdstk script a drawn leaf, their shared parts, the plot script and the project's own rule scripts |
| scripts/ | gm/ID tables, kit headers, the bank's finger merge, the MIM area, the runs outside CI, tables and plots |
| runs/ | top-level variants for the runs outside CI |
| gmid/ | gm/ID tables, generated by scripts/gmid.py |
| doc/ | datasheet, design notes, design review, design failures and plots |
| tests/ | unit tests of the measurements, the model and its bench, the rule scripts and the tables, with their cases, and the planted faults |
