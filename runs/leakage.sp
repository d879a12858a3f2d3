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

* ------------------------------------------------------------------------------
* Operating-point guess, every regulator node
* ------------------------------------------------------------------------------
.nodeset v(ictl)=0.6 v(vreg)=0.6 v(vcm)=0.22 v(gate)={vdd-0.45} v(probe)={vdd-0.45}
+ v(xreg.diode)={vdd-0.45} v(xreg.tail)=0.42 v(xreg.comp)={vdd-0.45}
+ v(xreg.in1b)=0.455 v(xreg.in1c)=0.435 v(xreg.in2b)=0.455 v(xreg.in2c)=0.435
+ v(xreg.ld1b)={vdd-0.02} v(xreg.ld1c)={vdd-0.05} v(xreg.ld2b)={vdd-0.02} v(xreg.ld2c)={vdd-0.05}
+ v(xreg.t2)=0.05 v(xreg.t3)=0.027 v(xreg.t4)=0.012 v(xreg.tsw)=0 v(xstart.kick)=0.6
+ v(xbuf.boost)=0 v(xbuf.boostn)={vdd}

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
