* ------------------------------------------------------------------------------
* mim_schematic.sp   MIM area case, 225 um2 of cap_cmim
* ------------------------------------------------------------------------------
.subckt mim_case a b vss
xc1    a   b    cap_cmim  w=10u  l=20u     $ 200 um2
xc2    a   vss  cap_cmim
+ w=5u l=5u
* xc3  a   b    cap_cmim  w=100u l=100u
xm1    a   b    vss  vss  sg13_lv_nmos  w=30u  l=10u  ng=3
xr1    a   b    vss  rhigh  w=0.5u  l=40u
.ends
