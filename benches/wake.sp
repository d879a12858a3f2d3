SOUBIQ wake from power-down and a mode change under signal
* ------------------------------------------------------------------------------
* wake.sp   en and the control current stopped and started together
* ------------------------------------------------------------------------------
.include cells/soubiq.sp
.include benches/lib/sources.sp
.include benches/lib/fixture.sp
.include benches/lib/nodeset.sp

* enable starts at en_start * vdd, falls at off_at and rises at on_at, with
* logic edges of 100 ns
.param en_start = 1
.param off_at   = 1m
.param on_at    = 2m
.param amp      = 20m
.param edge     = 100n

vdd     vdd    0 {vdd}
venable enable 0 pwl(0 {en_start*vdd} {off_at} {en_start*vdd} {off_at+edge} 0 {on_at} 0 {on_at+edge} {vdd})
vs1     s1     0 0
vs2a    s2a    0 sin(0 {amp} 6490)
vs2b    s2b    0 0
vs3     s3     0 0
xbench  vdd enable s1 s2a s2b s3 vcm vout ictl bench_fixture

.control
set wr_singlescale
set wr_vecnames
save xbench.xdut.vreg vout ictl vcm xbench.xdut.gate

* regulated state, the reference of both runs
op
wrdata op.dat v(ictl) v(xbench.xdut.vreg) v(vcm) v(xbench.xdut.gate) v(vout)

* 40 mVpp band-pass input, en low from 1 ms to 2 ms
tran 2u 8m 0 2u
wrdata mode.dat v(xbench.xdut.vreg) v(vout)

* Wake from the off state. The nodesets hold the buffer's start-up latch
* released, as a part that ran before power-down leaves it.
alterparam amp = 0
alterparam en_start = 0
alterparam off_at = 50u
alterparam on_at = 100u
reset
tran 2u 6.2m 0 2u
wrdata wake.dat v(ictl) v(xbench.xdut.vreg) v(vcm) v(vout)
.endc
.end
