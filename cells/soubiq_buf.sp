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
* 12 I_CTL (129 nA at typ, 113 nA at slow_cold), ID/W 3.2 nA/um, gm/ID 31/V
* (L=1 table)
xmf    vss   vo    vout  vout  sg13_lv_pmos w=40u   l=1u   ng=8 ad=12p    as=12p    pd=80.6u ps=80.6u

* ------------------------------------------------------------------------------
* Cascoded bias source
* ------------------------------------------------------------------------------
* 3 I_CTL each (32 nA at typ), ID/W 54 nA/um. Each copy is two 0.6/10 devices
* in series, as is the reference xmd. The L=10 table read at half that density gives gm/ID
* 20/V, and 13/V is simulated at W=0.6u, which keeps the source quiet.
xms1a  sf1   vbp   vsf   vdd   sg13_lv_pmos w=0.6u  l=10u  ng=1 ad=0.18p  as=0.18p  pd=1.8u  ps=1.8u
xms1b  vx    vbp   sf1   vdd   sg13_lv_pmos w=0.6u  l=10u  ng=1 ad=0.18p  as=0.18p  pd=1.8u  ps=1.8u
xms2a  sf2   vbp   vsf   vdd   sg13_lv_pmos w=0.6u  l=10u  ng=1 ad=0.18p  as=0.18p  pd=1.8u  ps=1.8u
xms2b  vx    vbp   sf2   vdd   sg13_lv_pmos w=0.6u  l=10u  ng=1 ad=0.18p  as=0.18p  pd=1.8u  ps=1.8u
xms3a  sf3   vbp   vsf   vdd   sg13_lv_pmos w=0.6u  l=10u  ng=1 ad=0.18p  as=0.18p  pd=1.8u  ps=1.8u
xms3b  vx    vbp   sf3   vdd   sg13_lv_pmos w=0.6u  l=10u  ng=1 ad=0.18p  as=0.18p  pd=1.8u  ps=1.8u
xms4a  sf4   vbp   vsf   vdd   sg13_lv_pmos w=0.6u  l=10u  ng=1 ad=0.18p  as=0.18p  pd=1.8u  ps=1.8u
xms4b  vx    vbp   sf4   vdd   sg13_lv_pmos w=0.6u  l=10u  ng=1 ad=0.18p  as=0.18p  pd=1.8u  ps=1.8u

* ID/W 65 nA/um. At 4u wide xmc sat 4 mV below its VDSsat at slow_cold, and
* at 2u it has 10 mV in hand there, while xms1-4 keep 25 mV at fast_hot.
xmc    vout  vgr   vx    vdd   sg13_lv_pmos w=2u    l=5u   ng=1 ad=0.6p   as=0.6p   pd=4.6u  ps=4.6u

* ------------------------------------------------------------------------------
* Mirror gate filter
* ------------------------------------------------------------------------------
* xmr sits at VSG of xmb with no DC current, so it acts as a resistor of
* UT / (0.3 * I(xmb)), about 36 MOhm at typ, that tracks the bias current.
* The gate leakage of xms1-4 (about 30 pA at typ) drops about 1 mV across it.
xmr    vbp   vgr   vbpd  vbpd  sg13_lv_pmos w=0.15u l=4u   ng=1 ad=0.045p as=0.045p pd=0.9u  ps=0.9u

* 9.7 pF puts the corner near 450 Hz and keeps the kT/C noise of xmr in budget.
* Two units, because MIM.g allows 5625 um2 a device.
xcf1   vbp   vdd   cap_cmim w=56.57u l=56.57u
xcf2   vbp   vdd   cap_cmim w=56.57u l=56.57u

* xmb sets vgr about 0.25 V below vbpd for the xmr and xmc gates, so vx
* follows vdd and xms1-4 see a constant VSD. xmb2 is five 0.15/10 devices in
* series. With ten, xmb carried 1.0 nA at slow_cold and xmc sat at 104 mV
* against its 109 mV VDSsat.
xmb    vgr   vgr   vbpd  vbpd  sg13_lv_pmos w=0.5u  l=4u   ng=1 ad=0.15p  as=0.15p  pd=1.6u  ps=1.6u
xmb2a  vgr   vcm   mb1   vss   sg13_lv_nmos w=0.15u l=10u  ng=1 ad=0.045p as=0.045p pd=0.9u  ps=0.9u
xmb2b  mb1   vcm   mb2   vss   sg13_lv_nmos w=0.15u l=10u  ng=1 ad=0.045p as=0.045p pd=0.9u  ps=0.9u
xmb2c  mb2   vcm   mb3   vss   sg13_lv_nmos w=0.15u l=10u  ng=1 ad=0.045p as=0.045p pd=0.9u  ps=0.9u
xmb2d  mb3   vcm   mb4   vss   sg13_lv_nmos w=0.15u l=10u  ng=1 ad=0.045p as=0.045p pd=0.9u  ps=0.9u
xmb2e  mb4   vcm   mb5   vss   sg13_lv_nmos w=0.15u l=10u  ng=1 ad=0.045p as=0.045p pd=0.9u  ps=0.9u
xmb2f  mb5   vcm   mb6   vss   sg13_lv_nmos w=0.15u l=10u  ng=1 ad=0.045p as=0.045p pd=0.9u  ps=0.9u
xmb2g  mb6   vcm   mb7   vss   sg13_lv_nmos w=0.15u l=10u  ng=1 ad=0.045p as=0.045p pd=0.9u  ps=0.9u
xmb2h  mb7   vcm   mb8   vss   sg13_lv_nmos w=0.15u l=10u  ng=1 ad=0.045p as=0.045p pd=0.9u  ps=0.9u
xmb2i  mb8   vcm   mb9   vss   sg13_lv_nmos w=0.15u l=10u  ng=1 ad=0.045p as=0.045p pd=0.9u  ps=0.9u
xmb2j  mb9   vcm   nbot  vss   sg13_lv_nmos w=0.15u l=10u  ng=1 ad=0.045p as=0.045p pd=0.9u  ps=0.9u

* ------------------------------------------------------------------------------
* Start-up bypass of the filter
* ------------------------------------------------------------------------------
* xmr alone needs about 1 ms a decade to bring vbp onto vbpd at slow_cold, and
* vbpd keeps moving until VREP has settled. The supply ramp couples boost up
* through xcb, and xarm holds it at vdd while en is low, so xbyp ties vbp to
* vbpd from the start of every power-up or wake. Once vout is up, xbrel2
* drains boost at about 0.12 I_CTL, which holds the bypass on for about 1.5 ms,
* long enough for VREP to settle at every corner. The inverter xbip/xbin is at
* a rail in both states and draws no static current.
xcb    vdd   boost  cap_cmim w=45u l=45u                                                                      $ 3 pF
xarm   boost en     vdd    vdd  sg13_hv_pmos w=0.3u  l=1u   ng=1 ad=0.09p  as=0.09p  pd=1.2u  ps=1.2u   $ about 4 x the strength of xhold

* Closes once vout is up. Short, because its channel couples boost to vout
* (psrr at 100 kHz 52.8 dB with 0.15/10, 57.2 dB with 0.15/2, fast_hot).
xbrel1 boost vout   rel    vss  sg13_lv_nmos w=0.15u l=2u   ng=1 ad=0.045p as=0.045p pd=0.9u  ps=0.9u

* 0.12 of a replica NMOS, ten 0.15/10 devices in series
xbrl2a rel   vcm    br1    vss  sg13_lv_nmos w=0.15u l=10u  ng=1 ad=0.045p as=0.045p pd=0.9u  ps=0.9u
xbrl2b br1   vcm    br2    vss  sg13_lv_nmos w=0.15u l=10u  ng=1 ad=0.045p as=0.045p pd=0.9u  ps=0.9u
xbrl2c br2   vcm    br3    vss  sg13_lv_nmos w=0.15u l=10u  ng=1 ad=0.045p as=0.045p pd=0.9u  ps=0.9u
xbrl2d br3   vcm    br4    vss  sg13_lv_nmos w=0.15u l=10u  ng=1 ad=0.045p as=0.045p pd=0.9u  ps=0.9u
xbrl2e br4   vcm    br5    vss  sg13_lv_nmos w=0.15u l=10u  ng=1 ad=0.045p as=0.045p pd=0.9u  ps=0.9u
xbrl2f br5   vcm    br6    vss  sg13_lv_nmos w=0.15u l=10u  ng=1 ad=0.045p as=0.045p pd=0.9u  ps=0.9u
xbrl2g br6   vcm    br7    vss  sg13_lv_nmos w=0.15u l=10u  ng=1 ad=0.045p as=0.045p pd=0.9u  ps=0.9u
xbrl2h br7   vcm    br8    vss  sg13_lv_nmos w=0.15u l=10u  ng=1 ad=0.045p as=0.045p pd=0.9u  ps=0.9u
xbrl2i br8   vcm    br9    vss  sg13_lv_nmos w=0.15u l=10u  ng=1 ad=0.045p as=0.045p pd=0.9u  ps=0.9u
xbrl2j br9   vcm    vss    vss  sg13_lv_nmos w=0.15u l=10u  ng=1 ad=0.045p as=0.045p pd=0.9u  ps=0.9u

* boost sits at vdd while the part is off, where a thin 0.15/10 gate leaks
* 1.4 nA at typ and 11 nA at fast_hot, so xbin has a thick gate.
xbip   boostn boost vdd    vdd  sg13_lv_pmos w=0.15u l=10u  ng=1 ad=0.045p as=0.045p pd=0.9u  ps=0.9u
xbin   boostn boost vss    vss  sg13_hv_nmos w=0.3u  l=1u   ng=1 ad=0.09p  as=0.09p  pd=1.2u  ps=1.2u
xbyp   vbpd  boostn vbp    vdd  sg13_lv_pmos w=1u    l=1u   ng=1 ad=0.3p   as=0.3p   pd=2.6u  ps=2.6u    $ VSG -0.35 V or less once released

* Latch boost low once released. Held only by xbrel, boost would follow vdd
* through xcb, and the channel of xbrel1 would pass that ripple onto vout
* (psrr at 100 kHz fell from 63 dB to 47 dB). A thick gate keeps its leakage
* at fast_hot from releasing the latch during the supply ramp. The long
* channel slows the fall of boost at release. With 0.3/1 that edge stopped 5
* of 30 start-up runs at the crossings (timestep too small at ictl), and with
* 0.3/10 none of 30.
xhold  boost boostn vss    vss  sg13_hv_nmos w=0.3u  l=10u  ng=1 ad=0.09p  as=0.09p  pd=1.2u  ps=1.2u

* 1 pF slows the latch edge to microseconds. With a few femtofarads on boostn
* the edge stopped the transient (timestep too small, ss, 70 C), and with
* 0.5 pF and the thick-gate xbin it still did at fast_hot and 1.32 V.
xcbn   boostn vss   cap_cmim w=26u l=26u

* 2 pF across the latch inverter holds it in its linear range while xbrel
* drains boost, so the flip ramps instead of regenerating within one time
* step, which stopped transients with long step limits at ictl. The ramp
* delays the release by up to 2 ms at slow_cold.
xcmil  boostn boost cap_cmim w=37u l=37u

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* 3 I_CTL diode, matched to xms1-4
xmda   smd   vbpd  vsd   vdd   sg13_lv_pmos w=0.6u  l=10u  ng=1 ad=0.18p  as=0.18p  pd=1.8u  ps=1.8u
xmdb   vbpd  vbpd  smd   vdd   sg13_lv_pmos w=0.6u  l=10u  ng=1 ad=0.18p  as=0.18p  pd=1.8u  ps=1.8u

* The cascode gate is on vout, the only quiet node high enough to hold nd near
* 0.25 V at every corner. ID/W 12 nA/um at VGS 0.14 V, gm/ID 31/V (L=2 table)
xmnc   vbpd  vout  nd    vss   sg13_lv_nmos w=2u    l=2u   ng=1 ad=0.6p   as=0.6p   pd=4.6u  ps=4.6u

* Three copies of the replica NMOS carry 3 I_CTL and track it over the corners,
* because only an exact copy of the replica device follows it in the model.
* Each is four 0.5/10 devices in series, stacked as the core's unit NMOS.
xmn1a  nd    vcm   mn1a  vss   sg13_lv_nmos w=0.5u  l=10u  ng=1 ad=0.15p  as=0.15p  pd=1.6u  ps=1.6u
xmn1b  mn1a  vcm   mn1b  vss   sg13_lv_nmos w=0.5u  l=10u  ng=1 ad=0.15p  as=0.15p  pd=1.6u  ps=1.6u
xmn1c  mn1b  vcm   mn1c  vss   sg13_lv_nmos w=0.5u  l=10u  ng=1 ad=0.15p  as=0.15p  pd=1.6u  ps=1.6u
xmn1d  mn1c  vcm   nbot  vss   sg13_lv_nmos w=0.5u  l=10u  ng=1 ad=0.15p  as=0.15p  pd=1.6u  ps=1.6u
xmn2a  nd    vcm   mn2a  vss   sg13_lv_nmos w=0.5u  l=10u  ng=1 ad=0.15p  as=0.15p  pd=1.6u  ps=1.6u
xmn2b  mn2a  vcm   mn2b  vss   sg13_lv_nmos w=0.5u  l=10u  ng=1 ad=0.15p  as=0.15p  pd=1.6u  ps=1.6u
xmn2c  mn2b  vcm   mn2c  vss   sg13_lv_nmos w=0.5u  l=10u  ng=1 ad=0.15p  as=0.15p  pd=1.6u  ps=1.6u
xmn2d  mn2c  vcm   nbot  vss   sg13_lv_nmos w=0.5u  l=10u  ng=1 ad=0.15p  as=0.15p  pd=1.6u  ps=1.6u
xmn3a  nd    vcm   mn3a  vss   sg13_lv_nmos w=0.5u  l=10u  ng=1 ad=0.15p  as=0.15p  pd=1.6u  ps=1.6u
xmn3b  mn3a  vcm   mn3b  vss   sg13_lv_nmos w=0.5u  l=10u  ng=1 ad=0.15p  as=0.15p  pd=1.6u  ps=1.6u
xmn3c  mn3b  vcm   mn3c  vss   sg13_lv_nmos w=0.5u  l=10u  ng=1 ad=0.15p  as=0.15p  pd=1.6u  ps=1.6u
xmn3d  mn3c  vcm   nbot  vss   sg13_lv_nmos w=0.5u  l=10u  ng=1 ad=0.15p  as=0.15p  pd=1.6u  ps=1.6u

* Start-up path. With vout at zero xmnc is off and the bias would wait on
* subthreshold leakage for milliseconds. Once nd rises above vcm this device
* carries under 0.1 nA.
xmst   vbpd  vcm   nd    vss   sg13_lv_nmos w=0.6u  l=10u  ng=1 ad=0.18p  as=0.18p  pd=1.8u  ps=1.8u

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
* One thick-gate switch in series with each bias copy and one with the
* reference, so the 0.4 to 0.6 mV that each drops on its 3 I_CTL cancels in the
* mirror. Off, each leaks under 10 pA at fast_hot. On, each is 13 kOhm at typ
* and 20 kOhm at slow_cold.
xens1  vsf   enb   vdd   vdd   sg13_hv_pmos w=1u    l=0.4u ng=1 ad=0.3p   as=0.3p   pd=2.6u  ps=2.6u
xens2  vsf   enb   vdd   vdd   sg13_hv_pmos w=1u    l=0.4u ng=1 ad=0.3p   as=0.3p   pd=2.6u  ps=2.6u
xens3  vsf   enb   vdd   vdd   sg13_hv_pmos w=1u    l=0.4u ng=1 ad=0.3p   as=0.3p   pd=2.6u  ps=2.6u
xens4  vsf   enb   vdd   vdd   sg13_hv_pmos w=1u    l=0.4u ng=1 ad=0.3p   as=0.3p   pd=2.6u  ps=2.6u
xend   vsd   enb   vdd   vdd   sg13_hv_pmos w=1u    l=0.4u ng=1 ad=0.3p   as=0.3p   pd=2.6u  ps=2.6u

* The reference is also opened at its foot, and xpu holds vbp, and through
* the armed bypass vbpd, at vdd, so every bias device is off while vcm decays
* and the part wakes from the same state as after a supply ramp. xenr drops
* 0.15 mV at typ, under 0.5% of the copies' current.
xenr   nbot  en    vss   vss   sg13_hv_nmos w=1u    l=0.45u ng=1 ad=0.3p   as=0.3p   pd=2.6u  ps=2.6u
xpu    vbp   en    vdd   vdd   sg13_hv_pmos w=0.3u  l=2u   ng=1 ad=0.09p  as=0.09p  pd=1.2u  ps=1.2u   $ long, so its leakage moves vbp by under 0.1 mV

* Output to vss while off. Long, so vout falls over microseconds, because a
* 30 ns edge at power-down stopped a wake run (timestep too small at ictl).
xoff   vout  enb   vss   vss   sg13_hv_nmos w=0.3u  l=10u  ng=1 ad=0.09p  as=0.09p  pd=1.2u  ps=1.2u

.ends soubiq_buf
