SOUBIQ f0 trim search and hold
* ------------------------------------------------------------------------------
* search.sp   binary trim search at 27 C and 1.20 V, then the code held
* ------------------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/soubiq.sp
.include @ROOT@/benches/lib/sources.sp
.include @ROOT@/benches/lib/fixture.sp
.include @ROOT@/benches/lib/nodeset.sp

@SHUNT@
.param supply = 1.20
vdd    vdd  0 {supply}
vs1    s1   0 0
vs2a   s2a  0 dc 0 ac 1
vs2b   s2b  0 0
vs3    s3   0 0
xbench vdd vdd s1 s2a s2b s3 vcm vout ictl bench_fixture

.control
set wr_singlescale
set wr_vecnames

* Vectors made before the first analysis live in the const plot and stay
* visible after every op and ac.
let target = 6490
let code = 0
let bit = 16
let trial = 0
let best = 0
let best_error = 1e9
let candidate = 0
let error = 0

* ------------------------------------------------------------------------------
* Search at the trim condition
* ------------------------------------------------------------------------------
* reset reloads the corner's .temp, so the temperature is set after it
while bit > 0.5
  let trial = code + bit
  alterparam trim_code = $&trial
  reset
  option temp = 27
  op
  wrdata op_trial$&trial v(ictl) v(xbench.xdut.vreg) v(vcm) v(xbench.xdut.gate)
  ac dec 200 2k 20k
  let gain = mag(v(vout))
  let slope = deriv(gain)
  meas ac f0 when slope=0 fall=1
  echo "search $&trial $&f0"
  if f0 >= target
    let code = trial
  end
  let bit = bit / 2
end

* the code found and the next one up, whichever lies nearer
let candidate = code
while candidate <= code + 1.5
  if candidate <= 31
    alterparam trim_code = $&candidate
    reset
    option temp = 27
    op
    wrdata op_trial$&candidate v(ictl) v(xbench.xdut.vreg) v(vcm) v(xbench.xdut.gate)
    ac dec 200 2k 20k
    let gain = mag(v(vout))
    let slope = deriv(gain)
    meas ac f0 when slope=0 fall=1
    echo "search $&candidate $&f0"
    let error = abs(f0 - target)
    if error < best_error
      let best = candidate
      let best_error = error
    end
  end
  let candidate = candidate + 1
end
echo "trim_code = $&best"

alterparam trim_code = $&best
reset
option temp = 27
op
wrdata op_trim.dat v(ictl) v(xbench.xdut.vreg) v(vcm) v(xbench.xdut.gate)
ac dec 200 2k 20k
wrdata trim.dat real(v(vout)) imag(v(vout))

* ------------------------------------------------------------------------------
* Code held at the corner's temperature and supply
* ------------------------------------------------------------------------------
alterparam supply = @VDD@
reset
option temp = @TEMP@
op
wrdata op_hold.dat v(ictl) v(xbench.xdut.vreg) v(vcm) v(xbench.xdut.gate)
ac dec 200 2k 20k
wrdata hold.dat real(v(vout)) imag(v(vout))

* ------------------------------------------------------------------------------
* End codes and the reset code at the corner
* ------------------------------------------------------------------------------
foreach end 0 16 31
  alterparam trim_code = $end
  reset
  option temp = @TEMP@
  op
  wrdata op_code$end v(ictl) v(xbench.xdut.vreg) v(vcm) v(xbench.xdut.gate)
  ac dec 200 1k 40k
  wrdata code$end real(v(vout)) imag(v(vout))
end
.endc
.end
