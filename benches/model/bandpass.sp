SOUBIQ model: transistor band-pass at the core output
* ------------------------------------------------------------------------------
* bandpass.sp   band-pass response and output noise at vo and vout
* ------------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include @ROOT@/cells/soubiq.sp
.include @ROOT@/benches/lib/sources.sp
.include @ROOT@/benches/lib/fixture.sp
.include @ROOT@/benches/lib/nodeset.sp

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
ac dec 200 500 100k
wrdata bandpass.dat real(v(xbench.xdut.vo)) imag(v(xbench.xdut.vo)) real(v(vout)) imag(v(vout))
noise v(xbench.xdut.vo) vs2a dec 50 100 20k
let noise_uv = onoise_total*1e6
echo "transistor_noise_uvrms = $&noise_uv"
setplot previous
wrdata noise_vo.dat onoise_spectrum
.endc
.end
