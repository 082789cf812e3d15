* Test board around the PA

* The tester's side of the die: 0 dBm from 50 ohm, supply leads, pads, the
* two ground returns and a 50 ohm load. Enables arrive through two real
* inverters on vdd, so they have real edges and a real drive.
.subckt pa_fixture rf_in rf_out pa_en det_en det_p det_n vdd vss vdrain pgnd
+ vdd_board vdrain_board pa_en_board det_en_board rf_amp=0.6325 rload=50

* RF source, 0 dBm available
Vrf rf_src 0 dc 0 sin(0 {rf_amp} 1.95e9)
Rrf rf_src rf_in 50
Cpad_in rf_in 0 150f

* supply leads
Lvdd vdd_board vdd_lead 1n
Rvdd vdd_lead vdd 0.1
Lvdrain vdrain_board vdrain_lead 1n
Rvdrain vdrain_lead vdrain 0.1

* vss leaves the die on two bond wires of its own
Xlvss vss 0 ind_q15 l=0.5n

* ground return shared by the switch and the shunt capacitor
Xlgnd pgnd 0 ind_q15 l=0.2n

* load and output pad
Cpad_out rf_out 0 150f
Rload rf_out 0 {rload}

* detector pads, tester input
Cpad_p det_p 0 1p
Cpad_n det_n 0 1p

* enable buffers
XenA1 pa_en_b pa_en_board vdd_board 0 bench_inv
XenA2 pa_en pa_en_b vdd_board 0 bench_inv
XenD1 det_en_b det_en_board vdd_board 0 bench_inv
XenD2 det_en det_en_b vdd_board 0 bench_inv
.ends pa_fixture

.subckt bench_inv out in vdd vss
XMn out in vss vss sg13_lv_nmos w=2u l=0.13u
XMp out in vdd vdd sg13_lv_pmos w=4u l=0.13u
.ends bench_inv
