* Class-E PA settled transient

.include ../circuits/pa_top.spice
.include pa_fixture.spice

* board supplies and enables
* The enables are high from the operating point on, so the chain and the
* detector start biased. The gate's reference starts when the drive toggles
* and settles in about 15 ns, and the output is within 0.03 dB of its settled
* value after 38 ns at slow_cold. The window still ends at 90 ns, within
* 0.001 dB of a 150 ns run at slow_cold. With enable_ns at 0 or more, pa_en
* instead rises at enable_ns while the carrier runs, as pa_ctrl raises it
* three clock edges after tx_en, and the chain's bias settles from the
* disabled state.
.param drive_dbm=0 vswr=1 load_deg=0 enable_ns=-1
.param en_start = {enable_ns < 0 ? vdd : 0}
.param en_edge = {max(enable_ns, 0)*1e-9}
Vvdd vdd_board 0 {vdd}
Vvdrain vdrain_board 0 {vdrain}
Vpaen pa_en_board 0 pwl(0 {en_start} {en_edge + 1e-12} {en_start} {en_edge + 0.1e-9} {vdd})
Vdeten det_en_board 0 {vdd}

Xpa rf_in rf_out pa_en det_en det_p det_n vdd vss vdrain pgnd pa_top
Xfix rf_in rf_out pa_en det_en det_p det_n vdd vss vdrain pgnd
+ vdd_board vdrain_board pa_en_board det_en_board pa_fixture
+ drive_dbm={drive_dbm} vswr={vswr} load_deg={load_deg}

.control
save rf_out v.xfix.vload#branch xpa.drain xpa.gate pgnd vdd_board vdrain_board vvdd#branch vvdrain#branch
save vdd vss xpa.vdd_quiet xpa.in_out xpa.xdriver.mid xpa.drv_out xpa.last_out det_p det_n

* last 20 carrier cycles and a margin
* A 2 ps step keeps the second harmonic within 0.02 dB of a 1 ps run.
tran 2p 90n 79n
let idd = -i(Vvdd)
let idrain = -i(Vvdrain)
let iload = i(v.xfix.vload)
wrdata pa_tran.txt v(rf_out) iload v(xpa.drain) v(xpa.gate) v(pgnd) v(vdd_board) v(vdrain_board) idd idrain v(vdd) v(vss) v(xpa.vdd_quiet) v(xpa.in_out) v(xpa.xdriver.mid) v(xpa.drv_out) v(xpa.last_out) v(det_p) v(det_n)
.endc
.end
