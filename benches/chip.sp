SOUBIQ whole circuit from a supply ramp
* ------------------------------------------------------------------------------
* chip.sp   start-up, then band-pass gain for 40 mVpp at 6.49 kHz
* ------------------------------------------------------------------------------
.include cells/soubiq.sp
.include benches/lib/sources.sp
.include benches/lib/fixture.sp

vdd    vdd  0 pwl(0 0 10u {vdd})
vs1    s1   0 0
vs2a   s2a  0 sin(0 20m 6490)
vs2b   s2b  0 0
vs3    s3   0 0
xbench vdd vdd s1 s2a s2b s3 vcm vout ictl bench_fixture

.control
set wr_singlescale
set wr_vecnames
save vout s2a
* settled by 6.5 ms, then eight periods analysed
tran 1u 7.7327m 0 1u
wrdata chip.dat v(vout) v(s2a)
.endc
.end
