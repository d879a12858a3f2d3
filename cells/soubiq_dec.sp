* ------------------------------------------------------------------------------
* soubiq_dec.sp   MOS decoupling bank on the filter rail
* ------------------------------------------------------------------------------

.subckt soubiq_dec vreg vss

* The bank is PMOS in depletion (gate on vreg, well on vss), because an NMOS in
* inversion leaks 0.75 nA/pF at fast_hot against 0.05 nA/pF here. Devices wider
* than about 1000u stall the PSP operating point, so the bank is 24 copies of
* 100 fingers. It carries the whole C_dec, since MIM on VREG would break the
* macro's MIM budget. 16 copies missed the 2 f0 rail impedance and 20 left the
* wake deck's operating point dead at slow_cold.
xdec1  vss    vreg   vss   vss  sg13_lv_pmos  w=1000u  l=10u  ng=100  ad=190p  as=193p  pd=1038u  ps=1058.6u   $ 34 to 44 pF and 1.74 nA at fast_hot each
xdec2  vss    vreg   vss   vss  sg13_lv_pmos  w=1000u  l=10u  ng=100  ad=190p  as=193p  pd=1038u  ps=1058.6u
xdec3  vss    vreg   vss   vss  sg13_lv_pmos  w=1000u  l=10u  ng=100  ad=190p  as=193p  pd=1038u  ps=1058.6u
xdec4  vss    vreg   vss   vss  sg13_lv_pmos  w=1000u  l=10u  ng=100  ad=190p  as=193p  pd=1038u  ps=1058.6u
xdec5  vss    vreg   vss   vss  sg13_lv_pmos  w=1000u  l=10u  ng=100  ad=190p  as=193p  pd=1038u  ps=1058.6u
xdec6  vss    vreg   vss   vss  sg13_lv_pmos  w=1000u  l=10u  ng=100  ad=190p  as=193p  pd=1038u  ps=1058.6u
xdec7  vss    vreg   vss   vss  sg13_lv_pmos  w=1000u  l=10u  ng=100  ad=190p  as=193p  pd=1038u  ps=1058.6u
xdec8  vss    vreg   vss   vss  sg13_lv_pmos  w=1000u  l=10u  ng=100  ad=190p  as=193p  pd=1038u  ps=1058.6u
xdec9  vss    vreg   vss   vss  sg13_lv_pmos  w=1000u  l=10u  ng=100  ad=190p  as=193p  pd=1038u  ps=1058.6u
xdec10 vss    vreg   vss   vss  sg13_lv_pmos  w=1000u  l=10u  ng=100  ad=190p  as=193p  pd=1038u  ps=1058.6u
xdec11 vss    vreg   vss   vss  sg13_lv_pmos  w=1000u  l=10u  ng=100  ad=190p  as=193p  pd=1038u  ps=1058.6u
xdec12 vss    vreg   vss   vss  sg13_lv_pmos  w=1000u  l=10u  ng=100  ad=190p  as=193p  pd=1038u  ps=1058.6u
xdec13 vss    vreg   vss   vss  sg13_lv_pmos  w=1000u  l=10u  ng=100  ad=190p  as=193p  pd=1038u  ps=1058.6u
xdec14 vss    vreg   vss   vss  sg13_lv_pmos  w=1000u  l=10u  ng=100  ad=190p  as=193p  pd=1038u  ps=1058.6u
xdec15 vss    vreg   vss   vss  sg13_lv_pmos  w=1000u  l=10u  ng=100  ad=190p  as=193p  pd=1038u  ps=1058.6u
xdec16 vss    vreg   vss   vss  sg13_lv_pmos  w=1000u  l=10u  ng=100  ad=190p  as=193p  pd=1038u  ps=1058.6u
xdec17 vss    vreg   vss   vss  sg13_lv_pmos  w=1000u  l=10u  ng=100  ad=190p  as=193p  pd=1038u  ps=1058.6u
xdec18 vss    vreg   vss   vss  sg13_lv_pmos  w=1000u  l=10u  ng=100  ad=190p  as=193p  pd=1038u  ps=1058.6u
xdec19 vss    vreg   vss   vss  sg13_lv_pmos  w=1000u  l=10u  ng=100  ad=190p  as=193p  pd=1038u  ps=1058.6u
xdec20 vss    vreg   vss   vss  sg13_lv_pmos  w=1000u  l=10u  ng=100  ad=190p  as=193p  pd=1038u  ps=1058.6u
xdec21 vss    vreg   vss   vss  sg13_lv_pmos  w=1000u  l=10u  ng=100  ad=190p  as=193p  pd=1038u  ps=1058.6u
xdec22 vss    vreg   vss   vss  sg13_lv_pmos  w=1000u  l=10u  ng=100  ad=190p  as=193p  pd=1038u  ps=1058.6u
xdec23 vss    vreg   vss   vss  sg13_lv_pmos  w=1000u  l=10u  ng=100  ad=190p  as=193p  pd=1038u  ps=1058.6u
xdec24 vss    vreg   vss   vss  sg13_lv_pmos  w=1000u  l=10u  ng=100  ad=190p  as=193p  pd=1038u  ps=1058.6u

.ends soubiq_dec
