* Series capacitor of the output network at the carrier

.param vdrain=0.8

* drain supply through the package lead
Vvdrain vdrain_board 0 {vdrain}
Lvdrain vdrain_board vdrain_lead 1n
Rvdrain vdrain_lead vdrain 0.1

* drive the drain, hold ns at ground through an ammeter
Vdrive drain 0 dc 0 ac 1
Vns ns 0 0

Xdut drain ns 0 0 vdrain 0 pa_outcaps

.control
op
ac lin 1 1.95g 1.95g

* current from drain to ns only, the plates' capacitance to pgnd left out
let cs = abs(i(Vns)) / (2 * pi * 1.95e9) * 1e12
if cs gt 0
  echo "series arm: $&cs pF from drain to ns at 1.95 GHz"
else
  echo "error: no current from drain to ns"
  quit 1
end
echo "cs_pf = $&cs"
.endc
.end
