* Output network capacitors of the high-power mode

.subckt pa_outcaps_hp drain ns rf_out trap vdrain pgnd
* series resonator capacitor
XCs drain ns cap_cmim w=36u l=36u   ; 1.94 pF

* match capacitor and second-harmonic trap, as in pa_outcaps
XCt rf_out trap cap_cmim w=21.65u l=21.65u   ; 0.707 pF

* drain supply decoupling to the switch return, hv NMOS in inversion
* The lv card's 1.5 V is below the mode's 1.6 V drain supply, so the
* decoupling uses the thick-oxide device.
XCd1 pgnd vdrain pgnd pgnd sg13_hv_nmos w=2000u l=1u ng=200
XCd2 pgnd vdrain pgnd pgnd sg13_hv_nmos w=2000u l=1u ng=200
XCd3 pgnd vdrain pgnd pgnd sg13_hv_nmos w=2000u l=1u ng=200
XCd4 pgnd vdrain pgnd pgnd sg13_hv_nmos w=2000u l=1u ng=200

* drain supply decoupling at the carrier, MIM
* The hv MOS capacitors alone leave vdrain soft at the carrier. The feed's
* ripple then costs about 20 mW between the supply pad and the feed at tt,
* 1.5 V, and the drain peaks low. These 118 pF hold vdrain at the carrier.
XCm1 vdrain pgnd cap_cmim w=70u l=70u
XCm2 vdrain pgnd cap_cmim w=70u l=70u
XCm3 vdrain pgnd cap_cmim w=70u l=70u
XCm4 vdrain pgnd cap_cmim w=70u l=70u
XCm5 vdrain pgnd cap_cmim w=70u l=70u
XCm6 vdrain pgnd cap_cmim w=70u l=70u
XCm7 vdrain pgnd cap_cmim w=70u l=70u
XCm8 vdrain pgnd cap_cmim w=70u l=70u
XCm9 vdrain pgnd cap_cmim w=70u l=70u
XCm10 vdrain pgnd cap_cmim w=70u l=70u
XCm11 vdrain pgnd cap_cmim w=70u l=70u
XCm12 vdrain pgnd cap_cmim w=70u l=70u
XCm13 vdrain pgnd cap_cmim w=70u l=70u
XCm14 vdrain pgnd cap_cmim w=70u l=70u
XCm15 vdrain pgnd cap_cmim w=70u l=70u
XCm16 vdrain pgnd cap_cmim w=70u l=70u
.ends pa_outcaps_hp
