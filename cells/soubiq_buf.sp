* ------------------------------------------------------------------------------
* soubiq_buf.sp   output source follower with cascoded bias
* ------------------------------------------------------------------------------

.subckt soubiq_buf vdd vss vcm vo vout en enb

* ------------------------------------------------------------------------------
* Source follower
* ------------------------------------------------------------------------------
* The n-well is tied to vout to remove the body effect from vdd. Eight fingers
* of 5 um keep the model in its width range, because a single 40 um finger
* comes out about 0.13 V higher in threshold.
* 100 nA, ID/W 2.5 nA/um at VSG 0.23 V, gm/ID 31/V (L=1 table)
xmf   vss   vo    vout  vout  sg13_lv_pmos w=40u   l=1u   ng=8 ad=12p    as=12p    pd=80.6u ps=80.6u

* ------------------------------------------------------------------------------
* Cascoded bias source
* ------------------------------------------------------------------------------
* 25 nA each, ID/W 42 nA/um. The L=10 table read at half that density gives
* gm/ID 20/V, and 13/V is simulated at W=0.6u, which keeps the source quiet.
xms1  vx    vbp   vdd   vdd   sg13_lv_pmos w=0.6u  l=20u  ng=1 ad=0.18p  as=0.18p  pd=1.8u  ps=1.8u
xms2  vx    vbp   vdd   vdd   sg13_lv_pmos w=0.6u  l=20u  ng=1 ad=0.18p  as=0.18p  pd=1.8u  ps=1.8u
xms3  vx    vbp   vdd   vdd   sg13_lv_pmos w=0.6u  l=20u  ng=1 ad=0.18p  as=0.18p  pd=1.8u  ps=1.8u
xms4  vx    vbp   vdd   vdd   sg13_lv_pmos w=0.6u  l=20u  ng=1 ad=0.18p  as=0.18p  pd=1.8u  ps=1.8u

* ID/W 25 nA/um at VSG 0.35 V, gm/ID 23/V, VDSsat 0.11 V (L=5 table)
xmc   vout  vgr   vx    vdd   sg13_lv_pmos w=4u    l=5u   ng=1 ad=1.2p   as=1.2p   pd=8.6u  ps=8.6u

* ------------------------------------------------------------------------------
* Mirror gate filter
* ------------------------------------------------------------------------------
* xmr sits at VSG of xmb with no DC current, so it acts as a resistor of
* UT / (0.3 * I(xmb)), about 36 MOhm at typ, that tracks the bias current.
* The gate leakage of xms1-4 (about 30 pA at typ) drops about 1 mV across it.
xmr   vbp   vgr   vbpd  vbpd  sg13_lv_pmos w=0.15u l=4u   ng=1 ad=0.045p as=0.045p pd=0.9u  ps=0.9u

* 9.7 pF puts the corner near 450 Hz and keeps the kT/C noise of xmr in budget
xcf   vbp   vdd   cap_cmim w=80u l=80u

* 2.4 nA at typ, ID/W 5 nA/um, sets vgr about 0.25 V below vbpd for the xmr
* and xmc gates, so vx follows vdd and xms1-4 see a constant VSD. Keep xmb2
* near a quarter of a unit replica, because at 1.3 nA the cascode xmc falls
* into triode at slow_cold.
xmb   vgr   vgr   vbpd  vbpd  sg13_lv_pmos w=0.5u  l=4u   ng=1 ad=0.15p  as=0.15p  pd=1.6u  ps=1.6u
xmb2  vgr   vcm   vss   vss   sg13_lv_nmos w=0.15u l=100u ng=1 ad=0.045p as=0.045p pd=0.9u  ps=0.9u

* ------------------------------------------------------------------------------
* Start-up bypass of the filter
* ------------------------------------------------------------------------------
* xmr alone needs about 1 ms a decade to bring vbp onto vbpd at slow_cold, and
* vbpd keeps moving until VREP has settled. The supply ramp couples boost up
* through xcb, so xbyp ties vbp to vbpd from the start. Once vout is up, xbrel2
* drains boost at about 0.12 I_CTL, which holds the bypass on for about 1.5 ms,
* long enough for VREP to settle at every corner. The inverter xbip/xbin is at a
* rail in both states and draws no static current.
xcb   vdd    boost  cap_cmim w=45u l=45u                                                                     $ 3 pF
xbrel1 boost vout   rel    vss  sg13_lv_nmos w=0.15u l=10u  ng=1 ad=0.045p as=0.045p pd=0.9u  ps=0.9u   $ closes once vout is up
xbrel2 rel   vcm    vss    vss  sg13_lv_nmos w=0.15u l=100u ng=1 ad=0.045p as=0.045p pd=0.9u  ps=0.9u   $ 0.12 of a replica NMOS
xbip  boostn boost  vdd    vdd  sg13_lv_pmos w=0.15u l=10u  ng=1 ad=0.045p as=0.045p pd=0.9u  ps=0.9u
xbin  boostn boost  vss    vss  sg13_lv_nmos w=0.15u l=10u  ng=1 ad=0.045p as=0.045p pd=0.9u  ps=0.9u
xbyp  vbpd   boostn vbp    vdd  sg13_lv_pmos w=1u    l=1u   ng=1 ad=0.3p   as=0.3p   pd=2.6u  ps=2.6u    $ VSG -0.35 V or less once released

* Latch boost low once released. Held only by xbrel, boost would follow vdd
* through xcb, and the channel of xbrel1 would pass that ripple onto vout
* (psrr at 100 kHz fell from 63 dB to 47 dB).
xhold boost  boostn vss    vss  sg13_lv_nmos w=0.5u  l=1u   ng=1 ad=0.15p  as=0.15p  pd=1.6u  ps=1.6u

* 0.5 pF slows the latch edge to microseconds. With a few femtofarads on
* boostn the edge stopped the transient (timestep too small, ss, 70 C).
xcbn  boostn vss    cap_cmim w=18u l=18u

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* 25 nA diode, matched to xms1-4
xmd   vbpd  vbpd  vdd   vdd   sg13_lv_pmos w=0.6u  l=20u  ng=1 ad=0.18p  as=0.18p  pd=1.8u  ps=1.8u

* The cascode gate is on vout, the only quiet node high enough to hold nd near
* 0.25 V at every corner. ID/W 12 nA/um at VGS 0.14 V, gm/ID 31/V (L=2 table)
xmnc  vbpd  vout  nd    vss   sg13_lv_nmos w=2u    l=2u   ng=1 ad=0.6p   as=0.6p   pd=4.6u  ps=4.6u

* Three copies of the replica NMOS carry 3 I_CTL and track it over the corners,
* because only an exact copy of the replica device follows it in the model.
xmn1  nd    vcm   vss   vss   sg13_lv_nmos w=0.5u  l=40u  ng=1 ad=0.15p  as=0.15p  pd=1.6u  ps=1.6u
xmn2  nd    vcm   vss   vss   sg13_lv_nmos w=0.5u  l=40u  ng=1 ad=0.15p  as=0.15p  pd=1.6u  ps=1.6u
xmn3  nd    vcm   vss   vss   sg13_lv_nmos w=0.5u  l=40u  ng=1 ad=0.15p  as=0.15p  pd=1.6u  ps=1.6u

* Start-up path. With vout at zero xmnc is off and the bias would wait on
* subthreshold leakage for milliseconds. Once nd rises above vcm this device
* carries under 0.1 nA.
xmst  vbpd  vcm   nd    vss   sg13_lv_nmos w=0.6u  l=10u  ng=1 ad=0.18p  as=0.18p  pd=1.8u  ps=1.8u

.ends soubiq_buf
