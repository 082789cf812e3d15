* Self-biased input stage

.subckt pa_input rf_in en out vdd vss
* termination and coupling
Xterm rf_in vss vss rppd w=20u l=3.6u   ; 50 ohm with its contacts
Xcin x rf_in cap_cmim w=32u l=32u       ; 1.5 pF

* first inverter, self-biased just above its trip point
XMp first pb vdd vdd sg13_lv_pmos w=52u l=0.13u ng=13  ; drives Xcc, the gain stage and the drawn wiring on first from -6 dBm at ss_bcs_cold
XMn first x vss vss sg13_lv_nmos w=24u l=0.13u ng=6
Xfb first fb vss rhigh w=0.5u l=1.5u      ; 5 kohm, so x settles within a few ns as the carrier fades

* class-AB bias of the PMOS
* Its gate follows x through Xcp and rests a quarter of x's level below it,
* so both devices conduct well at the operating point: the pair alone,
* self-biased, carries 0.40 mA at ss and -40 C against 0.12 mA with the gates
* joined. The gain that this adds lets Xup set an offset that ends the last
* on-pulse promptly when the carrier stops, while -6 dBm still switches the
* stage at ss_bcs_cold. While disabled, pb follows x up and the PMOS is off.
Xcp x pb cap_cmim w=20u l=20u           ; 0.6 pF, several times the PMOS gate
Xrs x pb vss rhigh w=0.5u l=7.25u       ; 20 kohm, a small load on x against the offset
Xrk pb vss vss rhigh w=0.5u l=22.6u     ; 60 kohm, the same rhigh as Xrs, so the shift rests on their ratio

* offset of the self-bias
* A current from vdd into fb holds x above the trip point by the ratio of Xfb
* to Xup times the voltage across Xup, so the output rests low. When the
* carrier stops at any phase, first falls at once and the chain ends with the
* switch off. The offset sits on fb, behind the feedback switch, so it rests
* on the ratio of like resistors and not on the switch's resistance.
Xup vdd fb vss rhigh w=0.5u l=1.2u        ; 4 kohm, enough offset to end the last on-pulse at -6 dBm at slow_cold

* feedback switch
* Both devices pass a mid-rail level with little overdrive. At 1 um the pair
* reached 68 kohm at slow_cold, more than the feedback resistor itself.
XMfbn fb en x vss sg13_lv_nmos w=4u l=0.13u
XMfbp fb en_b x vdd sg13_lv_pmos w=4u l=0.13u

* hold x high and y low while disabled
* Both outputs then rest in the switch-off state. After enable x falls to its
* offset above the trip point, so a burst that ends before the bias has
* settled still leaves first low.
XMenp en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u
XMenn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u
XMoff x en vdd vdd sg13_lv_pmos w=2u l=0.13u

* gain stage, AC-coupled and self-biased like the first
* It squares up even -6 dBm of drive at slow_cold, and it stays on vss, so the
* pgnd bounce of the switch and the driver reaches the chain only after this
* gain. Xpd draws a current out of y, so the output rests 0.12 to 0.22 V above
* the first driver stage's trip point and the idle chain rests at the rails.
* The offset cannot be larger. At -6 dBm and ss_bcs_cold y swings about
* 0.2 V each way, and at 11 kohm the stage skipped cycles there.
Xcc y first cap_cmim w=20u l=20u        ; 0.6 pF, four times the gain stage's input
XMp2 out y vdd vdd sg13_lv_pmos w=36u l=0.13u ng=9
XMn2 out y vss vss sg13_lv_nmos w=16u l=0.13u ng=4
Xfb2 out fb2 vss rhigh w=0.5u l=1.5u    ; 5 kohm
Xpd y vss vss rhigh w=0.5u l=10u        ; 27 kohm, the same rhigh as Xfb2, so the offset rests on their ratio
XMfbn2 fb2 en y vss sg13_lv_nmos w=4u l=0.13u
XMfbp2 fb2 en_b y vdd sg13_lv_pmos w=4u l=0.13u
XMoff2 y en_b vss vss sg13_lv_nmos w=2u l=0.13u
.ends pa_input
