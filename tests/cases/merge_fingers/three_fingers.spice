* pair, extracted by Magic
.subckt pair VDDA VSS INP OUT TAIL
X0 OUT INP TAIL VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=2u l=0.25u pre_layout=0
X1 TAIL INP OUT VSS sg13_lv_nmos ad=3p pd=12u as=0 ps=0 w=2u l=0.25u pre_layout=0
X2 OUT INP TAIL VSS sg13_lv_nmos ad=0 pd=0 as=5p ps=20u w=2u l=0.25u pre_layout=0
X3 OUT INP TAIL VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X4 VDDA OUT OUT VDDA sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=3u l=0.13u pre_layout=0
Cw0 OUT VSS 1.5e-15
.ends pair
