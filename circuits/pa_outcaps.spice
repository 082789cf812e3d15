* Output network capacitors

.subckt pa_outcaps drain ns rf_out trap vdrain pgnd
* series resonator capacitor
XCs drain ns cap_cmim w=36u l=36u   ; 1.94 pF

* match capacitor, 50 ohm down to 35 ohm with the series arm in L_s
* It is the capacitor of a series trap: with the 2.36 nH of pa_top it
* resonates at the second harmonic and still presents the match's 0.94 pF at
* the carrier ('python3 -m becsynth.classe trap --frequency 1.95e9
* --c-shunt 0.9415e-12'), so the output node is shorted at 3.9 GHz through
* the inductor's 1.9 ohm. The trap returns to pgnd, because its 12 mA of
* carrier current on the vss bond wires would move the input stage's reference.
XCt rf_out trap cap_cmim w=21.65u l=21.65u   ; 0.707 pF, 3/4 of the 0.94 pF match capacitor

* drain supply decoupling to the switch return, lv NMOS in inversion
* About 49 pF at 0.8 V, still 90 % of it at the 0.5 V test step. With the
* 1.2 nH lead and return it resonates near 650 MHz.
XCd1 pgnd vdrain pgnd pgnd sg13_lv_nmos w=2000u l=1u ng=200   ; about 24 pF a device at 0.8 V
XCd2 pgnd vdrain pgnd pgnd sg13_lv_nmos w=2000u l=1u ng=200
.ends pa_outcaps
