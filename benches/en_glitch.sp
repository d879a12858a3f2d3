SOUBIQ short power-down pulse with the control current flowing
* ------------------------------------------------------------------------------
* en_glitch.sp   en pulsed low under signal, control current kept on
* ------------------------------------------------------------------------------
.include cells/soubiq.sp
.include benches/lib/sources.sp
.include benches/lib/fixture.sp
.include benches/lib/nodeset.sp

* en falls at off_at for low_time, with logic edges of 100 ns, while the
* control current keeps flowing
.param ictl_kept = 1
.param off_at    = 1m
.param low_time  = 10u
.param edge      = 100n
.param amp       = 20m

vdd     vdd    0 {vdd}
venable enable 0 pwl(0 {vdd} {off_at} {vdd} {off_at+edge} 0 {off_at+low_time} 0 {off_at+low_time+edge} {vdd})
vs1     s1     0 0
vs2a    s2a    0 sin(0 {amp} 6490)
vs2b    s2b    0 0
vs3     s3     0 0
xbench  vdd enable s1 s2a s2b s3 vcm vout ictl bench_fixture

.control
set wr_singlescale
set wr_vecnames
save enable xbench.xdut.vreg vout ictl vcm xbench.xdut.gate
* regulated state, checked before the pulse is judged
op
wrdata op.dat v(ictl) v(xbench.xdut.vreg) v(vcm) v(xbench.xdut.gate) v(vout)
* 40 mVpp band-pass input through the pulse
tran 2u 6.2m 0 2u
wrdata glitch.dat v(enable) v(xbench.xdut.vreg) v(vout)
.endc
.end
