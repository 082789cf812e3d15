* Class-E power amplifier with detector

* leaf blocks
.include pa_supply.spice
.include pa_input.spice
.include pa_driver.spice
.include pa_drvlast.spice
.include pa_gate.spice
.include pa_switch.spice
.include pa_outcaps.spice
.include det_peak.spice
.include det_pair.spice
.include det_buf.spice

.subckt pa_top rf_in rf_out pa_en det_en det_p det_n vdd vss vdrain pgnd
* quiet supply of the vss blocks
Xsupply vdd vdd_quiet vss pa_supply

* drive chain
* Only the input stage returns to vss. The tapered stages return to pgnd with
* the last stage, so their crowbar and gate currents close on die through the
* vdd decoupling instead of through the vss and pgnd bond wires.
Xinput rf_in pa_en in_out vdd_quiet vss pa_input
Xdriver in_out drv_out hold vdd pgnd pa_driver
Xdrvlast drv_out last_out vdd pgnd pa_drvlast
Xgate last_out gate pa_en hold vdd pgnd pa_gate

* switch and load network
Xswitch gate drain pgnd pa_switch
Xoutcaps drain ns rf_out trap vdrain pgnd pa_outcaps
Xtrap trap pgnd ind_q15 l=2.36n   ; second-harmonic trap with the 0.707 pF of pa_outcaps
Xfeed vdrain drain ind_q15 l=2.14n
Xseries ns rf_out ind_q15 l=6.4n

* detector
Xdetpeak rf_out det_en det_a det_b det_ha det_hb vdd_quiet vss det_peak
Xdetpair det_a det_ha det_b det_hb vss det_pair
Xdetbuf det_ha det_hb det_en det_p det_n vdd_quiet vss det_buf
.ends pa_top
