* Switch at the gate levels of the whole circuit

.include ../circuits/pa_top.spice
.include pa_fixture.spice

* board supplies, both enables high from the start
Vvdd vdd_board 0 {vdd}
Vvdrain vdrain_board 0 {vdrain}
Vpaen pa_en_board 0 {vdd}
Vdeten det_en_board 0 {vdd}

Xpa rf_in rf_out pa_en det_en det_p det_n vdd vss vdrain pgnd pa_top
Xfix rf_in rf_out pa_en det_en det_p det_n vdd vss vdrain pgnd
+ vdd_board vdrain_board pa_en_board det_en_board pa_fixture

* switch cell on DC sources, grounded during the transient
* One cell gives all three DC and AC figures in turn, because every cell in the
* deck adds its 28 devices to each step of the transient.
Vgate_dc gate_dc 0 0
Vdrain_dc drain_dc 0 dc 0 ac 1
Xcell gate_dc drain_dc 0 pa_switch

.control
* save the gate, the cell's drain source and each switch device's channel current
save xpa.gate pgnd vdrain_dc#branch
foreach device 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28
  save @n.xpa.xswitch.xm{$device}.nsg13_hv_nmos[ids]
end

* run to the settled state and keep the last 20 carrier cycles
* The gate's DC level settles with a time constant of about 25 ns at slow_hot,
* because the coupling capacitor's excess charge from the idle state drains
* through the restorer's pull-down. The 2 ps step limit halves the run time
* of a 1 ps limit and moves no figure by more than 0.1 %.
tran 2p 100n 89.74359n

* add the channel currents of the 28 devices
let iswitch = 0 * time
foreach device 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28
  let iswitch = iswitch + @n.xpa.xswitch.xm{$device}.nsg13_hv_nmos[ids]
end
let ipeak = vecmax(iswitch) * 1e3
if ipeak gt 1
  echo "switch: peak channel current $&ipeak mA"
else
  echo "error: no switch current in the transient"
  quit 1
end
set ipeak_ma = "$&ipeak"

* resample the gate evenly, so each sample weighs the same time
linearize xpa.gate pgnd
let vgs = v(xpa.gate) - v(pgnd)
let count = length(vgs)
let half = floor(count / 2)

* check that the window is whole and the gate's mean no longer moves
let span = (time[count - 1] - time[0]) * 1e9
let drift = abs(mean(vgs[half, count - 1]) - mean(vgs[0, half - 1])) * 1e3
if span gt 10.2 and drift lt 1
  echo "gate: mean moves $&drift mV between the two halves of the $&span ns window"
else
  echo "error: the transient stopped early or the gate has not settled"
  quit 1
end

* split the samples at the mid-level
let top = vecmax(vgs)
let bottom = vecmin(vgs)
let middle = (top + bottom) / 2
let high_share = mean(vgs gt middle)
let low_share = mean(vgs lt middle)
if top - bottom gt 0.5 and high_share gt 0.3 and low_share gt 0.3
  echo "gate: swings from $&bottom V to $&top V, high for $&high_share of the time"
else
  echo "error: the gate does not switch"
  quit 1
end

* find the median of each half by bisection
let lower = middle
let upper = top
repeat 40
  let level = (lower + upper) / 2
  if mean(vgs gt level) gt high_share / 2
    let lower = level
  else
    let upper = level
  end
end
let vgate_high = (lower + upper) / 2
let lower = bottom
let upper = middle
repeat 40
  let level = (lower + upper) / 2
  if mean(vgs lt level) gt low_share / 2
    let upper = level
  else
    let lower = level
  end
end
let vgate_low = (lower + upper) / 2
set vgate_high = "$&vgate_high"
set vgate_low = "$&vgate_low"

* drop each plot once its figure is kept
* A failed analysis leaves the previous plot current, and its vectors would
* then stand in for the missing ones.
destroy all

* on-resistance with 50 mV across the cell
alter Vgate_dc dc = $vgate_high
alter Vdrain_dc dc = 0.05
op
let ron = 0.05 / (-i(Vdrain_dc))
if ron gt 0
  echo "on-state: $&ron ohm at a $vgate_high V gate"
else
  echo "error: no on-state operating point"
  quit 1
end
set ron_ohm = "$&ron"
destroy all

* saturation current at 2 V
alter Vdrain_dc dc = 2
op
let isat = -i(Vdrain_dc) * 1e3
if isat gt 0
  echo "on-state: $&isat mA at 2 V"
else
  echo "error: no saturation operating point"
  quit 1
end
set isat_ma = "$&isat"
destroy all

* shunt capacitance at the low plateau and 1 V
alter Vgate_dc dc = $vgate_low
alter Vdrain_dc dc = 1
ac lin 1 1.95e9 1.95e9
let cshunt = -imag(i(Vdrain_dc)) / (2 * pi * 1.95e9) * 1e12
if cshunt gt 0
  echo "off-state: $&cshunt pF at 1.95 GHz"
else
  echo "error: no off-state capacitance"
  quit 1
end
set cshunt_pf = "$&cshunt"

* print the figures
let margin = $isat_ma / $ipeak_ma
echo "vgate_high = $vgate_high"
echo "vgate_low = $vgate_low"
echo "ron_ohm = $ron_ohm"
echo "isat_ma = $isat_ma"
echo "ipeak_ma = $ipeak_ma"
echo "isat_margin = $&margin"
echo "cshunt_pf = $cshunt_pf"
.endc
.end
