* pair, extracted by Magic
.subckt pair d g s b
X0 d g s b sg13_lv_pmos w=10u l=1u ng=2 ad=2p as=4p pd=6u ps=8u pre_layout=0
X2 d g s b sg13_lv_pmos w=5u l=1u ng=1 ad=1p as=2p pd=3u ps=4u pre_layout=0
X3 d g s b sg13_lv_pmos w=5u l=2u ng=1 ad=1p as=2p pd=3u ps=4u pre_layout=0
X4 d g s b sg13_lv_pmos w=2u l=1u ng=1 ad=1p as=2p pd=3u ps=4u pre_layout=0
X5 d g s b sg13_lv_nmos w=5u l=1u ng=1 ad=1p as=2p pd=3u ps=4u pre_layout=0
Cw0 d s 1.5e-15
Cw1 g b 2e-15
.ends pair
