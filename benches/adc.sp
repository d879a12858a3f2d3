SOUBIQ output into a sampling ADC
* ------------------------------------------------------------------------------
* adc.sp   held ADC sample against the fixed-load output
* ------------------------------------------------------------------------------
.include cells/soubiq.sp
.include benches/lib/sources.sp
.include benches/lib/fixture.sp
.include benches/lib/nodeset.sp

* ------------------------------------------------------------------------------
* Sample clock
* ------------------------------------------------------------------------------
* Track for half the period, then hold, then empty the capacitor to vss before
* the next track, which is the largest charge that a sample can take.
.param rate      = 20k
.param period    = {1/rate}
.param edge      = 20n
.param reset_at  = {0.7*period}
.param reset_for = {0.2*period}

* ------------------------------------------------------------------------------
* Part
* ------------------------------------------------------------------------------
* The sample clock starts low, so at the operating point the track switch is
* open and vout sees the fixture's 2 pF alone, as in every other bench. That
* vout is the reference for the held samples. Inputs sit at vcm, so vout is a
* DC level.
vdd    vdd  0 {vdd}
vs1    s1   0 0
vs2a   s2a  0 0
vs2b   s2b  0 0
vs3    s3   0 0
xbench vdd vdd s1 s2a s2b s3 vcm vout ictl bench_fixture

* ------------------------------------------------------------------------------
* Sampler
* ------------------------------------------------------------------------------
* Clocks come from logic drivers of 1 kOhm with 20 ns edges.
vtrack track_src 0 pulse(0 {vdd} 0         {edge} {edge} {period/2 - edge}  {period})
vreset reset_src 0 pulse(0 {vdd} {reset_at} {edge} {edge} {reset_for - edge} {period})
rtrack track_src track 1k
rreset reset_src reset 1k

xtrack vout  track hold  0  sg13_lv_nmos w=4u   l=0.13u ng=1 ad=1.2p  as=1.2p  pd=8.6u  ps=8.6u
xreset hold  reset 0     0  sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.3p  as=0.3p  pd=2.6u  ps=2.6u
chold  hold  0     2p

.control
set wr_singlescale
set wr_vecnames
op
wrdata op.dat v(ictl) v(xbench.xdut.vreg) v(vcm) v(xbench.xdut.gate) v(vout)

* The kicks move the buffer bias with a time constant near 2 ms, so only the
* samples after 8 ms are kept. The transient finds its own operating point, so
* the rails go into the table to show that it is the working one.
save track hold ictl xbench.xdut.vreg vcm
tran 0.5u 9m 7.9m 0.5u
wrdata adc.dat v(track) v(hold) v(ictl) v(xbench.xdut.vreg) v(vcm)
.endc
.end
