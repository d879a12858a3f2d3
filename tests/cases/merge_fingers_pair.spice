* pair, extracted by Magic
.subckt pair d g s b
X0 d g s b sg13_lv_pmos ad=1p pd=3u as=2p ps=4u w=5u l=1u pre_layout=0
X1 s g d b sg13_lv_pmos ad=2p pd=4u as=1p ps=3u w=5u l=1u pre_layout=0
X2 d g s b sg13_lv_pmos ad=1p pd=3u as=2p ps=4u w=5u l=1u pre_layout=0
X3 d g s b sg13_lv_pmos ad=1p pd=3u as=2p ps=4u w=5u l=2u pre_layout=0
X4 d g s b sg13_lv_pmos ad=1p pd=3u as=2p ps=4u w=2u l=1u pre_layout=0
X5 d g s b sg13_lv_nmos ad=1p pd=3u as=2p ps=4u w=5u l=1u pre_layout=0
Cw0 d s 1.5e-15
Cw1 g b 2e-15
.ends pair
