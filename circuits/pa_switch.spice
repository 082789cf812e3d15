* Class-E switch and shunt capacitor

.subckt pa_switch gate drain pgnd
* switch
* Twenty-eight devices of 100 um rather than one of 2.8 mm, because the kit's model puts
* one fixed gate resistance in every instance and a single device turns off 60 ps late.
XM1 drain gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10   ; 2.8 mm in all, r_on 1.30 ohm at tt and 2.19 ohm at slow_hot at the gate levels the driver gives
XM2 drain gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XM3 drain gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XM4 drain gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XM5 drain gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XM6 drain gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XM7 drain gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XM8 drain gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XM9 drain gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XM10 drain gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XM11 drain gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XM12 drain gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XM13 drain gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XM14 drain gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XM15 drain gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XM16 drain gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XM17 drain gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XM18 drain gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XM19 drain gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XM20 drain gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XM21 drain gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XM22 drain gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XM23 drain gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XM24 drain gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XM25 drain gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XM26 drain gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XM27 drain gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XM28 drain gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10

* shunt capacitance beyond the switch's own output capacitance
XCsh drain pgnd cap_cmim w=16u l=16u   ; 0.39 pF, the drawn drain wiring adds 0.41 pF to pgnd and 0.16 pF to the gate, the rest of the 1.9 pF is the switch's own

.ends pa_switch
