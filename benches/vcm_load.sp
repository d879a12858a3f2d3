SOUBIQ f0 against the load on the vcm pin
* ------------------------------------------------------------------------------
* vcm_load.sp   band-pass f0 with vcm unloaded and at its load limit
* ------------------------------------------------------------------------------
.include cells/soubiq.sp
.include benches/lib/sources.sp
.include benches/lib/fixture.sp
.include benches/lib/nodeset.sp

vdd    vdd  0 {vdd}
vs1    s1   0 0
vs2a   s2a  0 dc 0 ac 1
vs2b   s2b  0 0
vs3    s3   0 0
xbench vdd vdd s1 s2a s2b s3 vcm vout ictl bench_fixture

.control
set wr_singlescale
set wr_vecnames

* unloaded
alterparam vcm_leak = 0
reset
op
wrdata op_load_none.dat v(ictl) v(xbench.xdut.vreg) v(vcm) v(xbench.xdut.gate)
ac dec 200 500 100k
wrdata load_none.dat real(v(vout)) imag(v(vout))

* largest load of the pin table
alterparam vcm_leak = 20p
reset
op
wrdata op_load_limit.dat v(ictl) v(xbench.xdut.vreg) v(vcm) v(xbench.xdut.gate)
ac dec 200 500 100k
wrdata load_limit.dat real(v(vout)) imag(v(vout))
.endc
.end
