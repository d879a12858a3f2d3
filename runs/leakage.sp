SOUBIQ leakage of the released start-up and of C_dec
* ------------------------------------------------------------------------------
* leakage.sp   start-up and decoupling leakage at the corner's supply
* ------------------------------------------------------------------------------
.include benches/lib/sources.sp

* ------------------------------------------------------------------------------
* Whole circuit, start-up gate current through a probe
* ------------------------------------------------------------------------------
vdd    vdd  0 {vdd}
xptat  vdd vdd ictl bench_ptat
xload  vcm bench_vcm_load
cadc   vout 0 2p
xen    vdd en bench_logic
xtrim  vdd t4 t3 t2 t1 t0 bench_trim
xd1    vcm 0 in1  bench_drive
xd2a   vcm 0 in2a bench_drive
xd2b   vcm 0 in2b bench_drive
xd3    vcm 0 in3  bench_drive
xcore  vreg ictl 0 in1 in2a in2b in3 vo vcm t4 t3 t2 t1 t0 soubiq_core
xreg   vdd 0 ictl vreg vreg vcm gate en enb soubiq_reg
xstart vdd 0 ictl vreg probe vcm en soubiq_start
xdec   vreg 0 soubiq_dec
vprobe gate probe 0
xbuf   vdd 0 vcm vo vout en enb soubiq_buf

* ------------------------------------------------------------------------------
* Second regulator with the pass device off and VREG held at the running rail
* ------------------------------------------------------------------------------
* The current of vhold is the gate leakage of C_dec, with the off pass device,
* the off pull-down and the amplifier's input gate added, so it bounds C_dec
* from above.
eref   hrep 0 ictl 0 1
ecm    hcm  0 vcm 0 1
vhold  hreg hrail 0
erail  hrail 0 vreg 0 1
xcheck vdd 0 hrep hreg hreg hcm vdd en henb soubiq_reg
xcheckdec hreg 0 soubiq_dec

* ------------------------------------------------------------------------------
* Operating-point guess, every node
* ------------------------------------------------------------------------------
.nodeset v(ictl)=0.6 v(vreg)=0.6 v(vcm)=0.22 v(gate)={vdd-0.45} v(probe)={vdd-0.45}
+ v(xreg.diode)={vdd-0.45} v(xreg.tail)=0.42 v(xreg.comp)={vdd-0.45}
+ v(xreg.in1b)=0.455 v(xreg.in1c)=0.435 v(xreg.in2b)=0.455 v(xreg.in2c)=0.435
+ v(xreg.ld1b)={vdd-0.02} v(xreg.ld1c)={vdd-0.05} v(xreg.ld2b)={vdd-0.02} v(xreg.ld2c)={vdd-0.05}
+ v(xreg.t2)=0.05 v(xreg.t3)=0.027 v(xreg.t4)=0.012 v(xreg.tsw)=0 v(xstart.kick)=0.6
+ v(xbuf.boost)=0 v(xbuf.boostn)={vdd}
+ v(hreg)=0.6 v(hrail)=0.6 v(hrep)=0.6 v(hcm)=0.22 v(xcheck.diode)={vdd-0.45} v(xcheck.tail)=0.42 v(xcheck.comp)={vdd}
+ v(xcheck.in1b)=0.455 v(xcheck.in1c)=0.435 v(xcheck.in2b)=0.455 v(xcheck.in2c)=0.435
+ v(xcheck.ld1b)={vdd-0.02} v(xcheck.ld1c)={vdd-0.05} v(xcheck.ld2b)={vdd-0.02} v(xcheck.ld2c)={vdd-0.05}
+ v(xcheck.t2)=0.05 v(xcheck.t3)=0.027 v(xcheck.t4)=0.012 v(xcheck.tsw)=0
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
op
let start_pa = i(vprobe)*1e12
let cdec_na = -i(vhold)*1e9
echo "start_leak_pa = $&start_pa"
echo "cdec_leak_na = $&cdec_na"
echo "vreg_v = $&v(vreg)"
echo "vrep_v = $&v(ictl)"
.endc
.end
