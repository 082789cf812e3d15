* Driver output edges into the last stage

.include ../circuits/pa_drvlast.spice

* board supply through the package lead, pgnd through its downbonds
Vvdd vdd_board 0 {vdd}
Lvdd vdd_board vdd_lead 1n
Rvdd vdd_lead vdd 0.1
Xlgnd pgnd 0 ind_q15 l=0.2n

* drive shaped like the input stage's output, referred to pgnd
* The 125 ps ramps (100 ps from 10 to 90 %) are the slowest edges that
* pa_input gives, at -6 dBm and slow_cold. The drive is above mid-swing for
* half the carrier period. It starts 0.15 of a period early against the
* measured window, which keeps every output edge at least 50 ps inside the
* window at each corner, on the schematic and on the extracted netlist.
.param period = {1 / 1.95e9}
.param ramp = 125p
Vsig drive pgnd pulse(0 {vdd} {0.85 * period} {ramp} {ramp} {period / 2 - ramp} {period})
Rsig drive in 200

Xdut in out hold vdd pgnd pa_driver

* last stage with the gate's load
* 29 pF of coupling in series with the switch's 9 pF gate, the restorer's
* 2.5 kohm pull-down across the gate, and 0.3 pF of route on last_out.
Xlast out last_out vdd pgnd pa_drvlast
Ccouple last_out gate 29p
Cgate gate pgnd 9p
Rrestore gate pgnd 2.5k
Croute last_out pgnd 0.3p

.control
save out vdd pgnd

* measure the last ten carrier cycles of a 20 ns run
let period = 1 / 1.95e9
let stop = 20e-9
let start = stop - 10 * period
tran 1p $&stop $&start
let vout = v(out) - v(pgnd)
let supply = v(vdd) - v(pgnd)

* levels from the rails
meas tran level avg supply from=$&start to=$&stop
meas tran top max vout from=$&start to=$&stop
meas tran bottom min vout from=$&start to=$&stop
let low_level = 0.1 * level
let high_level = 0.9 * level
let mid_level = 0.5 * level
echo "out: swings from $&bottom V to $&top V, rails $&level V apart"
if top lt high_level or bottom gt low_level
  echo "error: out does not toggle between 10 and 90 % of the rails"
  quit 1
end

* 10 to 90 % of every edge in the window
* Each 90 % crossing is the first after its own 10 % crossing, so an edge cut
* by the start of the window is never paired with the next one.
let rise_sum = 0
let fall_sum = 0
let count = 0
while count lt 10
  let edge = count + 1
  meas tran rise_start when vout=$&low_level rise=$&edge td=$&start
  meas tran rise_end when vout=$&high_level rise=1 td=$&rise_start
  meas tran fall_start when vout=$&high_level fall=$&edge td=$&start
  meas tran fall_end when vout=$&low_level fall=1 td=$&fall_start
  let rise_sum = rise_sum + rise_end - rise_start
  let fall_sum = fall_sum + fall_end - fall_start
  let count = count + 1
end
let rise = rise_sum / count * 1e12
let fall = fall_sum / count * 1e12
if rise le 0 or fall le 0
  echo "error: no whole edge in the window"
  quit 1
end

* share of the period above mid-swing
let above = vout gt mid_level
meas tran high_time integ above from=$&start to=$&stop
let duty = high_time / (stop - start) * 100

let edge_time = rise
if fall gt rise
  let edge_time = fall
end
echo "out: mean rise $&rise ps, mean fall $&fall ps over $&count edges each"
echo "rise_ps = $&rise"
echo "fall_ps = $&fall"
echo "duty_pct = $&duty"
echo "edge_ps = $&edge_time"
.endc
.end
