SOUBIQ distortion at the core output for one connection and level
* ------------------------------------------------------------------------------
* thd_levels.sp   THD at vo, signal on the inputs that weights select
* ------------------------------------------------------------------------------
.include cells/soubiq.sp
.include benches/lib/sources.sp
.include benches/lib/fixture.sp
.include benches/lib/nodeset.sp

* peak amplitude and the weight of each input (0 or 1), set per run
.param vpk = 20m
.param w1 = 0
.param w2a = 1
.param w2b = 0
.param w3 = 0

vdd    vdd  0 {vdd}
vs1    s1   0 sin(0 {vpk*w1} 6490)
vs2a   s2a  0 sin(0 {vpk*w2a} 6490)
vs2b   s2b  0 sin(0 {vpk*w2b} 6490)
vs3    s3   0 sin(0 {vpk*w3} 6490)
xbench vdd vdd s1 s2a s2b s3 vcm vout ictl bench_fixture

.control
set wr_singlescale
set wr_vecnames
op
wrdata op.dat v(ictl) v(xbench.xdut.vreg) v(vcm) v(xbench.xdut.gate)
save xbench.xdut.vo vout
tran 0.25u 1.5408m 0 0.25u
wrdata thd.dat v(xbench.xdut.vo) v(vout)
.endc
.end
