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
xcore  vreg ictl 0 vcm vcm vcm vcm vo vcm soubiq_core
xreg   vdd 0 ictl vreg vreg vcm gate soubiq_reg
xstart vdd 0 ictl vreg probe vcm soubiq_start
vprobe gate probe 0
xbuf   vdd 0 vcm vo vout soubiq_buf

* ------------------------------------------------------------------------------
* Second regulator with the pass device off and VREG held at the running rail
* ------------------------------------------------------------------------------
* The current of vhold is the gate leakage of C_dec, with the off pass device
* and the amplifier's input gate added, so it bounds C_dec from above.
eref   hrep 0 ictl 0 1
ecm    hcm  0 vcm 0 1
vhold  hreg hrail 0
erail  hrail 0 vreg 0 1
xcheck vdd 0 hrep hreg hreg hcm vdd soubiq_reg

.control
op
let start_pa = i(vprobe)*1e12
let cdec_na = -i(vhold)*1e9
echo "start_leak_pa = $&start_pa"
echo "cdec_leak_na = $&cdec_na"
echo "vreg_v = $&v(vreg)"
.endc
.end
