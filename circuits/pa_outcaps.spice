* Output network capacitors

.subckt pa_outcaps drain ns rf_out vdrain pgnd vss
* series resonator capacitor
XCs drain ns cap_cmim w=36u l=36u   ; 1.94 pF

* match capacitor, 50 ohm down to 35 ohm with the series arm in L_s
XCm rf_out vss cap_cmim w=25u l=25u   ; 0.92 pF beside the 0.15 pF pad

* drain supply decoupling to the switch return
XCd vdrain pgnd cap_cmim w=200u l=200u   ; 60 pF, resonates with the 1.2 nH lead and return near 590 MHz
.ends pa_outcaps
