* Class-E PA after the carrier stops while enabled

.include ../circuits/pa_top.spice
.include pa_fixture.spice

* board supplies, enables raised at 1 ns and left high
* The carrier stops at a zero crossing after 120 cycles, or falls linearly to
* nothing over fade_ns from there, as a transmitter ends a burst before it
* lowers pa_en. The drive is 0 dBm available unless drive_dbm says otherwise.
.param fade_ns=0 drive_dbm=0
.param stop_ns={120/1.95}
.csparam stop_ns={stop_ns}
.csparam fade_ns={fade_ns}
Vvdd vdd_board 0 {vdd}
Vvdrain vdrain_board 0 {vdrain}
Vpaen pa_en_board 0 pwl(0 0 1n 0 1.1n {vdd})
Vdeten det_en_board 0 pwl(0 0 1n 0 1.1n {vdd})

Xpa rf_in rf_out pa_en det_en det_p det_n vdd vss vdrain pgnd pa_top
Xfix rf_in rf_out pa_en det_en det_p det_n vdd vss vdrain pgnd
+ vdd_board vdrain_board pa_en_board det_en_board pa_fixture
+ stop_ns={stop_ns} fade_ns={fade_ns} drive_dbm={drive_dbm}

.control
save xpa.drain xpa.gate pgnd xpa.last_out vvdrain#branch

* carrier, its end and 25 ns after it
* The held state releases about 3 ns after the last trip, so a chain that
* started toggling again would show well inside the window.
let tend = (stop_ns + fade_ns + 25)*1e-9
let tsave = (stop_ns - 2)*1e-9
tran 3p $&tend $&tsave
let idrain = -i(Vvdrain)
wrdata carrier_stop.txt v(xpa.drain) v(xpa.gate) v(pgnd) v(xpa.last_out) idrain
echo "stop_ns $&stop_ns fade_ns $&fade_ns" > carrier_stop_times.txt
.endc
.end
