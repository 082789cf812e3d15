* Switch on-resistance at a fixed gate level

* gate at the slow_hot plateau of the whole circuit, 50 mV across the switch
Vgate gate 0 1.266
Vdrain drain 0 0.05
Xdut gate drain 0 pa_switch

.control
op
let ron = 0.05 / (-i(Vdrain))
if ron gt 0
  echo "switch: $&ron ohm with 50 mV across it"
else
  echo "error: no on-state operating point"
  quit 1
end
echo "ron_ohm = $&ron"
.endc
.end
