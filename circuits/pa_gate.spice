* Gate coupling and DC restorer

.subckt pa_gate in gate en hold vdd pgnd
* coupling, 29 pF, about three times the switch's gate charge per volt
* The divider with the gate takes about 0.12 V off the drive swing, so the
* high level stays under the clamp's 1.5 V while the low level stands near
* 0.35 V. Bottom plates face the driver, so their substrate load is driven
* hard.
Xcc1 gate in cap_cmim w=70u l=70u
Xcc2 gate in cap_cmim w=70u l=70u
Xcc3 gate in cap_cmim w=70u l=70u
Xcc4 gate in cap_cmim w=70u l=70u

* enable inverter
XMenp en_b en vdd vdd sg13_lv_pmos w=2u l=0.13u
XMenn en_b en pgnd pgnd sg13_lv_nmos w=1u l=0.13u

* clamp reference
* The replica is the switch's hv device in weak inversion, with its gate on a
* tap of a divider across it, so the reference stands at 1.48 times its
* gate-source voltage. The clamp takes one lv threshold off that, so the gate's
* low level follows the hv threshold against the lv one. The low level stands
* 0.35 to 0.4 V above pgnd, where the switch is still off at every corner,
* because the gate-drain voltage at the drain's peak is the switch's tightest
* rating into a mismatched load. Every resistor here and in the pull-down is
* rppd, so the levels rest on ratios and the absolute sheet resistance only
* moves the currents.
* hold from the driver's drive sense turns the reference off, so the gate
* rests at pgnd whenever the carrier is missing and the switch draws only its
* off-state leakage. The reference then starts only when the drive arrives,
* which lengthens start-up by about 15 ns at slow_cold.
XMrefen top hold vdd vdd sg13_lv_pmos w=8u l=0.13u
Xrtop top ref pgnd rppd w=0.5u l=4.2u     ; 2.2 kohm, the reference settles about 15 ns after the drive arrives
XMrep ref tap pgnd pgnd sg13_hv_nmos w=160u l=0.45u ng=16   ; 0.6 to 1 uA/um, deep enough for the hv threshold to dominate
Xra ref tap pgnd rppd w=0.5u l=28u        ; 14.4 kohm
Xrb tap pgnd pgnd rppd w=0.5u l=59u       ; 30 kohm, with the resistor above the 1.48 ratio
XMrefoff ref hold pgnd pgnd sg13_lv_nmos w=8u l=0.13u ng=2   ; empties Xcref in about 1 ns, so the clamp lets go of the gate
Xcref ref pgnd cap_cmim w=32u l=32u       ; 1.5 pF against the clamp's gate kick

* clamp and weak pull-down
* The follower draws the start-up charge of the coupling capacitor from vdd,
* not from the reference. The pull-down returns to pgnd, not to the last
* stage's output, so that a drive resting high cannot turn the switch on.
XMclamp vdd ref gate pgnd sg13_lv_nmos w=160u l=0.13u ng=32
Xpd gate pgnd pgnd rppd w=0.5u l=4.7u     ; 2.5 kohm, rppd so that the clamp's current tracks the replica's over the res corners;
*                                            its 0.3 mA sets the low level's settling near 6 ns with the coupling capacitor

* pull-downs while disabled and while held
XMoff gate en_b pgnd pgnd sg13_hv_nmos w=20u l=0.45u ng=4
XMhold gate hold pgnd pgnd sg13_lv_nmos w=80u l=0.13u ng=16   ; takes the gate from its low level to pgnd in about 1 ns
.ends pa_gate
