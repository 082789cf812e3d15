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

* drive sense
* Every high half-cycle of the drive discharges idle. While the last stage
* rests low, as it does with no drive and while disabled, idle rises to vdd and
* turns the reference off, so the gate rests at pgnd and the switch draws only
* its off-state leakage. The reference then starts only when the drive
* arrives, which lengthens start-up by about 20 ns at slow_cold.
XMdet idle in pgnd pgnd sg13_lv_nmos w=2u l=0.13u
Xpu vdd idle pgnd rhigh w=0.5u l=34u      ; 110 kohm, idle creeps up by less than 20 mV a carrier cycle
Xcidle idle pgnd cap_cmim w=10u l=10u     ; 0.15 pF
XMidlen idle en vdd vdd sg13_lv_pmos w=1u l=0.13u

* clamp reference
* The replica is the switch's hv device in weak inversion, with its gate on a
* tap of a divider across it, so the reference stands at 1.222 times its
* gate-source voltage. The clamp takes one lv threshold off that, so the gate's
* low level follows the hv threshold against the lv one. It sits highest at
* slow and hot, where the switch's r_on limits the output, and lowest at fast
* and hot, where the high level comes closest to the clamp's 1.5 V limit. Every
* resistor here and in the pull-down is rppd, so the levels rest on ratios and
* the absolute sheet resistance only moves the currents.
XMrefen top idle vdd vdd sg13_lv_pmos w=8u l=0.13u
Xrtop top ref pgnd rppd w=0.5u l=8.4u     ; 4.4 kohm, a 15 ns time constant with the capacitor and the replica's gate
XMrep ref tap pgnd pgnd sg13_hv_nmos w=160u l=0.45u ng=16   ; 0.3 to 0.5 uA/um, deep enough for the hv threshold to dominate
Xra ref tap pgnd rppd w=0.5u l=13u        ; 6.7 kohm
Xrb tap pgnd pgnd rppd w=0.5u l=59u       ; 30 kohm, with the resistor above the 1.222 ratio
XMrefoff ref idle pgnd pgnd sg13_lv_nmos w=1u l=0.13u
Xcref ref pgnd cap_cmim w=45u l=45u       ; 3 pF against the clamp's gate kick

* clamp and weak pull-down
* The follower draws the start-up charge of the coupling capacitor from vdd,
* not from the reference. The pull-down returns to pgnd, not to the last
* stage's output, so that a drive resting high cannot turn the switch on.
XMclamp vdd ref gate pgnd sg13_lv_nmos w=160u l=0.13u ng=32
Xpd gate pgnd pgnd rppd w=0.5u l=4.7u     ; 2.5 kohm, rppd so that the clamp's current tracks the replica's over the res corners;
*                                            its 0.3 mA sets the low level's settling near 18 ns with the coupling capacitor

* pull-down while disabled
XMoff gate en_b pgnd pgnd sg13_hv_nmos w=20u l=0.45u ng=4

* estimated wire loads
Xwire_in in pgnd cparasitic c=300f      ; coupling bottom plates and the route from the last stage
Xwire_gate gate pgnd cparasitic c=200f  ; route across the switch array
.ends pa_gate
