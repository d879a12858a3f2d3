* bank, extracted by Magic
.subckt bank vreg vss
X0 vss vreg vss vss sg13_lv_pmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=10u pre_layout=0
X1 vss vreg vss vss sg13_lv_pmos ad=1.9p pd=10.38u as=0 ps=0 w=1O.u l=10u pre_layout=0
Cw0 vreg vss 2.7e-11
.ends bank
