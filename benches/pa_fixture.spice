* Test board around the PA

* The tester's side of the die: the drive from 50 ohm (0 dBm available
* unless drive_dbm says otherwise), supply leads, pads, the two ground returns
* and the load. The load is rload, or a mismatch of the given VSWR and
* reflection phase around it. Enables arrive through two real inverters on
* vdd, so they have real edges and a real drive.
.subckt pa_fixture rf_in rf_out pa_en det_en det_p det_n vdd vss vdrain pgnd
+ vdd_board vdrain_board pa_en_board det_en_board
+ rf_amp=0.6325 drive_dbm=0 rload=50 vswr=1 load_deg=0 stop_ns=1e9 fade_ns=0

* RF source
* The carrier ends at stop_ns, at once or falling linearly to nothing over
* fade_ns, as a transmitter ends its burst.
.param stop_s = {stop_ns*1e-9}
.param fade_s = {max(fade_ns*1e-9, 1e-15)}
Brf rf_src 0 v = {rf_amp*pwr(10, drive_dbm/20)} * sin(6.28318530717959*1.95e9*time)
+ * (time < {stop_s} ? 1 : max(0, 1 - (time - {stop_s})/{fade_s}))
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

* load impedance from the reflection coefficient
.param gamma = {(vswr - 1)/(vswr + 1)}
.param theta = {load_deg*3.14159265358979/180}
.param denominator = {1 - 2*gamma*cos(theta) + gamma*gamma}
.param load_r = {rload*(1 - gamma*gamma)/denominator}
.param load_x = {2*rload*gamma*sin(theta)/denominator}
.param omega = {2*3.14159265358979*1.95e9}

* output pad and load
* The reactance is a series inductor or capacitor at the carrier. The unused
* element is a near short: 1 fH or 1 F. The sense source gives the load's
* current for the delivered power.
Cpad_out rf_out 0 150f
Vload rf_out load_in 0
Rload load_in load_mid {load_r}
Lload load_mid load_low {load_x > 0 ? load_x/omega : 1e-15}
Cload load_low 0 {load_x < 0 ? -1/(omega*load_x) : 1}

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
