* Switch on-resistance, saturation current and shunt capacitance

.include ../circuits/pa_switch.spice

* on-state at the lifted gate level
Vgate_on gate_on 0 1.4
Vlin drain_lin 0 0.05
Xlin gate_on drain_lin 0 pa_switch
Vsat drain_sat 0 2
Xsat gate_on drain_sat 0 pa_switch

* off-state at the restored low level
Vgate_off gate_off 0 0.25
Voff drain_off 0 dc 1 ac 1
Xoff gate_off drain_off 0 pa_switch

.control
op
let ron = 0.05 / (-i(Vlin))
let isat = -i(Vsat) * 1e3
echo "ron_ohm = $&ron"
echo "isat_ma = $&isat"
ac lin 1 1.95e9 1.95e9
let cshunt = -imag(i(Voff)) / (2 * 3.14159265 * 1.95e9) * 1e12
echo "cshunt_pf = $&cshunt"
.endc
.end
