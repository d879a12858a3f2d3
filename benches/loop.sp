SOUBIQ regulation loop gain
* ------------------------------------------------------------------------------
* loop.sp   replica-bias loop opened at the amplifier input
* ------------------------------------------------------------------------------
.include benches/lib/sources.sp

vdd    vdd  0 {vdd}
xptat  vdd vdd ictl bench_ptat
xload  vcm bench_vcm_load
cadc   vout 0 2p

* blocks wired as in soubiq, with the sense input opened for AC only
xcore  vreg ictl 0 in1 in2a in2b in3 vo vcm t4 t3 t2 t1 t0 soubiq_core
xreg   vdd 0 ictl vreg sense vcm gate en enb soubiq_reg
xstart vdd 0 ictl vreg gate vcm en soubiq_start
xdec   vreg 0 soubiq_dec
xbuf   vdd 0 vcm vo vout en enb soubiq_buf
xen    vdd en bench_logic
xtrim  vdd t4 t3 t2 t1 t0 bench_trim

* Inputs through the fixture's drivers. Tied straight to vcm, the input gates'
* leakage from VREG lifts vcm and VREP with the rail, and at fast_hot that
* path through the amplifier's inverting input outweighs the opened loop.
xd1    vcm 0 in1  bench_drive
xd2a   vcm 0 in2a bench_drive
xd2b   vcm 0 in2b bench_drive
xd3    vcm 0 in3  bench_drive

cw_vreg vreg 0 25f
cw_vcm  vcm  0 20f
cw_vo   vo   0 8f

* The sense input takes the DC of VREG through a filter far below the sweep,
* and the AC stimulus in series. A 1 GH break with a 1 F injection capacitor
* spanned too many decades for the solver at ff, bcs, 0 C and gave a random
* loop gain above 1 kHz.
rlow   vreg low  1g
clow   low  0    1
esense sense inj low 0 1
vinj   inj  0 dc 0 ac 1
iprobe 0    vreg dc 0 ac 0
.nodeset v(ictl)=0.6 v(vreg)=0.6 v(sense)=0.6 v(low)=0.6 v(vcm)=0.22 v(gate)={vdd-0.45} v(xreg.diode)={vdd-0.45} v(xreg.tail)=0.42
+ v(xbuf.boost)=0 v(xbuf.boostn)={vdd}
+ v(xreg.comp)={vdd-0.45}
+ v(xreg.in1b)=0.455 v(xreg.in1c)=0.435 v(xreg.in2b)=0.455 v(xreg.in2c)=0.435
+ v(xreg.ld1b)={vdd-0.02} v(xreg.ld1c)={vdd-0.05} v(xreg.ld2b)={vdd-0.02} v(xreg.ld2c)={vdd-0.05}
+ v(xreg.t2)=0.05 v(xreg.t3)=0.027 v(xreg.t4)=0.012 v(xreg.tsw)=0 v(xstart.kick)=0.6

* Core and buffer nodes. Every node the guess leaves out starts Newton at 0 V,
* which sent the operating point into the dead state at ss, 0 C, 1.08 V. Inner
* nodes take plain numbers, because ngspice stops with a syntax error on an
* expression for a node that a drawn block no longer has.
.nodeset v(xcore.u1)=0.25 v(xcore.v2)=0.25 v(xcore.v2b)=0.25 v(vo)=0.25 v(vout)=0.6
+ v(xcore.xinv2b.n1)=0.012 v(xcore.xinv2b.n2)=0.027 v(xcore.xinv2b.n3)=0.05 v(xcore.xinv2b.p1)=0.6
+ v(xcore.xin1.n1)=0.012 v(xcore.xin1.n2)=0.027 v(xcore.xin1.n3)=0.05 v(xcore.xin1.p1)=0.6
+ v(xcore.xload2b.n1)=0.012 v(xcore.xload2b.n2)=0.027 v(xcore.xload2b.n3)=0.05 v(xcore.xload2b.p1)=0.6
+ v(xcore.xint1.n1)=0.012 v(xcore.xint1.n2)=0.027 v(xcore.xint1.n3)=0.05 v(xcore.xint1.p1)=0.6
+ v(xcore.xint2.n1)=0.012 v(xcore.xint2.n2)=0.027 v(xcore.xint2.n3)=0.05 v(xcore.xint2.p1)=0.6
+ v(xcore.xdamp.n1)=0.012 v(xcore.xdamp.n2)=0.027 v(xcore.xdamp.n3)=0.05 v(xcore.xdamp.p1)=0.6
+ v(xcore.xin2a.n1)=0.012 v(xcore.xin2a.n2)=0.027 v(xcore.xin2a.n3)=0.05 v(xcore.xin2a.p1)=0.6
+ v(xcore.xin2b.n1)=0.012 v(xcore.xin2b.n2)=0.027 v(xcore.xin2b.n3)=0.05 v(xcore.xin2b.p1)=0.6
+ v(xcore.xsum2a.n1)=0.012 v(xcore.xsum2a.n2)=0.027 v(xcore.xsum2a.n3)=0.05 v(xcore.xsum2a.p1)=0.6
+ v(xcore.xsum2b.n1)=0.012 v(xcore.xsum2b.n2)=0.027 v(xcore.xsum2b.n3)=0.05 v(xcore.xsum2b.p1)=0.6
+ v(xcore.xsum3a.n1)=0.012 v(xcore.xsum3a.n2)=0.027 v(xcore.xsum3a.n3)=0.05 v(xcore.xsum3a.p1)=0.6
+ v(xcore.xsum3b.n1)=0.012 v(xcore.xsum3b.n2)=0.027 v(xcore.xsum3b.n3)=0.05 v(xcore.xsum3b.p1)=0.6
+ v(xcore.xloadoa.n1)=0.012 v(xcore.xloadoa.n2)=0.027 v(xcore.xloadoa.n3)=0.05 v(xcore.xloadoa.p1)=0.6
+ v(xcore.xloadob.n1)=0.012 v(xcore.xloadob.n2)=0.027 v(xcore.xloadob.n3)=0.05 v(xcore.xloadob.p1)=0.6
+ v(xcore.xrep.n1)=0.012 v(xcore.xrep.n2)=0.027 v(xcore.xrep.n3)=0.05 v(xcore.xrep.p1)=0.6
+ v(xbuf.nd)=0.35 v(xbuf.rel)=0 v(xbuf.vbp)=0.5 v(xbuf.vbpd)=0.5 v(xbuf.vgr)=0.14 v(xbuf.vx)=0.75

.control
set wr_singlescale
set wr_vecnames
op
wrdata op.dat v(ictl) v(vreg) v(vcm) v(gate)
ac dec 40 0.1 10meg
wrdata loop.dat real(v(vreg)) imag(v(vreg)) real(v(sense)) imag(v(sense))

* open-loop rail impedance, closed by the measured loop gain
alter @vinj[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 0.1 10meg
wrdata rail.dat real(v(vreg)) imag(v(vreg))
.endc
.end
