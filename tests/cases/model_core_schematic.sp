* model_core_schematic.sp   hand-written core netlist in the schematic's layout
.subckt soubiq_inv in out vreg vss
xmn out in vss vss sg13_lv_nmos w=0.5u l=40u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmp out in vreg vreg sg13_lv_pmos w=1u l=20u ng=1
+ ad=0.3p as=0.3p pd=2.6u ps=2.6u   $ continued on a second line
.ends soubiq_inv

.subckt soubiq_core vreg vrep vss vin1 vin2a vin2b vin3 vo vcm
xint1  v2b  u1   vreg vss soubiq_inv
xdamp  v2   v2   vreg vss soubiq_inv
xrep   vcm  vcm  vrep vss soubiq_inv
xc1a   u1   vss  cap_cmim w=40.55u l=40.55u
xc2a   v2   vss  cap_cmim w=38.75u l=38.75u
.ends soubiq_core
