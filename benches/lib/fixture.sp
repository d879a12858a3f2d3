* ------------------------------------------------------------------------------
* fixture.sp   SOUBIQ with its control current, drivers and ADC load
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Part, drivers and loads
* ------------------------------------------------------------------------------
* enable is a logic level from the bench. It drives the en pin and starts or
* stops the control current with it. Benches that keep the part on tie it to
* vdd, so a supply ramp wakes the part. vddip carries the part's own supply
* current, without the control current.
.subckt bench_fixture vdd enable sig1 sig2a sig2b sig3 vcm vout ictl
xptat  vdd enable ictl       bench_ptat
vddip  vdd vddip 0
xdut   vddip 0 ictl en t4 t3 t2 t1 t0 in1 in2a in2b in3 vcm vout soubiq
xload  vcm                   bench_vcm_load
xen    enable en             bench_logic
xtrim  vdd t4 t3 t2 t1 t0    bench_trim

* input drivers
xd1    vcm sig1  in1         bench_drive
xd2a   vcm sig2a in2a        bench_drive
xd2b   vcm sig2b in2b        bench_drive
xd3    vcm sig3  in3         bench_drive

* ADC sampling capacitor
cadc   vout 0                2p
.ends
