SOUBIQ supply current in power-down
* ------------------------------------------------------------------------------
* off.sp   idle supply current with en low and the control current stopped
* ------------------------------------------------------------------------------
.include cells/soubiq.sp
.include benches/lib/sources.sp
.include benches/lib/fixture.sp
.include benches/lib/nodeset.sp

vdd     vdd    0 {vdd}
venable enable 0 0
vs1     s1     0 0
vs2a    s2a    0 0
vs2b    s2b    0 0
vs3     s3     0 0
xbench  vdd enable s1 s2a s2b s3 vcm vout ictl bench_fixture

.control
set wr_singlescale
set wr_vecnames
save v.xbench.vddip#branch xbench.xdut.vreg xbench.xdut.gate vout ictl vcm vdd
tran 10u 3m 0 10u
wrdata off.dat i(v.xbench.vddip) v(xbench.xdut.vreg) v(xbench.xdut.gate) v(vout) v(ictl) v(vcm) v(vdd)
.endc
.end
