* pair, extracted by Magic
.subckt pair a ha b hb vss
X0 ha a a vss sg13_lv_nmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=0.4u pre_layout=0
X1 hb b b vss sg13_lv_nmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=0.4u pre_layout=0
X2 a a ha vss sg13_lv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8x l=0.4u pre_layout=0
X3 b b hb vss sg13_lv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.4u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=1.52p pd=8.38u as=0 ps=0 w=8u l=0.4u pre_layout=0
X5 a vss cap_cmim w=10u l=10u
Cw0 a ha 7.27e-15
Cw1 b hb 7.27e-15
.ends
