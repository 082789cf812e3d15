* Last driver stage of the high-power mode

* pa_drvlast scaled by 1.5 for the 4.0 mm lower device of pa_switch_casc.
.subckt pa_drvlast_hp in out vdd pgnd
XMp1 out in vdd vdd sg13_lv_pmos w=352u l=0.13u ng=44   ; three devices a side, each with its own gate resistance
XMp2 out in vdd vdd sg13_lv_pmos w=352u l=0.13u ng=44
XMp3 out in vdd vdd sg13_lv_pmos w=352u l=0.13u ng=44
XMn1 out in pgnd pgnd sg13_lv_nmos w=176u l=0.13u ng=44   ; narrow against the PMOS, so the gate's duty cycle comes near 50 %
XMn2 out in pgnd pgnd sg13_lv_nmos w=176u l=0.13u ng=44
XMn3 out in pgnd pgnd sg13_lv_nmos w=176u l=0.13u ng=44

* local decoupling to pgnd, lv NMOS in inversion
Xdec1 pgnd vdd pgnd pgnd sg13_lv_nmos w=2000u l=1u ng=200   ; 25 pF a device in 10 um fingers
Xdec2 pgnd vdd pgnd pgnd sg13_lv_nmos w=2000u l=1u ng=200
Xdec3 pgnd vdd pgnd pgnd sg13_lv_nmos w=2000u l=1u ng=200
Xdec4 pgnd vdd pgnd pgnd sg13_lv_nmos w=2000u l=1u ng=200
Xdec5 pgnd vdd pgnd pgnd sg13_lv_nmos w=2000u l=1u ng=200
Xdec6 pgnd vdd pgnd pgnd sg13_lv_nmos w=2000u l=1u ng=200
Xdec7 pgnd vdd pgnd pgnd sg13_lv_nmos w=2000u l=1u ng=200
.ends pa_drvlast_hp
