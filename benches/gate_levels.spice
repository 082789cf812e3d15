* Gate levels of the driven switch

.include ../circuits/pa_drvlast.spice
.include ../circuits/pa_gate.spice

* board supply through the package lead, pgnd through its downbonds
Vvdd vdd_board 0 {vdd}
Lvdd vdd_board vdd_lead 1n
Rvdd vdd_lead vdd 0.1
Xlgnd pgnd 0 ind_q15 l=0.2n

* drive shaped like the second driver stage's output
.param drive_high = {256.41e-12 - (drive_rise + drive_fall) / 2}
Vdrive drive pgnd pulse(0 {vdd} 0 {drive_rise} {drive_fall} {drive_high} 512.82p)
Xlast drive in vdd pgnd pa_drvlast

* enabled restorer into the switch's gate, hold low as with a carrier present
* 9 pF is the switch's gate charge per volt over the drive swing, Miller
* charge of the drain included.
Ven en vdd 0
Xdut in gate en pgnd vdd pgnd pa_gate
Cgate gate pgnd 9p

.control
save gate pgnd xdut.ref

* Run 80 ns from the operating point. The reference settles within about
* 25 ns, and a 160 ns run moved the figures by less than 0.1 mV.
let period = 512.82e-12
let stop = 80e-9
let cycles = 10
let start = stop - cycles * period
tran 2p $&stop $&start
let vgs = v(gate) - v(pgnd)
let vref = v(xdut.ref) - v(pgnd)

* take each cycle's extremes over the last ten
let high_sum = 0
let low_sum = 0
let index = 0
while index < cycles
  let from = start + index * period
  let to = from + period
  meas tran cycle_max max vgs from=$&from to=$&to
  meas tran cycle_min min vgs from=$&from to=$&to
  let high_sum = high_sum + cycle_max
  let low_sum = low_sum + cycle_min
  let index = index + 1
end
let high = high_sum / cycles
let low = low_sum / cycles
meas tran ref_mean avg vref from=$&start to=$&stop
echo "gate: $&low V to $&high V over the last $&cycles cycles, ref at $&ref_mean V"

* refuse a gate that does not swing
if high - low lt 0.5
  echo "error: the gate swings by less than 0.5 V"
  quit 1
end
echo "vgs_high = $&high"
echo "vgs_low = $&low"
echo "ref_v = $&ref_mean"
.endc
.end
