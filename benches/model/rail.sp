SOUBIQ model: regulator output impedance and noise at the rail
* ------------------------------------------------------------------------------
* rail.sp   regulator with the core as a DC sink
* ------------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include unit.spice
.include @ROOT@/benches/lib/sources.sp

vdd    vdd  0 {vdd}
xptat  vdd  vdd  source bench_ptat
vctl   source ictl 0
xload  vcm  bench_vcm_load
xrep   vcm  vcm  ictl 0 model_unit
xreg   vdd  0 ictl vreg vreg vcm gate en enb soubiq_reg
xstart vdd  0 ictl vreg gate vcm en soubiq_start
xdec   vreg 0 soubiq_dec
xen    vdd  en bench_logic
cw_vreg vreg 0 25f
cw_vcm  vcm  0 20f

* The fourteen core units sit at their trip points and each draws the control
* current. A B-source carries that current with no admittance and no noise, so
* the impedance and noise seen here are the regulator's alone.
bcore  vreg 0 i = 14*ictl0*(temper+273.15)/300.15
iprobe 0    vreg dc 0 ac 1

* Noiseless first-order all-pass of vcm, (1 - sRC)/(1 + sRC) with R = 1 MOhm.
* Its corner steps by decades between the noise runs, so that the noise of
* v(vreg) - v(allpass) gives the imaginary part of the vreg-vcm cross spectrum.
bfollow follow 0 v = v(vcm)
rap     follow lag 1meg noisy=0
cap     lag    0   159.155n
ballpass allpass 0 v = 2*v(lag) - v(follow)

.nodeset v(ictl)=0.6 v(vreg)=0.6 v(vcm)=0.22 v(gate)={vdd-0.45}
+ v(xreg.diode)={vdd-0.45} v(xreg.tail)=0.15

.control
set wr_singlescale
set wr_vecnames
op
wrdata op.dat v(ictl) v(vreg) v(vcm) v(gate) i(vctl)
ac dec 20 0.1 10meg
wrdata rail_z.dat real(v(vreg)) imag(v(vreg))
noise v(vreg) iprobe dec 20 1 1meg
setplot previous
wrdata rail_noise.dat onoise_spectrum
noise v(vcm) iprobe dec 20 1 1meg
setplot previous
wrdata vcm_noise.dat onoise_spectrum
noise v(vreg, vcm) iprobe dec 20 1 1meg
setplot previous
wrdata cross_noise.dat onoise_spectrum

* all-pass corners from 1 Hz to 1 MHz, C = 1/(2 pi R f)
alter cap = 159.155n
noise v(vreg, allpass) iprobe dec 20 1 1meg
setplot previous
wrdata allpass_1.dat onoise_spectrum
alter cap = 15.9155n
noise v(vreg, allpass) iprobe dec 20 1 1meg
setplot previous
wrdata allpass_10.dat onoise_spectrum
alter cap = 1.59155n
noise v(vreg, allpass) iprobe dec 20 1 1meg
setplot previous
wrdata allpass_100.dat onoise_spectrum
alter cap = 159.155p
noise v(vreg, allpass) iprobe dec 20 1 1meg
setplot previous
wrdata allpass_1000.dat onoise_spectrum
alter cap = 15.9155p
noise v(vreg, allpass) iprobe dec 20 1 1meg
setplot previous
wrdata allpass_10000.dat onoise_spectrum
alter cap = 1.59155p
noise v(vreg, allpass) iprobe dec 20 1 1meg
setplot previous
wrdata allpass_100000.dat onoise_spectrum
alter cap = 159.155f
noise v(vreg, allpass) iprobe dec 20 1 1meg
setplot previous
wrdata allpass_1000000.dat onoise_spectrum
.endc
.end
