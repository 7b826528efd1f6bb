* three fingers of one size, one of them drawn source first, a dummy and a finger with no source area
.subckt cell a b g vss
X1 a g b vss sg13_lv_nmos ad=0.2p pd=1.2u as=0.4p ps=2.4u w=1u l=0.13u pre_layout=0
X2 b g a vss sg13_lv_nmos ad=0.6p pd=3.6u as=0.2p ps=1.2u w=1u l=0.13u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=0.1p pd=0.6u as=0.3p ps=1.8u w=1u l=0.13u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=0.1p pd=0.6u as=0.1p ps=0.6u w=1u l=0.13u pre_layout=0
X5 a g b vss sg13_lv_nmos ad=0.1p pd=0.6u as=0 ps=0 w=1u l=0.13u pre_layout=0
X6 a g b vss sg13_lv_nmos ad=0.1p pd=0.6u as=0.3p ps=1.8u w=2u l=0.13u pre_layout=0
X7 a vss cap_cmim l=14u w=14u
C1 a b 1f
.ends cell
