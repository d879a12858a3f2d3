SOUBIQ band-pass distortion for 40 mVpp at f0
* ------------------------------------------------------------------------------
* thd.sp   band-pass THD at vout, 40 mVpp at 6.49 kHz
* ------------------------------------------------------------------------------
.include cells/soubiq.sp
.include benches/lib/sources.sp
.include benches/lib/fixture.sp
.include benches/lib/nodeset.sp

vdd    vdd  0 {vdd}
vs1    s1   0 0
vs2a   s2a  0 sin(0 20m 6490)
vs2b   s2b  0 0
vs3    s3   0 0
xbench vdd vdd s1 s2a s2b s3 vcm vout ictl bench_fixture

.control
set wr_singlescale
set wr_vecnames
op
wrdata op.dat v(ictl) v(xbench.xdut.vreg) v(vcm) v(xbench.xdut.gate)
save vout
* ten periods, the last four analysed
tran 0.25u 1.5408m 0 0.25u
wrdata thd.dat v(vout)
.endc
.end
