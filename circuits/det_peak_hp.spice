* Detector divider, bias and hold of the high-power mode

.subckt det_peak_hp rf_out en a b ha hb vdd vss
* enable inverter
XMinvp en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u
XMinvn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u

* input divider
XC1 rf_out a cap_cmim w=14u l=14u   ; equal to C2, so the steps of 0.8 to 1.6 V read 0.28 to 0.64 V at tt, inside the pair's range
XC2 a vss cap_cmim w=14u l=14u

* replica input load
XC1r b vss cap_cmim w=14u l=14u   ; same load as a
XC2r b vss cap_cmim w=14u l=14u

* bias of a and b
XMbias bias_top en_b vdd vdd sg13_lv_pmos w=4u l=0.13u
XRtop bias_top bias vss rppd w=2u l=14u   ; carries only the rectifier currents, so bias sits near vdd - 0.17 V
XMbias_off bias en_b vss vss sg13_lv_nmos w=0.5u l=0.13u
XCbias bias vss cap_cmim w=50u l=50u
XRa bias a vss rppd w=2u l=23u   ; R_a (C1 + C2 + C_h) near 2 ns
XRb1 bias b vss rppd w=2u l=23u   ; four units carry the replica's four times larger current at the same drop
XRb2 bias b vss rppd w=2u l=23u
XRb3 bias b vss rppd w=2u l=23u
XRb4 bias b vss rppd w=2u l=23u

* hold capacitors
XCha ha vss cap_cmim w=7u l=7u
XChb hb vss cap_cmim w=7u l=7u

* rectifier bias current
XMref_en ref_top en_b vdd vdd sg13_lv_pmos w=1u l=0.13u
XRref ref_top ref vss rhigh w=0.5u l=15u
XMref ref ref vss vss sg13_lv_nmos w=4u l=8u
XMoff ref en_b vss vss sg13_lv_nmos w=0.5u l=0.13u
XMsa ha ref vss vss sg13_lv_nmos w=4u l=8u
XMsb hb ref vss vss sg13_lv_nmos w=16u l=8u ng=4   ; replica at four times the current cancels most of the rectifier's loss and its drift

* wire loads
XCwa a vss cparasitic c=10f
XCwb b vss cparasitic c=10f
XCwha ha vss cparasitic c=10f
XCwhb hb vss cparasitic c=10f
.ends det_peak_hp
