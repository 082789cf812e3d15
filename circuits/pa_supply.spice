* Quiet supply for the vss blocks

.subckt pa_supply vdd vdd_quiet vss
* series resistor
* The input stage and the detector draw about 1.3 mA, so the drop is near
* 15 mV. With the decoupling below the corner is near 300 MHz, which keeps
* the pgnd bounce that vdd follows off vdd_quiet - vss.
Xfilt vdd vdd_quiet vss rsil w=4u l=6u      ; 10.5 ohm

* decoupling to vss, lv NMOS in inversion
Xdec1 vss vdd_quiet vss vss sg13_lv_nmos w=2000u l=1u ng=200   ; 25 pF a device in 10 um fingers
Xdec2 vss vdd_quiet vss vss sg13_lv_nmos w=2000u l=1u ng=200
.ends pa_supply
