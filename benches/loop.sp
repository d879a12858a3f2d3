SOUBIQ regulation loop gain
* ------------------------------------------------------------------------------
* loop.sp   replica-bias loop opened at the amplifier input
* ------------------------------------------------------------------------------
.include benches/lib/sources.sp

vdd    vdd  0 {vdd}
xptat  vdd vdd ictl bench_ptat
xload  vcm bench_vcm_load
cadc   vout 0 2p

* blocks wired as in soubiq, with the sense input opened for AC only
xcore  vreg ictl 0 vcm vcm vcm vcm vo vcm t4 t3 t2 t1 t0 soubiq_core
xreg   vdd 0 ictl vreg sense vcm gate en enb soubiq_reg
xstart vdd 0 ictl vreg gate vcm en soubiq_start
xbuf   vdd 0 vcm vo vout en enb soubiq_buf
xen    vdd en bench_logic
xtrim  vdd t4 t3 t2 t1 t0 bench_trim
cw_vreg vreg 0 25f
cw_vcm  vcm  0 20f
cw_vo   vo   0 8f
lbreak vreg sense 1g
cinj   sense inj 1
vinj   inj  0 dc 0 ac 1
iprobe 0    vreg dc 0 ac 0
.nodeset v(ictl)=0.6 v(vreg)=0.6 v(sense)=0.6 v(vcm)=0.22 v(gate)={vdd-0.45} v(xreg.diode)={vdd-0.45} v(xreg.tail)=0.15
+ v(xbuf.boost)=0 v(xbuf.boostn)={vdd}

.control
set wr_singlescale
set wr_vecnames
op
wrdata op.dat v(ictl) v(vreg) v(vcm) v(gate)
ac dec 40 0.1 10meg
wrdata loop.dat real(v(vreg)) imag(v(vreg)) real(v(sense)) imag(v(sense))

* open-loop rail impedance, closed by the measured loop gain
alter @vinj[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 0.1 10meg
wrdata rail.dat real(v(vreg)) imag(v(vreg))
.endc
.end
