SOUBIQ core band-pass f0 on an ideal rail
* ------------------------------------------------------------------------------
* core_f0.sp   core band-pass f0 with its rail held at VREP
* ------------------------------------------------------------------------------
.include cells/soubiq_core.sp
.include cells/soubiq_buf.sp
.include benches/lib/sources.sp

* ------------------------------------------------------------------------------
* Rail and control current
* ------------------------------------------------------------------------------
* The control current sets VREP through the replica as in the chip, and a
* follower copies it onto VREG in place of the regulator.
vdd    vdd   0 {vdd}
xptat  vdd   vdd   vrep   bench_ptat
erail  vreg  0 vrep 0 1

* ------------------------------------------------------------------------------
* Core, input drivers and output load
* ------------------------------------------------------------------------------
vs1    s1    0 0
vs2a   s2a   0 dc 0 ac 1
vs2b   s2b   0 0
vs3    s3    0 0
xd1    vcm   s1   in1    bench_drive
xd2a   vcm   s2a  in2a   bench_drive
xd2b   vcm   s2b  in2b   bench_drive
xd3    vcm   s3   in3    bench_drive

xdut   vreg  vrep 0 in1 in2a in2b in3 vo vcm t4 t3 t2 t1 t0 soubiq_core
xtrim  vdd   t4 t3 t2 t1 t0 bench_trim
xbuf   vdd   0    vcm vo vout en enb soubiq_buf
xen    vdd   en   bench_logic
venb   enb   0    0
cw_vo  vo    0    8f
cadc   vout  0    2p

.control
set wr_singlescale
set wr_vecnames
op
echo "vrep_v = $&v(vrep)"
echo "vcm_v = $&v(vcm)"
echo "vo_v = $&v(vo)"

* A dead operating point leaves f0 unprinted, so the row fails.
if v(vcm) < 0.1
  echo "core_f0: vcm is below 0.1 V at the operating point"
else
  ac dec 200 500 100k
  let gain = mag(v(vo))
  let slope = deriv(gain)
  meas ac peak_gain max gain
  meas ac f0_hz when slope=0 fall=1
  wrdata ac.dat real(v(vo)) imag(v(vo))
end
.endc
.end
