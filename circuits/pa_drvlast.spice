* Last driver stage

.subckt pa_drvlast in out vdd pgnd
XMp out in vdd vdd sg13_lv_pmos w=528u l=0.13u ng=88
XMn out in pgnd pgnd sg13_lv_nmos w=300u l=0.13u ng=60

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
