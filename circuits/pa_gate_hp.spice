* Gate coupling and DC restorer of the high-power mode

.subckt pa_gate_hp in gate en hold vdd pgnd
* pa_gate scaled by 1.5 for the 4.0 mm lower device of pa_switch_casc. The
* lower device sees only the middle node, so the 0.35 V low level that the
* base switch needs against its gate-drain rating is kept for the same
* reference and levels, not for stress.

* coupling, 44 pF, about three times the lower device's gate charge per volt
* Bottom plates face the driver, so their substrate load is driven hard.
Xcc1 gate in cap_cmim w=70u l=70u
Xcc2 gate in cap_cmim w=70u l=70u
Xcc3 gate in cap_cmim w=70u l=70u
Xcc4 gate in cap_cmim w=70u l=70u
Xcc5 gate in cap_cmim w=70u l=70u
Xcc6 gate in cap_cmim w=70u l=70u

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
* rests at pgnd whenever the carrier is missing.
XMrefen top hold vdd vdd sg13_lv_pmos w=8u l=0.13u
Xrtop top ref pgnd rppd w=0.5u l=4.2u     ; 2.2 kohm, the reference settles about 15 ns after the drive arrives
XMrep ref tap pgnd pgnd sg13_hv_nmos w=160u l=0.45u ng=16   ; 0.6 to 1 uA/um, deep enough for the hv threshold to dominate
Xra ref tap pgnd rppd w=0.5u l=28u        ; 14.4 kohm
Xrb tap pgnd pgnd rppd w=0.5u l=59u       ; 30 kohm, with the resistor above the 1.48 ratio
XMrefoff ref hold pgnd pgnd sg13_lv_nmos w=8u l=0.13u ng=2
Xcref ref pgnd cap_cmim w=32u l=32u       ; 1.5 pF against the clamp's gate kick

* clamp and weak pull-down
* The follower draws the start-up charge of the coupling capacitor from vdd,
* not from the reference. The pull-down returns to pgnd, not to the last
* stage's output, so that a drive resting high cannot turn the switch on.
XMclamp vdd ref gate pgnd sg13_lv_nmos w=240u l=0.13u ng=48
Xpd gate pgnd pgnd rppd w=0.75u l=4.7u     ; 1.7 kohm, 1.5 times the base mode's current for 1.5 times the coupling capacitor

* pull-downs while disabled and while held
XMoff gate en_b pgnd pgnd sg13_hv_nmos w=30u l=0.45u ng=6
XMhold gate hold pgnd pgnd sg13_lv_nmos w=120u l=0.13u ng=24   ; 1.5 times pa_gate's for 1.5 times the coupling
.ends pa_gate_hp
