SOUBIQ decoupling bank capacitance and leakage
* ------------------------------------------------------------------------------
* dec.sp   bank capacitance at f0 and leakage at the running rail
* ------------------------------------------------------------------------------
.include cells/soubiq_dec.sp

* The bank sees the corner's VREG, vrail, with VREG on 0 V and vss at -vrail.
* Held the other way round, the gate current of 2400 separate fingers summed
* at a node near 0.6 V was lost in rounding (2.06 nA instead of 7.73 nA at
* typ, and 14.8 nA with KLU), while a gate net at 0 V keeps each finger exact.
vreg   vreg  0 dc 0 ac 1
vss    vss   0 dc {-vrail}
xdut   vreg  vss soubiq_dec

.control
set num_threads=1
op
let rail = v(vreg) - v(vss)
echo "vreg_v = $&rail"
let dec_leakage_na = -i(vreg) * 1e9
echo "dec_leakage_na = $&dec_leakage_na"

* capacitance from the imaginary admittance at f0 = 6490 Hz
ac lin 1 6490 6490
let dec_capacitance_nf = imag(-i(vreg)) / (2 * pi * 6490) * 1e9
echo "dec_capacitance_nf = $&dec_capacitance_nf"
.endc
.end
