* High-power mode settled transient

.include ../circuits/pa_top_hp.spice
.include pa_fixture.spice

* board supplies and enables
* The enables are high from the operating point on. The cascode bias starts
* from its rest level below vdd and is pumped up once the drive toggles.
.param drive_dbm=0 vswr=1 load_deg=0
Vvdd vdd_board 0 {vdd}
Vvdrain vdrain_board 0 {vdrain}
Vpaen pa_en_board 0 {vdd}
Vdeten det_en_board 0 {vdd}

Xpa rf_in rf_out pa_en det_en det_p det_n vdd vss vdrain pgnd pa_top_hp
Xfix rf_in rf_out pa_en det_en det_p det_n vdd vss vdrain pgnd
+ vdd_board vdrain_board pa_en_board det_en_board pa_fixture
+ drive_dbm={drive_dbm} vswr={vswr} load_deg={load_deg}

.control
save rf_out v.xfix.vload#branch xpa.drain xpa.gate pgnd vdd_board vdrain_board vvdd#branch vvdrain#branch
save vdd vss xpa.vdd_quiet xpa.in_out xpa.xdriver.mid xpa.drv_out xpa.last_out det_p det_n
save xpa.xswitch.mid xpa.xswitch.g2 xpa.bias xpa.xbias.y1 xpa.xbias.y2 xpa.xbias.vp

* last 20 carrier cycles and a margin
tran 2p 90n 79n
let idd = -i(Vvdd)
let idrain = -i(Vvdrain)
let iload = i(v.xfix.vload)
wrdata pa_tran_hp.txt v(rf_out) iload v(xpa.drain) v(xpa.gate) v(pgnd) v(vdd_board) v(vdrain_board) idd idrain v(vdd) v(vss) v(xpa.vdd_quiet) v(xpa.in_out) v(xpa.xdriver.mid) v(xpa.drv_out) v(xpa.last_out) v(det_p) v(det_n) v(xpa.xswitch.mid) v(xpa.xswitch.g2) v(xpa.bias) v(xpa.xbias.y1) v(xpa.xbias.y2) v(xpa.xbias.vp)
.endc
.end
