* model_core_schematic.sp   hand-written core netlist in the schematic's layout
.subckt soubiq_inv in out vreg vss
xmn1 out in n1  vss sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmn2 n1  in n2  vss sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmn3 n3  in n2  vss sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u   $ drain and source swapped
xmn4 n3  in vss vss sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmp1 out in p1  vreg sg13_lv_pmos w=1u l=10u ng=1
+ ad=0.3p as=0.3p pd=2.6u ps=2.6u   $ continued on a second line
xmp2 p1  in vreg vreg sg13_lv_pmos w=1u l=10u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
.ends soubiq_inv

.subckt soubiq_core vreg vrep vss vin1 vin2a vin2b vin3 vo vcm trim4 trim3 trim2 trim1 trim0
xint1  v2b  u1   vreg vss soubiq_inv
xdamp  v2   v2   vreg vss soubiq_inv
xrep   vcm  vcm  vrep vss soubiq_inv
xc1a   u1   vss  cap_cmim w=40.55u l=40.55u
xc2a   v2   vss  cap_cmim w=38.75u l=38.75u
* one bank bit on each node: trim4 switches b1, trim0 switches b2
xb1    u1   b1   cap_cmim w=10u l=10u
xs1    b1   trim4 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
xb2    v2   b2   cap_cmim w=10u l=10u
xs2    vss  trim0 b2 vss sg13_hv_nmos w=0.3u l=0.45u ng=1
cp2    b2   vss  10f
.ends soubiq_core
