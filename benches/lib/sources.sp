* ------------------------------------------------------------------------------
* sources.sp   bench control current, vcm load and signal drive
* ------------------------------------------------------------------------------

.param ictl0 = 10.4n
.param vcm_leak = 20p
.param ptat_collapse = 1
.param ictl_noise = 1
.param ictl_rout = 10g
.param trim_code = 16
.param ictl_kept = 0

* ------------------------------------------------------------------------------
* PTAT control current
* ------------------------------------------------------------------------------
* The current collapses with VDD - ICTL, as a cascoded PTAT source does, so a
* supply ramp starts from a dead control current and empty C_ref and C_cm.
* ptat_collapse = 0 gives the ideal source, which is live before the ramp.
* enable scales the current as a fraction of vdd, so the bench can stop it
* together with the en pin. enable lies between 0 and vdd. ictl_kept = 1 keeps
* the current flowing while en is low, as a bias generator that is left on.
*
* The B-source is silent, so rnoise and gnoise add the shot noise of a 1:1
* mirror in weak inversion, 2 x 2qI. rnoise is UT/I at 300.15 K, so its 4kT/R
* equals 4qI at every temperature. ictl_noise = 0 turns it off.
.subckt bench_ptat vdd enable ictl
bptat  vdd ictl i = {ictl0}*(temper+273.15)/300.15*(1 - {ptat_collapse}*exp(-max(v(vdd,ictl), 0)/0.05))
+                  * max(v(enable)/max(v(vdd), 0.1), {ictl_kept})
rout   vdd ictl {ictl_rout}
cout   vdd ictl 50f
rnoise nz   0    {25.865m/ictl0}
gnoise vdd  ictl nz 0 {ictl_noise*ictl0/25.865m}
.ends

* ------------------------------------------------------------------------------
* vcm user load
* ------------------------------------------------------------------------------
* Largest load that the pin table allows on vcm: gates only, 20 pA and 2 pF.
* The leakage fades below 0.1 V, as gate leakage does, so that a dead chip
* is not pulled below ground before the supply ramp.
.subckt bench_vcm_load vcm
bleak vcm 0 i = {vcm_leak}*min(1, max(v(vcm), 0)/0.1)
cload vcm 0 2p
.ends

* ------------------------------------------------------------------------------
* Signal driver
* ------------------------------------------------------------------------------
* The driver takes its common mode from vcm through a buffer that draws no
* current, then drives the pin through its 10 kOhm output resistance.
.subckt bench_drive vcm sig out
ecm  mid 0 vcm 0 1
esig src mid sig 0 1
rsrc src out 10k
.ends

* ------------------------------------------------------------------------------
* Logic pin driver
* ------------------------------------------------------------------------------
* A static pin is driven from vdd or vss through the driver's 10 kOhm.
.subckt bench_logic level out
elog   src 0 level 0 1
rlog   src out 10k
.ends

* ------------------------------------------------------------------------------
* Trim pins
* ------------------------------------------------------------------------------
* trim_code sets the five binary pins, trim4 first, each from vdd or vss.
.subckt bench_trim vdd t4 t3 t2 t1 t0
et4    s4 0 vdd 0 {floor(trim_code/16) - 2*floor(trim_code/32)}
et3    s3 0 vdd 0 {floor(trim_code/8) - 2*floor(trim_code/16)}
et2    s2 0 vdd 0 {floor(trim_code/4) - 2*floor(trim_code/8)}
et1    s1 0 vdd 0 {floor(trim_code/2) - 2*floor(trim_code/4)}
et0    s0 0 vdd 0 {trim_code - 2*floor(trim_code/2)}
rt4    s4 t4 10k
rt3    s3 t3 10k
rt2    s2 t2 10k
rt1    s1 t1 10k
rt0    s0 t0 10k
.ends
