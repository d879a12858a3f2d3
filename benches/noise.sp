SOUBIQ output noise
* ------------------------------------------------------------------------------
* noise.sp   band-pass output noise, 100 Hz to 20 kHz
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
op
wrdata op.dat v(ictl) v(xbench.xdut.vreg) v(vcm) v(xbench.xdut.gate)
noise v(vout) vs2a dec 50 100 20k
setplot noise1
wrdata noise_density.dat onoise_spectrum
setplot noise2
let noise_uv = onoise_total*1e6
echo "noise_uvrms = $&noise_uv"
.endc
.end
