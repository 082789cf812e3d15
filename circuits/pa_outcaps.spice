* Output network capacitors

.subckt pa_outcaps drain ns rf_out vdrain pgnd
* series resonator capacitor
XCs drain ns cap_cmim w=36u l=36u   ; 1.94 pF

* match capacitor, 50 ohm down to 35 ohm with the series arm in L_s
* It returns to pgnd, because its 12 mA of carrier current on the vss bond
* wires would move the input stage's reference.
XCm rf_out pgnd cap_cmim w=25u l=25u   ; 0.92 pF beside the 0.15 pF pad

* drain supply decoupling to the switch return, lv NMOS in inversion
* About 49 pF at 0.8 V, still 90 % of it at the 0.5 V test step. With the
* 1.2 nH lead and return it resonates near 650 MHz.
XCd1 pgnd vdrain pgnd pgnd sg13_lv_nmos w=2000u l=1u ng=200   ; about 24 pF a device at 0.8 V
XCd2 pgnd vdrain pgnd pgnd sg13_lv_nmos w=2000u l=1u ng=200
.ends pa_outcaps
