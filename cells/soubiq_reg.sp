* ------------------------------------------------------------------------------
* soubiq_reg.sp   replica-bias regulator for the filter rail
* ------------------------------------------------------------------------------

.subckt soubiq_reg vdd vss vrep vreg sense vcm gate en enb

* ------------------------------------------------------------------------------
* Enable inverter
* ------------------------------------------------------------------------------
* Minimum devices, because the on PMOS leaks through its gate while en is low
* (4 pA at typ, 0.3 nA at fast_hot).
xenp   enb    en     vdd   vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1  ad=0.045p  as=0.045p  pd=0.9u  ps=0.9u
xenn   enb    en     vss   vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  ad=0.045p  as=0.045p  pd=0.9u  ps=0.9u

* ------------------------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------------------------
* The rail drives the diode side of the mirror, because the pass device inverts.
* Each device is three 10u devices in series with one gate. A stack node is a
* 0.4u gap of shared diffusion without contacts, half of it on each device.
xin1a  diode  sense  in1b   vss  sg13_lv_nmos  w=6u    l=10u  ng=1  ad=1.8p   as=1.2p   pd=12.6u  ps=6.4u   $ 6u/30u in all, gm/ID near 29, 180 um2 for 0.5 mV of offset
xin1b  in1b   sense  in1c   vss  sg13_lv_nmos  w=6u    l=10u  ng=1  ad=1.2p   as=1.2p   pd=6.4u   ps=6.4u
xin1c  in1c   sense  tail   vss  sg13_lv_nmos  w=6u    l=10u  ng=1  ad=1.2p   as=1.8p   pd=6.4u   ps=12.6u
xin2a  gate   vrep   in2b   vss  sg13_lv_nmos  w=6u    l=10u  ng=1  ad=1.8p   as=1.2p   pd=12.6u  ps=6.4u   $ matched to xin1
xin2b  in2b   vrep   in2c   vss  sg13_lv_nmos  w=6u    l=10u  ng=1  ad=1.2p   as=1.2p   pd=6.4u   ps=6.4u
xin2c  in2c   vrep   tail   vss  sg13_lv_nmos  w=6u    l=10u  ng=1  ad=1.2p   as=1.8p   pd=6.4u   ps=12.6u
xld1a  ld1b   diode  vdd    vdd  sg13_lv_pmos  w=1.8u  l=10u  ng=1  ad=0.36p  as=0.54p  pd=2.2u   ps=5.4u    $ 1.8u/30u in all, W/L of xpass, 54 um2 for matching
xld1b  ld1c   diode  ld1b   vdd  sg13_lv_pmos  w=1.8u  l=10u  ng=1  ad=0.36p  as=0.36p  pd=2.2u   ps=2.2u
xld1c  diode  diode  ld1c   vdd  sg13_lv_pmos  w=1.8u  l=10u  ng=1  ad=0.54p  as=0.36p  pd=5.4u   ps=2.2u
xld2a  ld2b   diode  vdd    vdd  sg13_lv_pmos  w=1.8u  l=10u  ng=1  ad=0.36p  as=0.54p  pd=2.2u   ps=5.4u    $ matched to xld1
xld2b  ld2c   diode  ld2b   vdd  sg13_lv_pmos  w=1.8u  l=10u  ng=1  ad=0.36p  as=0.36p  pd=2.2u   ps=2.2u
xld2c  gate   diode  ld2c   vdd  sg13_lv_pmos  w=1.8u  l=10u  ng=1  ad=0.54p  as=0.36p  pd=5.4u   ps=2.2u

* Tail, five copies of the replica NMOS stack (four 0.5u/10u in series) as five
* fingers that share their stack nodes. The tail is wide, so that Rz can be
* small at the same loop gain, which keeps the gate pole Rz Cgs clear of the
* crossover when rhigh runs 25% high. Fifteen separate stack nodes sent the
* operating point into the dead state at slow_cold.
xt1    tail   vcm    t2     vss  sg13_lv_nmos  w=2.5u  l=10u  ng=5  ad=0.75p  as=0.5p   pd=8u    ps=4.5u   $ 0.5u fingers as the unit NMOS, 5 x I_CTL in all
xt2    t2     vcm    t3     vss  sg13_lv_nmos  w=2.5u  l=10u  ng=5  ad=0.5p   as=0.5p   pd=4.5u  ps=4.5u
xt3    t3     vcm    t4     vss  sg13_lv_nmos  w=2.5u  l=10u  ng=5  ad=0.5p   as=0.5p   pd=4.5u  ps=4.5u
xt4    t4     vcm    tsw    vss  sg13_lv_nmos  w=2.5u  l=10u  ng=5  ad=0.5p   as=0.75p  pd=4.5u  ps=8u

* The switch is thick oxide, because a thin gate at vdd leaks, and it sits at
* the foot of the copies, because its threshold (0.75 V at ss, 0 C) leaves it
* nearly off with its source on the tail at 0.5 V.
xtsw   tsw    en     vss    vss  sg13_hv_nmos  w=1u    l=0.45u  ng=1  ad=0.3p  as=0.3p  pd=2.6u  ps=2.6u   $ 6.4 kOhm on at ss, 0 C, 0.3 mV drop

* ------------------------------------------------------------------------------
* Pass device
* ------------------------------------------------------------------------------
xpass  vreg   gate   vdd   vdd  sg13_lv_pmos  w=6u    l=10u  ng=1  ad=1.8p   as=1.8p   pd=12.6u  ps=12.6u   $ ID/W 25 nA/um at VSG 0.39 V, gm/ID 18, L=10u table

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
* Both are thick oxide. The pull-up leaks into the pass gate while the part is
* on, which the amplifier sees as offset, and a thin-oxide device leaks more.
xgoff  gate   en     vdd   vdd  sg13_hv_pmos  w=0.3u  l=1u     ng=1  ad=0.09p  as=0.09p  pd=1.2u  ps=1.2u   $ 0.7 pA off at fast_hot
xroff  vreg   enb    vss   vss  sg13_hv_nmos  w=0.3u  l=0.45u  ng=1  ad=0.09p  as=0.09p  pd=1.2u  ps=1.2u   $ 2 pA off at fast_hot

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------
* Place Rz over an n-well on vdd, so that its own capacitance holds the pass
* gate to vdd. Over substrate it costs 20 dB of supply rejection.
xrz    gate   comp   vdd   rhigh     w=0.5u  l=527u  b=10       $ 18.8 MOhm, eleven segments of 527u

* Each capacitor is three equal MIM units, because MIM.g allows 5625 um2 a device
xcc1   comp   vdd    cap_cmim        w=66.4u   l=66.4u          $ 20 pF in all, zero near 420 Hz
xcc2   comp   vdd    cap_cmim        w=66.4u   l=66.4u
xcc3   comp   vdd    cap_cmim        w=66.4u   l=66.4u

* ------------------------------------------------------------------------------
* Reference and common-mode capacitors
* ------------------------------------------------------------------------------
xcref1 vrep   vss    cap_cmim        w=74.13u  l=74.13u         $ 25 pF in all
xcref2 vrep   vss    cap_cmim        w=74.13u  l=74.13u
xcref3 vrep   vss    cap_cmim        w=74.13u  l=74.13u
xccm1  vcm    vss    cap_cmim        w=66.33u  l=66.33u         $ 20 pF in all
xccm2  vcm    vss    cap_cmim        w=66.33u  l=66.33u
xccm3  vcm    vss    cap_cmim        w=66.33u  l=66.33u

.ends soubiq_reg
