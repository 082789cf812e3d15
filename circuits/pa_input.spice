* Self-biased input stage

.subckt pa_input rf_in en out vdd vss
* termination and coupling
Xterm rf_in vss vss rppd w=20u l=3.6u
Xcin x rf_in cap_cmim w=32u l=32u

* inverter biased at its trip point
XMp out x vdd vdd sg13_lv_pmos w=36u l=0.13u ng=9
XMn out x vss vss sg13_lv_nmos w=16u l=0.13u ng=4
Xfb out fb vss rhigh w=0.5u l=6u

* feedback switch
XMfbn fb en x vss sg13_lv_nmos w=4u l=0.13u
XMfbp fb en_b x vdd sg13_lv_pmos w=4u l=0.13u

* disable, input held low so the output rests high
XMenp en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u
XMenn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u
XMoff x en_b vss vss sg13_lv_nmos w=2u l=0.13u
.ends pa_input
