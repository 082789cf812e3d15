* Gate coupling and DC restorer

.subckt pa_gate in gate en vdd pgnd
* coupling, 88 pF, about ten times the switch's gate charge per volt
* Bottom plates face the driver, so their substrate load is driven hard.
Xcc1 gate in cap_cmim w=70u l=70u
Xcc2 gate in cap_cmim w=70u l=70u
Xcc3 gate in cap_cmim w=70u l=70u
Xcc4 gate in cap_cmim w=70u l=70u
Xcc5 gate in cap_cmim w=70u l=70u
Xcc6 gate in cap_cmim w=70u l=70u
Xcc7 gate in cap_cmim w=70u l=70u
Xcc8 gate in cap_cmim w=70u l=70u
Xcc9 gate in cap_cmim w=70u l=70u
Xcc10 gate in cap_cmim w=70u l=70u
Xcc11 gate in cap_cmim w=70u l=70u
Xcc12 gate in cap_cmim w=70u l=70u

* enable inverter
XMenp en_b en vdd vdd sg13_lv_pmos w=2u l=0.13u
XMenn en_b en pgnd pgnd sg13_lv_nmos w=1u l=0.13u

* clamp reference
* The replica's source sits on a divider near 0.2 V, so the reference is one
* clamp threshold above it and follows the threshold over process and
* temperature. The feed resistor is rppd because an rhigh feed starves the
* replica at slow_cold.
XMrefen top en_b vdd vdd sg13_lv_pmos w=4u l=0.13u
Xrtop top ref pgnd rppd w=0.5u l=8.4u   ; 4.5 kohm, a 15 ns time constant with the capacitor below
XMrep ref ref low pgnd sg13_lv_nmos w=8u l=0.13u ng=2
Xra top low pgnd rhigh w=2u l=8u        ; 6 kohm
Xrb low pgnd pgnd rhigh w=2u l=1.2u     ; 0.9 kohm
XMrefoff ref en_b pgnd pgnd sg13_lv_nmos w=1u l=0.13u
Xcref ref pgnd cap_cmim w=45u l=45u     ; 3 pF against the clamp's gate kick

* clamp and weak pull-down
* The follower draws the start-up charge of the coupling capacitor from vdd,
* not from the reference. It lifts only the low level, so with no drive the
* gate rests near 0.35 V with the switch off.
XMclamp vdd ref gate pgnd sg13_lv_nmos w=160u l=0.13u ng=32
Xpd gate pgnd pgnd rhigh w=0.5u l=1.4u  ; 5 kohm, sets the clamp current and with it the restorer's settling

* pull-down while disabled
XMoff gate en_b pgnd pgnd sg13_hv_nmos w=20u l=0.45u ng=4

* estimated wire loads
Xwire_in in pgnd cparasitic c=300f      ; coupling bottom plates and the route from the last stage
Xwire_gate gate pgnd cparasitic c=200f  ; route across the switch array
.ends pa_gate
