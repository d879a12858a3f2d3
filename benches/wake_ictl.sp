SOUBIQ wake after a power-up with en held low
* ------------------------------------------------------------------------------
* wake_ictl.sp   supply ramp with en low and the control current on
* ------------------------------------------------------------------------------
.include cells/soubiq.sp
.include benches/lib/sources.sp
.include benches/lib/fixture.sp
.include benches/lib/nodeset.sp

* The control current flows from the supply ramp on, and en rises at on_at
* with a logic edge of 100 ns.
.param ictl_kept = 1
.param ramp_on   = 1
.param en_start  = 0
.param on_at     = 20m
.param edge      = 100n

vdd     vdd    0 pwl(0 {(1-ramp_on)*vdd} 10u {vdd})
venable enable 0 pwl(0 {en_start*vdd} {on_at} {en_start*vdd} {on_at+edge} {vdd})
vs1     s1     0 0
vs2a    s2a    0 0
vs2b    s2b    0 0
vs3     s3     0 0
xbench  vdd enable s1 s2a s2b s3 vcm vout ictl bench_fixture

.control
set wr_singlescale
set wr_vecnames
save enable ictl xbench.xdut.vreg vcm vout xbench.xdut.gate

* regulated state with en high, the reference of the wake
alterparam ramp_on = 0
alterparam en_start = 1
reset
op
wrdata op.dat v(ictl) v(xbench.xdut.vreg) v(vcm) v(xbench.xdut.gate) v(vout)

* supply ramp from zero with en low, then en raised
alterparam ramp_on = 1
alterparam en_start = 0
reset
tran 2u 25.2m 0 2u
wrdata wake_ictl.dat v(enable) v(ictl) v(xbench.xdut.vreg) v(vcm) v(vout)
.endc
.end
