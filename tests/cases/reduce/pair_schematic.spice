* Pair for the finger merge

.subckt pair a ha b hb vss
XMa a a ha vss sg13_lv_nmos w=16u l=0.4u ng=2
XMb b b hb vss sg13_lv_nmos w=16u l=0.4u ng=2
XCx a vss cap_cmim w=10u l=10u
.ends pair
