* Class-E PA start-up from the enable edge

.include ../circuits/pa_top.spice
.include pa_fixture.spice

* board supplies, pa_en raised at 10 ns and dropped at 95 ns
* The burst lasts 85 ns, 1.6 times the slowest start-up (52 ns at slow_cold
* and 0.9 V), so the output has settled before the disable edge.
Vvdd vdd_board 0 {vdd}
Vvdrain vdrain_board 0 {vdrain}
Vpaen pa_en_board 0 pwl(0 0 10n 0 10.1n {vdd} 95n {vdd} 95.1n 0)
Vdeten det_en_board 0 pwl(0 0 10n 0 10.1n {vdd})

Xpa rf_in rf_out pa_en det_en det_p det_n vdd vss vdrain pgnd pa_top
Xfix rf_in rf_out pa_en det_en det_p det_n vdd vss vdrain pgnd
+ vdd_board vdrain_board pa_en_board det_en_board pa_fixture

.control
save rf_out xpa.drain pgnd vvdrain#branch

* burst and 10 ns after the disable edge
* A 3 ps step keeps the burst peak within 2 mV of a 2 ps run.
tran 3p 105n
let idrain = -i(Vvdrain)
wrdata startup.txt v(rf_out) v(xpa.drain) v(pgnd) idrain
.endc
.end
