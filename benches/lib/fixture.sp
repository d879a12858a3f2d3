* ------------------------------------------------------------------------------
* fixture.sp   SOUBIQ with its control current, drivers and ADC load
* ------------------------------------------------------------------------------

.subckt bench_fixture vdd sig1 sig2a sig2b sig3 vcm vout ictl
xptat  vdd ictl              bench_ptat
xdut   vdd 0 ictl in1 in2a in2b in3 vcm vout soubiq
xload  vcm                   bench_vcm_load

* input drivers
xd1    vcm sig1  in1         bench_drive
xd2a   vcm sig2a in2a        bench_drive
xd2b   vcm sig2b in2b        bench_drive
xd3    vcm sig3  in3         bench_drive

* ADC sampling capacitor
cadc   vout 0                2p
.ends
