SOUBIQ supply current of each block
* ------------------------------------------------------------------------------
* currents.sp   idle supply current by block, from a transient
* ------------------------------------------------------------------------------
.include benches/lib/sources.sp

* one supply source a block
vptat  vdd_ptat 0 {vdd}
vreg   vdd_reg  0 {vdd}
vbuf   vdd_buf  0 {vdd}

xptat  vdd_ptat vdd_ptat ictl bench_ptat
xload  vcm bench_vcm_load
cadc   vout 0 2p
xcore  rail ictl 0 vcm vcm vcm vcm vo vcm t4 t3 t2 t1 t0 soubiq_core
xreg   vdd_reg 0 ictl rail rail vcm gate en enb soubiq_reg
xstart vdd_reg 0 ictl rail gate vcm en soubiq_start
xdec   rail 0 soubiq_dec
xbuf   vdd_buf 0 vcm vo vout en enb soubiq_buf
xen    vdd_reg en bench_logic
xtrim  vdd_reg t4 t3 t2 t1 t0 bench_trim

.control
tran 5u 10m 0 5u
meas tran i_ptat avg i(vptat) from=8m to=10m
meas tran i_reg avg i(vreg) from=8m to=10m
meas tran i_buf avg i(vbuf) from=8m to=10m
let ptat_na = -i_ptat*1e9
let regulator_na = -i_reg*1e9
let buffer_na = -i_buf*1e9
echo "control_current_na = $&ptat_na"
echo "regulator_and_core_na = $&regulator_na"
echo "buffer_na = $&buffer_na"
.endc
.end
