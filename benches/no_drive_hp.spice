* High-power mode enabled with no carrier

.include ../circuits/pa_top_hp.spice
.include pa_fixture.spice

* board supplies, enables raised at 2 ns, no RF
Vvdd vdd_board 0 {vdd}
Vvdrain vdrain_board 0 {vdrain}
Vpaen pa_en_board 0 pwl(0 0 2n 0 2.1n {vdd})
Vdeten det_en_board 0 pwl(0 0 2n 0 2.1n {vdd})

Xpa rf_in rf_out pa_en det_en det_p det_n vdd vss vdrain pgnd pa_top_hp
Xfix rf_in rf_out pa_en det_en det_p det_n vdd vss vdrain pgnd
+ vdd_board vdrain_board pa_en_board det_en_board pa_fixture rf_amp=0

.control
save xpa.gate pgnd vvdd#branch vvdrain#branch

* enable edge, then the idle state
* With no carrier the reference stays off and the gate rests at pgnd. At
* ff_wcs_hot the idle drain current averaged over 100 to 150 ns reads 0.15 %
* under its 250 to 300 ns average. A 25 ps step still takes 50 points a cycle
* of the 0.8 GHz oscillation that an idle chain at mid-rail can start.
tran 25p 150n
let idd = -i(Vvdd)
let idrain = -i(Vvdrain)
let vgs = v(xpa.gate) - v(pgnd)
meas tran idrain_avg avg idrain from=100n to=150n
meas tran idd_avg avg idd from=100n to=150n
meas tran vgs_avg avg vgs from=100n to=150n
let idrain_ua = abs(idrain_avg)*1e6
let idd_ma = abs(idd_avg)*1e3
echo "idle_idrain_ua = $&idrain_ua"
echo "idle_idd_ma = $&idd_ma"
echo "idle_vgs = $&vgs_avg"
.endc
.end
