SOUBIQ f0 at every trim code
* ------------------------------------------------------------------------------
* trim_sweep.sp   band-pass f0 at codes 0 to 31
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
let code = 0
op
wrdata op.dat v(ictl) v(xbench.xdut.vreg) v(vcm) v(xbench.xdut.gate)

while code < 31.5
  alterparam trim_code = $&code
  reset
  op
  ac dec 200 2k 20k
  set name = "sweep$&code"
  wrdata $name real(v(vout)) imag(v(vout))
  let code = code + 1
end
.endc
.end
