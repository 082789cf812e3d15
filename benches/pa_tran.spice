* Class-E PA settled transient

.include ../circuits/pa_top.spice
.include pa_fixture.spice

* board supplies and enables
Vvdd vdd_board 0 {vdd}
Vvdrain vdrain_board 0 {vdrain}
Vpaen pa_en_board 0 pwl(0 0 2n 0 2.1n {vdd})
Vdeten det_en_board 0 pwl(0 0 2n 0 2.1n {vdd})

Xpa rf_in rf_out pa_en det_en det_p det_n vdd vss vdrain pgnd pa_top
Xfix rf_in rf_out pa_en det_en det_p det_n vdd vss vdrain pgnd
+ vdd_board vdrain_board pa_en_board det_en_board pa_fixture

.control
save rf_out xpa.drain xpa.gate pgnd vdd_board vdrain_board vvdd#branch vvdrain#branch
tran 1p 110n 99n
linearize
let idd = -i(Vvdd)
let idrain = -i(Vvdrain)
wrdata pa_tran.txt v(rf_out) v(xpa.drain) v(xpa.gate) v(pgnd) v(vdd_board) v(vdrain_board) idd idrain
.endc
.end
