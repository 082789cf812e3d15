* Tapered driver

.subckt pa_driver in out vdd pgnd
* first stage
* Its trip point sits below the rest level of the input stage's gain stage, so
* a chain with no drive rests at the rails. The offset is about 0.1 V from the
* gain stage's own pull-down plus 10 to 35 mV of trip points. With matched
* levels an idle chain sits at mid-rail and oscillates through the supply and
* ground leads.
XMp1 mid in vdd vdd sg13_lv_pmos w=40u l=0.13u ng=10
XMn1 mid in pgnd pgnd sg13_lv_nmos w=36u l=0.13u ng=9

* second stage
XMp2 out mid vdd vdd sg13_lv_pmos w=224u l=0.13u ng=28   ; P to N ratio sets the gate duty cycle near 50 %
XMn2 out mid pgnd pgnd sg13_lv_nmos w=192u l=0.13u ng=24
.ends pa_driver
