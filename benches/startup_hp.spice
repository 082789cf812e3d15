* High-power mode start-up from the enable edge

.include ../circuits/pa_top_hp.spice
.include pa_fixture.spice

* board supplies, pa_en raised at 10 ns and dropped at 135 ns
Vvdd vdd_board 0 {vdd}
Vvdrain vdrain_board 0 {vdrain}
Vpaen pa_en_board 0 pwl(0 0 10n 0 10.1n {vdd} 135n {vdd} 135.1n 0)
Vdeten det_en_board 0 pwl(0 0 10n 0 10.1n {vdd})

Xpa rf_in rf_out pa_en det_en det_p det_n vdd vss vdrain pgnd pa_top_hp
Xfix rf_in rf_out pa_en det_en det_p det_n vdd vss vdrain pgnd
+ vdd_board vdrain_board pa_en_board det_en_board pa_fixture

.control
save rf_out xpa.drain pgnd vvdrain#branch xpa.gate xpa.xswitch.mid xpa.xswitch.g2 xpa.bias

* burst and 10 ns after the disable edge
tran 3p 145n
let idrain = -i(Vvdrain)
wrdata startup_hp.txt v(rf_out) v(xpa.drain) v(pgnd) idrain v(xpa.gate) v(xpa.xswitch.mid) v(xpa.xswitch.g2) v(xpa.bias)
.endc
.end
