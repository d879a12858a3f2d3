SOUBIQ f0 shift over the supply range
* ------------------------------------------------------------------------------
* supply.sp   band-pass f0 at VDD 1.08 V and 1.32 V
* ------------------------------------------------------------------------------
.include cells/soubiq.sp
.include benches/lib/sources.sp
.include benches/lib/fixture.sp
.include benches/lib/nodeset.sp

.param vsupply = {vdd}
vdd    vdd  0 {vsupply}
vs1    s1   0 0
vs2a   s2a  0 dc 0 ac 1
vs2b   s2b  0 0
vs3    s3   0 0
xbench vdd vdd s1 s2a s2b s3 vcm vout ictl bench_fixture

.control
set wr_singlescale
set wr_vecnames

* low end
alterparam vsupply = 1.08
reset
op
wrdata op_supply_low.dat v(ictl) v(xbench.xdut.vreg) v(vcm) v(xbench.xdut.gate)
ac dec 200 500 100k
wrdata supply_low.dat real(v(vout)) imag(v(vout))

* high end
alterparam vsupply = 1.32
reset
op
wrdata op_supply_high.dat v(ictl) v(xbench.xdut.vreg) v(vcm) v(xbench.xdut.gate)
ac dec 200 500 100k
wrdata supply_high.dat real(v(vout)) imag(v(vout))
.endc
.end
