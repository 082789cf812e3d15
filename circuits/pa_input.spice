* Self-biased input stage

.subckt pa_input rf_in en out vdd vss
* termination and coupling
Xterm rf_in vss vss rppd w=20u l=3.6u   ; 50 ohm with its contacts
Xcin x rf_in cap_cmim w=32u l=32u       ; 1.5 pF

* inverter biased at its trip point
XMp out x vdd vdd sg13_lv_pmos w=36u l=0.13u ng=9
XMn out x vss vss sg13_lv_nmos w=16u l=0.13u ng=4   ; sized for the output pole, not the load, to hold 70 deg of loop margin at slow_cold
Xfb out fb vss rhigh w=0.5u l=6u        ; 20 kohm

* feedback switch
* Both devices pass a mid-rail level with little overdrive. At 1 um the pair
* reached 68 kohm at slow_cold, more than the feedback resistor itself.
XMfbn fb en x vss sg13_lv_nmos w=4u l=0.13u
XMfbp fb en_b x vdd sg13_lv_pmos w=4u l=0.13u

* hold the input low while disabled
* The output then rests high and the feedback path carries no current. After
* enable the input charges up to the trip point from below, so the chain does
* not toggle before the drive arrives.
XMenp en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u
XMenn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u
XMoff x en_b vss vss sg13_lv_nmos w=2u l=0.13u
.ends pa_input
