* ------------------------------------------------------------------------------
* soubiq_reg.sp   replica-bias regulator for the filter rail
* ------------------------------------------------------------------------------

.subckt soubiq_reg vdd vss vrep vreg sense vcm gate en enb

* ------------------------------------------------------------------------------
* Enable inverter
* ------------------------------------------------------------------------------
xenp   enb    en     vdd   vdd  sg13_lv_pmos  w=0.3u  l=1u   ng=1  ad=0.09p  as=0.09p  pd=1.2u   ps=1.2u
xenn   enb    en     vss   vss  sg13_lv_nmos  w=0.3u  l=1u   ng=1  ad=0.09p  as=0.09p  pd=1.2u   ps=1.2u

* ------------------------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------------------------
* The rail drives the diode side of the mirror, because the pass device inverts.
xin1   diode  sense  tail  vss  sg13_lv_nmos  w=6u    l=30u  ng=1  ad=1.8p   as=1.8p   pd=12.6u  ps=12.6u   $ W/L of 0.2 for gm/ID near 29, 180 um2 for 0.5 mV of offset
xin2   gate   vrep   tail  vss  sg13_lv_nmos  w=6u    l=30u  ng=1  ad=1.8p   as=1.8p   pd=12.6u  ps=12.6u   $ matched to xin1
xld1   diode  diode  vdd   vdd  sg13_lv_pmos  w=1.8u  l=30u  ng=1  ad=0.54p  as=0.54p  pd=5.4u   ps=5.4u    $ W/L of xpass, so the gate rests at the diode voltage, 54 um2 for matching
xld2   gate   diode  vdd   vdd  sg13_lv_pmos  w=1.8u  l=30u  ng=1  ad=0.54p  as=0.54p  pd=5.4u   ps=5.4u    $ matched to xld1

* Tail, five copies of the replica NMOS. The tail is wide, so that Rz can be
* small at the same loop gain, which keeps the gate pole Rz Cgs clear of the
* crossover when rhigh runs 25% high.
xtail1 tail   vcm    vss   vss  sg13_lv_nmos  w=0.5u  l=40u  ng=1  ad=0.15p  as=0.15p  pd=1.6u   ps=1.6u    $ unit NMOS, 5 x I_CTL in all
xtail2 tail   vcm    vss   vss  sg13_lv_nmos  w=0.5u  l=40u  ng=1  ad=0.15p  as=0.15p  pd=1.6u   ps=1.6u
xtail3 tail   vcm    vss   vss  sg13_lv_nmos  w=0.5u  l=40u  ng=1  ad=0.15p  as=0.15p  pd=1.6u   ps=1.6u
xtail4 tail   vcm    vss   vss  sg13_lv_nmos  w=0.5u  l=40u  ng=1  ad=0.15p  as=0.15p  pd=1.6u   ps=1.6u
xtail5 tail   vcm    vss   vss  sg13_lv_nmos  w=0.5u  l=40u  ng=1  ad=0.15p  as=0.15p  pd=1.6u   ps=1.6u

* ------------------------------------------------------------------------------
* Pass device
* ------------------------------------------------------------------------------
xpass  vreg   gate   vdd   vdd  sg13_lv_pmos  w=6u    l=10u  ng=1  ad=1.8p   as=1.8p   pd=12.6u  ps=12.6u   $ ID/W 25 nA/um at VSG 0.39 V, gm/ID 18, L=10u table

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------
* Place Rz over an n-well on vdd, so that its own capacitance holds the pass
* gate to vdd. Over substrate it costs 20 dB of supply rejection.
xrz    gate   comp   vdd   rhigh     w=0.5u  l=527u  b=11       $ 20.5 MOhm, twelve segments of 527u
xcc    comp   vdd    cap_cmim        w=115u  l=115u             $ 20 pF, zero near 390 Hz

* ------------------------------------------------------------------------------
* Rail decoupling
* ------------------------------------------------------------------------------
* The bank is PMOS in depletion (gate on vreg, well on vss), because an NMOS in
* inversion leaks 0.75 nA/pF at fast_hot against 0.043 nA/pF here. Devices wider
* than about 1000u stall the PSP operating point, so the bank is 16 copies.
xdec1  vss    vreg   vss   vss  sg13_lv_pmos  w=1000u  l=10u  ng=20  ad=300p  as=300p  pd=2000.6u  ps=2000.6u   $ 40 to 52 pF and 1.7 nA at fast_hot each
xdec2  vss    vreg   vss   vss  sg13_lv_pmos  w=1000u  l=10u  ng=20  ad=300p  as=300p  pd=2000.6u  ps=2000.6u
xdec3  vss    vreg   vss   vss  sg13_lv_pmos  w=1000u  l=10u  ng=20  ad=300p  as=300p  pd=2000.6u  ps=2000.6u
xdec4  vss    vreg   vss   vss  sg13_lv_pmos  w=1000u  l=10u  ng=20  ad=300p  as=300p  pd=2000.6u  ps=2000.6u
xdec5  vss    vreg   vss   vss  sg13_lv_pmos  w=1000u  l=10u  ng=20  ad=300p  as=300p  pd=2000.6u  ps=2000.6u
xdec6  vss    vreg   vss   vss  sg13_lv_pmos  w=1000u  l=10u  ng=20  ad=300p  as=300p  pd=2000.6u  ps=2000.6u
xdec7  vss    vreg   vss   vss  sg13_lv_pmos  w=1000u  l=10u  ng=20  ad=300p  as=300p  pd=2000.6u  ps=2000.6u
xdec8  vss    vreg   vss   vss  sg13_lv_pmos  w=1000u  l=10u  ng=20  ad=300p  as=300p  pd=2000.6u  ps=2000.6u
xdec9  vss    vreg   vss   vss  sg13_lv_pmos  w=1000u  l=10u  ng=20  ad=300p  as=300p  pd=2000.6u  ps=2000.6u
xdec10 vss    vreg   vss   vss  sg13_lv_pmos  w=1000u  l=10u  ng=20  ad=300p  as=300p  pd=2000.6u  ps=2000.6u
xdec11 vss    vreg   vss   vss  sg13_lv_pmos  w=1000u  l=10u  ng=20  ad=300p  as=300p  pd=2000.6u  ps=2000.6u
xdec12 vss    vreg   vss   vss  sg13_lv_pmos  w=1000u  l=10u  ng=20  ad=300p  as=300p  pd=2000.6u  ps=2000.6u
xdec13 vss    vreg   vss   vss  sg13_lv_pmos  w=1000u  l=10u  ng=20  ad=300p  as=300p  pd=2000.6u  ps=2000.6u
xdec14 vss    vreg   vss   vss  sg13_lv_pmos  w=1000u  l=10u  ng=20  ad=300p  as=300p  pd=2000.6u  ps=2000.6u
xdec15 vss    vreg   vss   vss  sg13_lv_pmos  w=1000u  l=10u  ng=20  ad=300p  as=300p  pd=2000.6u  ps=2000.6u
xdec16 vss    vreg   vss   vss  sg13_lv_pmos  w=1000u  l=10u  ng=20  ad=300p  as=300p  pd=2000.6u  ps=2000.6u

* MIM over the MOS bank
xdtop1 vreg   vss    cap_cmim        w=128.4u  l=128.4u         $ 25 pF each
xdtop2 vreg   vss    cap_cmim        w=128.4u  l=128.4u
xdtop3 vreg   vss    cap_cmim        w=128.4u  l=128.4u
xdtop4 vreg   vss    cap_cmim        w=128.4u  l=128.4u
xdtop5 vreg   vss    cap_cmim        w=128.4u  l=128.4u
xdtop6 vreg   vss    cap_cmim        w=128.4u  l=128.4u
xdtop7 vreg   vss    cap_cmim        w=128.4u  l=128.4u
xdtop8 vreg   vss    cap_cmim        w=128.4u  l=128.4u

* ------------------------------------------------------------------------------
* Reference and common-mode capacitors
* ------------------------------------------------------------------------------
xcref  vrep   vss    cap_cmim        w=128.4u  l=128.4u         $ 25 pF
xccm   vcm    vss    cap_cmim        w=114.9u  l=114.9u         $ 20 pF

.ends soubiq_reg
