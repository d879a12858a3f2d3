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
| soubiq_start | start-up pull-down on the pass gate, driven from VREP, opened in power-down | vdd vss vrep vreg gate vcm en |
| soubiq_dec | C_dec, a bank of 24 PMOS depletion capacitors of 100 fingers on VREG | vreg vss |
| soubiq_buf | PMOS follower with cascoded, filtered bias, a start-up bypass of its filter and power-down switches | vdd vss vcm vo vout en enb |
| soubiq | top level: the leaves placed and wired, pins on the edge | vdd vss ictl en trim4 trim3 trim2 trim1 trim0 vin1 vin2a vin2b vin3 vcm vout |

The sense port of soubiq_reg is the amplifier's rail input. The top level ties
it to VREG, and the loop bench opens it there for AC.

Every leaf is drawn by its own gdstk script in layout/, and layout/soubiq.py
places the leaves and wires them into the macro, 679.87 um by 879.37 um, with
every pin on Metal3 at its edge, a LEF abstract and a port-only SystemVerilog
view (views/soubiq.sv). Every bench simulates the extracted leaves
(capacitance only) with the top level's wire loads taken from the drawn macro,
and the macro's own configuration simulates the whole extracted macro. The
decoupling bank is simulated from its extraction with the parallel fingers
merged back into 100-finger devices (`make dec`), because Magic writes each of
its 2400 fingers as a device of its own. The layout is described in
doc/layout.rst, with plots of the core, the regulator, the bank and the macro.

## 2 Pins

The top-level pins are listed below with their values at the typical corner,
from the ac bench, and the centre of each pin in the macro's coordinates. Every
pin is a Metal3 rectangle 1 um deep on the macro's edge, 0.3 um wide for a
signal and 2 um for a supply. vout is on the right edge and every other pin on
the left.

| Pin | Direction | Nominal | Centre x, y (um) | Notes |
|---|---|---|---|---|
| vdd | supply | 1.20 V | 0.50, 695.88 | 1.08 V to 1.32 V |
| vss | ground | 0 V | 0.50, 690.88 |  |
| ictl | current in | 10.4 nA at 27 °C, PTAT | 0.50, 683.88 | from a cascoded PTAT source on vdd, into VREP, stopped outside SOUBIQ in power-down |
| en | input | vdd | 0.50, 684.88 | high to run, low for power-down (vdd domain) |
| trim4 to trim0 | input | 10000 | 0.50, 581.54 to 579.14, 0.6 um pitch | static binary f0 trim code, trim4 first (vdd domain), reset code 16 |
| vin1 | input | vcm | 0.50, 681.88 | low-pass weight |
| vin2a, vin2b | input | vcm | 0.50, 680.88 and 679.88 | band-pass weight each, together the all-pass weight |
| vin3 | input | vcm | 0.50, 678.88 | direct weight |
| vcm | output | 0.24 V | 0.50, 682.88 | replica trip point, for gates only: at most 20 pA DC and 2 pF |
| vout | output | 0.48 V | 679.37, 601.86 | band-pass (or selected) output into 2 pF |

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
all five leaves, joined by the top level with the wire loads extracted from
the drawn macro. signoff labels such a figure "configured" in this
configuration, and "schematic" where any block of its bench is a schematic,
which none is. mim_area is measured on the macro's GDS. model_f0 compares
the model with the transistors. Rows below it are the project's own.

| Row | Condition | Limit | Unit | typ | slow_cold | fast_hot |
|---|---|---|---|---|---|---|
| f0 | - | 5192 to 7788 | Hz | 6477 (configured) | 5938 (configured) | 6989 (configured) |
| f0_supply_shift | - | <= 3 | % | 0.1126 (configured) | 0.1511 (configured) | 0.1322 (configured) |
| psrr | - | >= 40 | dB | 49.65 (configured) | 53.35 (configured) | 50.29 (configured) |
| q | mismatch | 0.8 to 1.25 |  | 0.9595 to 1.018 (30 samples, configured) | 0.9474 to 1.011 (30 samples, configured) | 0.9523 to 0.9995 (30 samples, configured) |
| thd | - | <= 3 | % | 0.434 (configured) | 0.299 (configured) | 1.232 (configured) |
| noise | - | <= 120 | uVrms | 73.71 (configured) | 68.34 (configured) | 79.54 (configured) |
| power | - | <= 0.8 | uW | 0.4548 (configured) | not a row here | not a row here |
| psrr_100k (stretch) | - | >= 50 | dB | 56.05 (configured) | 54.01 (configured) | 56.87 (configured) |
| power_low (stretch) | - | <= 0.5 | uW | 0.4548 (configured) | not a row here | not a row here |
| loop_pm | - | >= 45 | deg | 65.01 (configured) | 61.96 (configured) | 69.54 (configured) |
| startup | vdd=1.08 | <= 5000 | us | 3669 (configured) | 4522 (configured) | 2512 (configured) |
| startup | vdd=1.32 | <= 5000 | us | 3212 (configured) | 4235 (configured) | 2492 (configured) |
| responses | - | >= 5 |  | 5 (configured) | not a row here | not a row here |
| chip_bp_gain | - | -3 to 1 | dB | 0.2017 (configured) | 0.05907 (configured) | -0.2279 (configured) |
| model_f0 | - | <= 5 | % | 0.2282 (configured) | 0.1165 (configured) | 0.5465 (configured) |
| mim_area | - | <= 87400 | um2 | 6.817e+04 (configured) | 6.817e+04 (configured) | 6.817e+04 (configured) |
| loop_dc_gain | - | >= 20 |  | 260.4 (configured) | 199.3 (configured) | 322 (configured) |
| rail_impedance | - | <= 50 | kOhm | 29.48 (configured) | 25.79 (configured) | 37.93 (configured) |
| rail_impedance_2f0 | - | <= 25 | kOhm | 15.94 (configured) | 13.44 (configured) | 17.26 (configured) |
| vcm_load_shift | - | <= 0.5 | % | 0.06792 (configured) | 0.0752 (configured) | 0.06394 (configured) |
| f0_mismatch | mismatch | 5192 to 7788 | Hz | 6312 to 6625 (30 samples, configured) | 5767 to 6093 (30 samples, configured) | 6841 to 7129 (30 samples, configured) |
| psrr_mismatch | mismatch | >= 40 | dB | 49.26 to 50.34 (30 samples, configured) | 51.22 to 54.08 (30 samples, configured) | 50.07 to 50.68 (30 samples, configured) |
| idd_off | - | <= 1 | nA | 0.1126 (configured) | not a row here | not a row here |
| idd_off_extremes | - | <= 20 | nA | not a row here | 0.01778 (configured) | 1.057 (configured) |
| pass_gate_off | - | >= 0.98 |  | 1 (configured) | 1 (configured) | 1 (configured) |
| wake | - | <= 5000 | us | 2399 (configured) | 4563 (configured) | 2011 (configured) |
| mode_change | - | <= 5000 | us | 1775 (configured) | 3778 (configured) | 1621 (configured) |
| wake_ictl_on | - | <= 5000 | us | 1132 (configured) | 1594 (configured) | 686.1 (configured) |
| en_glitch | - | <= 5000 | us | 415.2 (configured) | 4267 (configured) | 453.7 (configured) |
| adc_sample_error | - | <= 2 | mV | 0.2872 (configured) | 0.2061 (configured) | 0.2997 (configured) |
| trim_f0_error | mismatch | <= 1 | % | 0.08693 to 0.5414 (30 samples, configured) | 0.05663 to 0.6622 (30 samples, configured) | 0.01198 to 0.4698 (30 samples, configured) |
| trim_hold_error | - | <= 2.5 | % | 0.1991 (configured) | 0.3251 (configured) | 2.799 (configured) |
| trim_span_up | - | >= 15.4 | % | 21.33 (configured) | 21.58 (configured) | 20.99 (configured) |
| trim_span_down | - | >= 12.8 | % | 14 (configured) | 14.12 (configured) | 13.81 (configured) |
| trim_q_low | - | >= 0.8 |  | 0.9885 (configured) | 0.9824 (configured) | 0.9718 (configured) |
| trim_q_high | - | <= 1.25 |  | 1.02 (configured) | 1.009 (configured) | 1.005 (configured) |
| trim_step | - | <= 1.5 | % | 1.345 (configured) | not a row here | not a row here |
| trim_monotonic | - | >= 31 |  | 31 (configured) | not a row here | not a row here |

trim_hold_error is not met at fast_hot (2.80%) and stands in signoff/pending
with its best figure. A part trimmed at 27 °C and 1.20 V loses about 2.55% of
f0 at ff from 27 °C to 70 °C, and three recorded changes of the unit inverter
did not remove that fall (SOUBIQ design failures, section 1.7). The same held
error reads 2.65% at the crossing ss_wcs_70c_1v08 in signoff/crossings.toml
and is pending there too. Also open in signoff/pending:

- With a step limit of 5 us to 20 us, as an integrator's own transient may
  use, a wake with the control current already flowing stops at slow_cold,
  though the benches' own 2 us limit never stops (SOUBIQ design failures,
  sections 2.12 and 3.14).
- The regulator's input pair and mirror are drawn side by side between
  dummies, because with the common-centroid order mismatch samples at
  slow_cold still end in ngspice's pseudo-transient fallback, which follows
  Newton's path through the decoupling bank's gate current (the same
  document, sections 2.13 and 2.15).
- Two signoff limitations met on the macro, each with the project's own check
  in its place: nodesets are not mapped onto a flat extraction's net names,
  so the macro is simulated from the project's merged netlist, and no check
  of kind analog reads the Verilog view, which tests/test_views.py holds to
  the top level's ports.

The start-up acts in DC as well, so a deck with no nodesets reaches the
working state at every corner (tests/test_plain_deck.py), and every one of
the 60 crossings reaches it (doc/crossings.rst).

The model row (model_f0) compares the Python model of the core (model/) with
the transistor band-pass at each corner. The model takes its parameters from
block simulations that its bench makes at the same corner, and gives the long
noise and distortion records and the spread over 1000 mismatch draws
(`make model`, datasheet section 7). signoff/soubiq_core.toml,
soubiq_reg.toml, soubiq_start.toml, soubiq_dec.toml and soubiq_buf.toml pass
each leaf's DRC, LVS and extraction with one row on it, and
signoff/soubiq_macro.toml passes the macro's DRC, LVS and LEF with the
band-pass f0 of the whole extracted macro (6476 Hz, 5937 Hz and 6988 Hz at
typ, slow_cold and fast_hot). signoff/crossings.toml holds the crossings of
process, passives, temperature and supply that once failed
(doc/crossings.rst). The five
responses at typ are plotted in doc/responses_typ.png, and the design notes
give the reasons behind the sizes.

## 4 Area

The areas below are signoff's area figure (CELL.area_um2) from each block's
own configuration, the bounding box of its drawn layout. The macro holds
68,166 um2 of MIM, against its budget of 87,400 um2 (row mim_area).

| Block | Outline (um) | Area (um2) |
|---|---|---|
| soubiq_core | 313.80 x 95.89 | 30,090 |
| soubiq_reg | 643.87 x 151.11 | 97,295 |
| soubiq_start | 17.38 x 18.91 | 329 |
| soubiq_dec | 527.64 x 548.84 | 289,590 |
| soubiq_buf | 234.94 x 129.24 | 30,364 |
| soubiq (macro) | 679.87 x 879.37 | 597,857 |

## 5 Set-up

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
| Icarus Verilog and Verilator | the test that reads the macro's Verilog view (.ci/run installs Debian's where the machine has none) |

Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending, which CI
prints.

`make check` also draws the leaves and the macro with its LEF abstract
(build/gds/ and build/lef/, never committed), makes the merged netlists of
the bank and the macro (build/extracted/, through `signoff extract`) and
measures two of the kit's layout rules on every drawn cell with the project's
own scripts (`make rules`): LU.b, and the space beside wide lines on Metal1 to
TopMetal2. The bank holds no N+ outside its n-well, so the LU.b script has
nothing to judge there and says so.

Other targets are `make gmid` (the gm/ID tables in gmid/ and doc/gmid_typ.png),
`make gds`, `make dec` and `make macro` (the leaves' GDS, the bank's merged netlist, and the macro's GDS, LEF, LVS view and merged netlist), `make wires` (the top level's wire loads from the macro's extraction), `make layout` (doc/layout_core.png, doc/layout_reg.png, doc/layout_dec.png and doc/layout_macro.png), `make runs` (the runs
outside CI that the design notes record), `make crossings` (the short benches
at the 60 crossings of process, passives, temperature and supply, recorded in
doc/crossings.rst), `make model` (the model's records at the three corners,
the transistor THD points and the datasheet's model plots), `make ctl` (f0 and
its supply shift with the control-current source at 10 GOhm and 1 GOhm),
`make curves` (the datasheet's typical curves and f0 against the trim code) and `make results`.

## 6 Contents

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block |
| benches/ | ngspice decks, one a bench, their shared sources, and the model bench's block decks (benches/model/) |
| measure/ | the figures that the benches compute from their tables |
| model/ | the Python model of the core, its command bench and its records |
| signoff/ | sign-off configurations (the whole circuit, each drawn leaf, the macro, the kept crossings), the locked limits and the pending list |
| layout/ | one gdstk script a drawn leaf and one for the macro with its LEF, their shared parts, the plot script and the project's own rule scripts |
| views/ | the macro's port-only SystemVerilog view |
| scripts/ | gm/ID tables, kit headers, the finger merge, the MIM area, the top level's wire loads, the runs outside CI, tables and plots |
| runs/ | top-level variants for the runs outside CI |
| gmid/ | gm/ID tables, generated by scripts/gmid.py |
| doc/ | datasheet, design notes, design review, design failures and plots |
| tests/ | unit tests of the measurements, the model and its bench, the rule scripts and the tables, with their cases, and the planted faults |
