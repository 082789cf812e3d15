* Cascode gate bias of the high-power mode

* A cross-coupled voltage doubler, clocked by the last driver stage, lifts
* the bias to about twice vdd, above both supplies, as soon as the drive
* arrives and before the drain swings fully. With no drive the bias rests
* near vdd; while disabled the doubler's supply is off and the bias is held
* at pgnd. Every lv device sees at most vdd across any two terminals.
.subckt pa_casc_bias en in vdd bias pgnd
* enable inverter
XMenp en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u
XMenn en_b en pgnd pgnd sg13_lv_nmos w=0.5u l=0.13u

* doubler supply, off while disabled
* With the supply off the pump nodes fall to pgnd, so the output devices'
* junctions to their n-well cannot conduct from vdd into the held bias.
XMsup vp en_b vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4
XMsupoff vp en_b pgnd pgnd sg13_lv_nmos w=1u l=0.13u

* complementary clock from the last stage's output
XMcp inb in vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4
XMcn inb in pgnd pgnd sg13_lv_nmos w=12u l=0.13u ng=2

* pump capacitors
Xcp1 y1 in cap_cmim w=30u l=30u          ; 1.3 pF
Xcp2 y2 inb cap_cmim w=30u l=30u         ; 1.3 pF

* cross-coupled NMOS: each node recharges to vp while its clock is low
* They sit in an isolated p-well on vp, so no terminal is more than vdd from
* their body and the threshold carries no body effect.
XMn1 y1 y2 vp pw sg13_lv_nmos w=20u l=0.13u ng=4
XMn2 y2 y1 vp pw sg13_lv_nmos w=20u l=0.13u ng=4
XMpre1 vp vp y1 pw sg13_lv_nmos w=1u l=0.13u   ; precharge: with both nodes low the pair would stay off
XMpre2 vp vp y2 pw sg13_lv_nmos w=1u l=0.13u
Xiso pw bias pgnd isolbox w=20u l=20u    ; deep n-well on the bias, the highest node

* cross-coupled PMOS: each node passes to the bias while its clock is high
XMp1 y1 y2 bias bias sg13_lv_pmos w=20u l=0.13u ng=4
XMp2 y2 y1 bias bias sg13_lv_pmos w=20u l=0.13u ng=4

* hold capacitor
Xcb bias pgnd cap_cmim w=20u l=20u       ; 0.6 pF

* pull-down while disabled, thick oxide against the pumped bias
XMoff bias en_b pgnd pgnd sg13_hv_nmos w=2u l=0.45u
.ends pa_casc_bias
