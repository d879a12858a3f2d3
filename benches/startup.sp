SOUBIQ start-up from a supply ramp
* ------------------------------------------------------------------------------
* startup.sp   10 us supply ramp from zero, dead control current
* ------------------------------------------------------------------------------
.include cells/soubiq.sp
.include cells/soubiq_core.sp
.include cells/soubiq_reg.sp
.include cells/soubiq_start.sp
.include cells/soubiq_dec.sp
.include cells/soubiq_buf.sp
.include benches/lib/sources.sp
.include benches/lib/fixture.sp

vdd    vdd  0 pwl(0 0 10u {vdd})
vs1    s1   0 0
vs2a   s2a  0 0
vs2b   s2b  0 0
vs3    s3   0 0
xbench vdd vdd s1 s2a s2b s3 vcm vout ictl bench_fixture

.control
set wr_singlescale
set wr_vecnames
save ictl xbench.xdut.vreg vcm vout
tran 2u 8m 0 2u
wrdata startup.dat v(ictl) v(xbench.xdut.vreg) v(vcm) v(vout)
.endc
.end
