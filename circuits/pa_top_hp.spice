* Class-E power amplifier with detector, high-power mode with a cascoded switch

* leaf blocks
.include pa_supply.spice
.include pa_input.spice
.include pa_driver.spice
.include pa_drvlast_hp.spice
.include pa_gate_hp.spice
.include pa_switch_casc.spice
.include pa_casc_bias.spice
.include pa_outcaps_hp.spice
.include det_peak_hp.spice
.include det_pair.spice
.include det_buf.spice

.subckt pa_top_hp rf_in rf_out pa_en det_en det_p det_n vdd vss vdrain pgnd
* quiet supply of the vss blocks
Xsupply vdd vdd_quiet vss pa_supply

* drive chain, shared with pa_top up to the last stage
Xinput rf_in pa_en in_out vdd_quiet vss pa_input
Xdriver in_out drv_out hold vdd pgnd pa_driver
Xdrvlast drv_out last_out vdd pgnd pa_drvlast_hp
Xgate last_out gate pa_en hold vdd pgnd pa_gate_hp

* cascoded switch, its bias and the load network
Xswitch gate drain bias pgnd pa_switch_casc
Xbias pa_en last_out vdd bias pgnd pa_casc_bias
Xoutcaps drain ns rf_out trap vdrain pgnd pa_outcaps_hp

* network values
* python3 -m becsynth.classe design --frequency 1.95e9 --vdc 1.5 --load 35
*   --r-on 1.5 --c-oss 2.3e-12 --l-gnd 0.2e-9 --q-ind 15 --loaded-q 1.2
*   --feed-ratio 0.5 --isat 0.3
* gives l_feed 1.43 nH, l_s 3.43 nH, c_s 1.94 pF, c_total 2.52 pF,
* 17.60 dBm and 65.0 %. The series inductor adds the match's 1.87 nH arm
* from 35 to 50 ohm. python3 -m becsynth.classe trap --frequency 1.95e9
* --c-shunt 0.94e-12 gives the trap's 0.705 pF and 2.36 nH.
* The r_on and c_oss above are first estimates. The stack's simulated drain
* charge at slow_hot (5.07 pF to 4.5 V) gives no design above 17 ohm, and
* that design measured far worse (doc/failures/hp_network_sizing.md).
Xtrap trap pgnd ind_q15 l=2.36n   ; second-harmonic trap with the 0.707 pF of pa_outcaps_hp
Xfeed vdrain drain ind_q15 l=1.43n
Xseries ns rf_out ind_q15 l=5.3n

* detector
Xdetpeak rf_out det_en det_a det_b det_ha det_hb vdd_quiet vss det_peak_hp
Xdetpair det_a det_ha det_b det_hb vss det_pair
Xdetbuf det_ha det_hb det_en det_p det_n vdd_quiet vss det_buf
.ends pa_top_hp
