* Tapered driver

.subckt pa_driver in out vdd vss
* first stage
XMp1 mid in vdd vdd sg13_lv_pmos w=40u l=0.13u ng=10
XMn1 mid in vss vss sg13_lv_nmos w=36u l=0.13u ng=9   ; wide N lowers the trip so an idle chain rests at the rails

* second stage
XMp2 out mid vdd vdd sg13_lv_pmos w=168u l=0.13u ng=28
XMn2 out mid vss vss sg13_lv_nmos w=96u l=0.13u ng=16
.ends pa_driver
