SOUBIQ five responses of the universal connection
* ------------------------------------------------------------------------------
* modes.sp   low-pass, band-pass, high-pass, notch and all-pass at vout
* ------------------------------------------------------------------------------
.include cells/soubiq.sp
.include benches/lib/sources.sp
.include benches/lib/fixture.sp
.include benches/lib/nodeset.sp

vdd    vdd  0 {vdd}
vs1    s1   0 dc 0 ac 0
vs2a   s2a  0 dc 0 ac 0
vs2b   s2b  0 dc 0 ac 0
vs3    s3   0 dc 0 ac 0
xbench vdd vdd s1 s2a s2b s3 vcm vout ictl bench_fixture

.control
set wr_singlescale
set wr_vecnames
op
wrdata op.dat v(ictl) v(xbench.xdut.vreg) v(vcm) v(xbench.xdut.gate)

* low-pass
alter @vs1[acmag] = 1
ac dec 50 100 200k
wrdata lowpass.dat real(v(vout)) imag(v(vout))

* band-pass
alter @vs1[acmag] = 0
alter @vs2a[acmag] = 1
ac dec 50 100 200k
wrdata bandpass.dat real(v(vout)) imag(v(vout))

* high-pass
alter @vs1[acmag] = 1
alter @vs3[acmag] = 1
ac dec 50 100 200k
wrdata highpass.dat real(v(vout)) imag(v(vout))

* notch
alter @vs1[acmag] = 0
ac dec 50 100 200k
wrdata notch.dat real(v(vout)) imag(v(vout))

* all-pass
alter @vs2b[acmag] = 1
ac dec 50 100 200k
wrdata allpass.dat real(v(vout)) imag(v(vout))
.endc
.end
