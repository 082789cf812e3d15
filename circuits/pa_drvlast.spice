* Last driver stage

.subckt pa_drvlast in out vdd pgnd
XMp1 out in vdd vdd sg13_lv_pmos w=352u l=0.13u ng=44   ; two devices a side, each with its own gate resistance
XMp2 out in vdd vdd sg13_lv_pmos w=352u l=0.13u ng=44
XMn1 out in pgnd pgnd sg13_lv_nmos w=176u l=0.13u ng=44   ; narrow against the PMOS, so the gate's duty cycle comes near 50 %
XMn2 out in pgnd pgnd sg13_lv_nmos w=176u l=0.13u ng=44

* local decoupling to pgnd, lv NMOS in inversion
* About 125 pF. With the 1 nH supply lead it resonates near 450 MHz, below
* the carrier and its harmonics.
Xdec1 pgnd vdd pgnd pgnd sg13_lv_nmos w=2000u l=1u ng=200   ; 25 pF a device in 10 um fingers, 1 um keeps the channel's series resistance small at the carrier
Xdec2 pgnd vdd pgnd pgnd sg13_lv_nmos w=2000u l=1u ng=200
Xdec3 pgnd vdd pgnd pgnd sg13_lv_nmos w=2000u l=1u ng=200
Xdec4 pgnd vdd pgnd pgnd sg13_lv_nmos w=2000u l=1u ng=200
Xdec5 pgnd vdd pgnd pgnd sg13_lv_nmos w=2000u l=1u ng=200
.ends pa_drvlast
