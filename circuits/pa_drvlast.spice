* Last driver stage

.subckt pa_drvlast in out vdd pgnd
XMp1 out in vdd vdd sg13_lv_pmos w=352u l=0.13u ng=44   ; two devices a side, each with its own gate resistance
XMp2 out in vdd vdd sg13_lv_pmos w=352u l=0.13u ng=44
XMn1 out in pgnd pgnd sg13_lv_nmos w=200u l=0.13u ng=40
XMn2 out in pgnd pgnd sg13_lv_nmos w=200u l=0.13u ng=40

* local decoupling, 121 pF
* With the 1 nH supply lead it resonates near 460 MHz, below the carrier and
* its harmonics.
Xdec1 vdd pgnd cap_cmim w=90u l=90u
Xdec2 vdd pgnd cap_cmim w=90u l=90u
Xdec3 vdd pgnd cap_cmim w=90u l=90u
Xdec4 vdd pgnd cap_cmim w=90u l=90u
Xdec5 vdd pgnd cap_cmim w=90u l=90u
Xdec6 vdd pgnd cap_cmim w=90u l=90u
Xdec7 vdd pgnd cap_cmim w=90u l=90u
Xdec8 vdd pgnd cap_cmim w=90u l=90u
Xdec9 vdd pgnd cap_cmim w=90u l=90u
Xdec10 vdd pgnd cap_cmim w=90u l=90u
.ends pa_drvlast
