SOUBIQ supply power
* ------------------------------------------------------------------------------
* power.sp   idle supply power from a transient, control current included
* ------------------------------------------------------------------------------
.include cells/soubiq.sp
.include benches/lib/sources.sp
.include benches/lib/fixture.sp
.include benches/lib/nodeset.sp

vdd    vdd  0 {vdd}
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
tran 5u 4m 0 5u
let supply_power = -v(vdd)*i(vdd)
meas tran power_w avg supply_power from=2m to=4m
let power_uw = power_w*1e6
echo "power_uw = $&power_uw"
.endc
.end
