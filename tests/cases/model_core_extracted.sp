* model_core_extracted.sp   hand-written core netlist in the extractor's layout
.subckt soubiq_core vreg vrep vss vin1 vin2a vin2b vin3 vo vcm
X0 vcm vcm vss vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=40u
X1 u1 vss cap_cmim l=40.55u w=40.55u
X4 vrep vcm vcm vrep sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=20u
X5 u1 v2b vss vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=40u
X9 vreg v2b u1 vreg sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=20u
Cw0 u1 v2 4.99667e-15
Cw9 u1 vss 33.98f
.ends soubiq_core
