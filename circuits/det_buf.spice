* Detector output followers

.subckt det_buf ha hb en det_p det_n vdd vss
* enable inverter
XMinvp en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u
XMinvn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u

* followers
XMfp vdd ha det_p vss sg13_lv_nmos w=30u l=1u ng=4
XMfn vdd hb det_n vss sg13_lv_nmos w=30u l=1u ng=4

* load current
XMref_en ref_top en_b vdd vdd sg13_lv_pmos w=1u l=0.13u
XRref ref_top ref vss rhigh w=0.5u l=17u
XMref ref ref vss vss sg13_lv_nmos w=16u l=2u ng=2
XMoff ref en_b vss vss sg13_lv_nmos w=0.5u l=0.13u
XMlp det_p ref vss vss sg13_lv_nmos w=64u l=2u ng=8
XMln det_n ref vss vss sg13_lv_nmos w=64u l=2u ng=8
.ends det_buf
