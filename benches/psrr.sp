SOUBIQ supply rejection at the band-pass output
* ------------------------------------------------------------------------------
* psrr.sp   VDD to vout transfer up to 100 kHz
* ------------------------------------------------------------------------------
.include cells/soubiq.sp
.include cells/soubiq_core.sp
.include cells/soubiq_reg.sp
.include cells/soubiq_start.sp
.include cells/soubiq_dec.sp
.include cells/soubiq_buf.sp
.include benches/lib/sources.sp
.include benches/lib/fixture.sp
.include benches/lib/nodeset.sp

vdd    vdd  0 dc {vdd} ac 1
vs1    s1   0 0
vs2a   s2a  0 0
vs2b   s2b  0 0
vs3    s3   0 0
xbench vdd vdd s1 s2a s2b s3 vcm vout ictl bench_fixture

.control
set wr_singlescale
set wr_vecnames
op
wrdata op.dat v(ictl) v(xbench.xdut.vreg) v(vcm) v(xbench.xdut.gate)
ac dec 40 0.1 200k
wrdata psrr.dat real(v(vout)) imag(v(vout))
.endc
.end
