* Class-E PA enabled with no carrier

.include ../circuits/pa_top.spice
.include pa_fixture.spice

* board supplies, enables raised at 2 ns, no RF
Vvdd vdd_board 0 {vdd}
Vvdrain vdrain_board 0 {vdrain}
Vpaen pa_en_board 0 pwl(0 0 2n 0 2.1n {vdd})
Vdeten det_en_board 0 pwl(0 0 2n 0 2.1n {vdd})

Xpa rf_in rf_out pa_en det_en det_p det_n vdd vss vdrain pgnd pa_top
Xfix rf_in rf_out pa_en det_en det_p det_n vdd vss vdrain pgnd
+ vdd_board vdrain_board pa_en_board det_en_board pa_fixture rf_amp=0

.control
save xpa.gate pgnd vvdd#branch vvdrain#branch

* enable edge, then the idle state
* The gate creeps up to its rest level, and the idle drain current still rises
* by 0.4 % in 25 ns at 250 ns (slow_hot). The average therefore starts at 250 ns.
* A 25 ps step still takes 50 points a cycle of the 0.8 GHz oscillation that an
* idle chain at mid-rail can start.
tran 25p 300n
let idd = -i(Vvdd)
let idrain = -i(Vvdrain)
let vgs = v(xpa.gate) - v(pgnd)
meas tran idrain_avg avg idrain from=250n to=300n
meas tran idd_avg avg idd from=250n to=300n
meas tran vgs_avg avg vgs from=250n to=300n
let idrain_ua = abs(idrain_avg)*1e6
let idd_ma = abs(idd_avg)*1e3
echo "idle_idrain_ua = $&idrain_ua"
echo "idle_idd_ma = $&idd_ma"
echo "idle_vgs = $&vgs_avg"
.endc
.end
