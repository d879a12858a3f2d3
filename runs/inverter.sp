SOUBIQ unit inverter at its trip point
* ------------------------------------------------------------------------------
* inverter.sp   unit gm, output conductance and gain at the trip point
* ------------------------------------------------------------------------------
.include benches/lib/sources.sp

* replica on its control current
vdd    vdd  0 {vdd}
xptat  vdd vdd vrep bench_ptat
xrep   vcm vcm vrep 0 soubiq_inv

* copies on a rail that follows VREP, input at vcm plus the test signal
erail  rail 0 vrep 0 1
ein    in   0 vcm 0 1
vac    inac in dc 0 ac 1

* output held at vcm: the source current is gm
eout   hold 0 vcm 0 1
vshort outs hold 0
vrailp rail railp 0
xgm    inac outs railp 0 soubiq_inv

* output free at AC: the voltage is the gain
lfree  outf hold 1g
xgain  inac outf rail 0 soubiq_inv

.control
op
let unit_na = i(vrailp)*1e9
echo "unit_current_na = $&unit_na"
echo "vcm_v = $&v(vcm)"
echo "vrep_v = $&v(vrep)"
ac lin 1 1 1
let gm_ns = abs(i(vshort))*1e9
let gain_db = db(v(outf))
echo "unit_gm_ns = $&gm_ns"
echo "gain_db = $&gain_db"
.endc
.end
