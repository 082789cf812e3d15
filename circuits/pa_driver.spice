* Tapered driver with its drive sense

.subckt pa_driver in out hold vdd pgnd
* first stage
* Its trip point sits 0.12 to 0.22 V below the rest level of the input
* stage's gain stage, so a chain with no drive rests at the rails. With
* matched levels an idle chain sits at mid-rail and oscillates through the
* supply and ground leads. The header opens and XMn1h pulls mid low while
* hold is high, so the last stage's output rests low and the switch off.
XMp1 mid in p1 vdd sg13_lv_pmos w=44u l=0.13u ng=11        ; 40 um plus a tenth for the header in series
XMp1h p1 hold vdd vdd sg13_lv_pmos w=320u l=0.13u ng=40    ; eight times XMp1, full overdrive, about a tenth of its resistance
XMn1 mid in pgnd pgnd sg13_lv_nmos w=24u l=0.13u ng=6     ; trip point up by about 20 mV, which gives back the gate duty that the input stage's offsets take
XMn1h mid hold pgnd pgnd sg13_lv_nmos w=8u l=0.13u ng=2    ; holds mid against nothing once the header is open

* second stage
XMp2 out mid vdd vdd sg13_lv_pmos w=224u l=0.13u ng=28   ; P to N ratio sets the gate duty cycle near 50 %
XMn2 out mid pgnd pgnd sg13_lv_nmos w=192u l=0.13u ng=24

* drive sense
* A small copy of the first stage follows the drive ahead of the hold. Each
* half-cycle of the copy's output charges one RC timer and resets the other,
* so either timer trips when its half-cycle outlasts 0.8 ns at fast_cold to
* 1.2 ns at slow_cold, 1.5 to 2.3 carrier periods: with no carrier, after the
* carrier stops, and while the chain toggles at the 400 MHz of the supply
* lead's resonance. The copy trips lower than the first stage, so a
* chain that hovers near the first stage's trip point at the end of a fading
* carrier reads as one long half-cycle. A trip sets hold at once. hold
* falls only after the trips have stopped for about 3 ns, so a chain toggling
* slower than the carrier keeps it set.
XMps sense in vdd vdd sg13_lv_pmos w=3u l=0.13u
XMns sense in pgnd pgnd sg13_lv_nmos w=6u l=0.13u ng=2    ; trips 40 to 80 mV below the first stage
XMsbp sense_b sense vdd vdd sg13_lv_pmos w=2u l=0.13u
XMsbn sense_b sense pgnd pgnd sg13_lv_nmos w=1u l=0.13u

* high timer, charged while the copy's output is high
XMtap ta_s sense_b vdd vdd sg13_lv_pmos w=1u l=0.13u
Xrta ta_s ta pgnd rppd w=0.5u l=25u       ; 13 kohm, trips after three carrier half-cycles at fast_cold
XMtan ta sense_b pgnd pgnd sg13_lv_nmos w=2u l=0.13u
Xcta ta pgnd cap_cmim w=4u l=4u           ; 24 fF, a MIM so the time rests on rppd and MIM alone

* low timer, charged while the copy's output is low
XMtbp tb_s sense vdd vdd sg13_lv_pmos w=1u l=0.13u
Xrtb tb_s tb pgnd rppd w=0.5u l=25u
XMtbn tb sense pgnd pgnd sg13_lv_nmos w=2u l=0.13u
Xctb tb pgnd cap_cmim w=4u l=4u

* trip, low while either timer is past the NMOS threshold
XMa1 a1 ta vdd vdd sg13_lv_pmos w=2u l=0.13u
XMa2 trip_b tb a1 vdd sg13_lv_pmos w=2u l=0.13u
XMan1 trip_b ta pgnd pgnd sg13_lv_nmos w=2u l=0.13u
XMan2 trip_b tb pgnd pgnd sg13_lv_nmos w=1u l=0.13u

* held state, set by a trip, released through Xrh
XMhs h trip_b vdd vdd sg13_lv_pmos w=2u l=0.13u
Xrh h pgnd pgnd rhigh w=0.5u l=30u        ; 82 kohm, with Xch and the inverter's gate about 3 ns to release
Xch h pgnd cap_cmim w=4.5u l=4.5u         ; 30 fF
XMhip h_b h vdd vdd sg13_lv_pmos w=1u l=0.13u
XMhin h_b h pgnd pgnd sg13_lv_nmos w=0.5u l=0.13u

* hold while tripped or held
XMc1 b1 trip_b vdd vdd sg13_lv_pmos w=3u l=0.13u
XMc2 b1 h_b vdd vdd sg13_lv_pmos w=3u l=0.13u
XMc3 b1 trip_b c1 pgnd sg13_lv_nmos w=2u l=0.13u
XMc4 c1 h_b pgnd pgnd sg13_lv_nmos w=2u l=0.13u
XMi2p b2 b1 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
XMi2n b2 b1 pgnd pgnd sg13_lv_nmos w=5u l=0.13u
XMi3p hold b2 vdd vdd sg13_lv_pmos w=36u l=0.13u ng=9      ; drives the header and pa_gate's pull-down
XMi3n hold b2 pgnd pgnd sg13_lv_nmos w=18u l=0.13u ng=4
.ends pa_driver
