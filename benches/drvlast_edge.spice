* Last stage edge time into the gate's load

.include ../circuits/pa_drvlast.spice

* board supply through the package lead, pgnd through its downbonds
Vvdd vdd_board 0 {vdd}
Lvdd vdd_board vdd_lead 1n
Rvdd vdd_lead vdd 0.1
Xlgnd pgnd 0 ind_q15 l=0.2n

* drive shaped like the second driver stage's output
* The corner gives its ramps, and the drive is above mid-swing for half the
* carrier period.
.param drive_high = {256.41e-12 - (drive_rise + drive_fall) / 2}
Vin in pgnd pulse(0 {vdd} 0 {drive_rise} {drive_fall} {drive_high} 512.82p)

Xdut in out vdd pgnd pa_drvlast

* gate load: coupling MIM in series with the switch's gate
* 9 pF is the switch's gate charge per volt over the drive swing, Miller
* charge of the drain included. The resistor stands for the restorer's
* 2.5 kohm pull-down and only fixes the gate's DC level. The 0.3 pF is the
* route and the coupling capacitors' bottom plates.
Ccouple out gate 29p
Cgate gate pgnd 9p
Rrestore gate pgnd 2.5k
Croute out pgnd 0.3p

.control
save out in pgnd gate

* twenty cycles, the last two and a half measured
tran 1p 10.3n 9n
let vout = v(out) - v(pgnd)
let top = vecmax(vout)
let bottom = vecmin(vout)
let low_level = bottom + 0.1 * (top - bottom)
let high_level = bottom + 0.9 * (top - bottom)
echo "out: swings from $&bottom V to $&top V"

* 10 to 90 % on the last full edges
meas tran rise_start when vout=$&low_level rise=1
meas tran rise_end when vout=$&high_level rise=1
meas tran fall_start when vout=$&high_level fall=1
meas tran fall_end when vout=$&low_level fall=1
let rise = (rise_end - rise_start) * 1e12
let fall = (fall_end - fall_start) * 1e12
if rise gt 0 and fall gt 0
  echo "out: rise $&rise ps, fall $&fall ps"
else
  echo "error: no whole edge in the window"
  quit 1
end
let edge = rise
if fall gt rise
  let edge = fall
end
echo "rise_ps = $&rise"
echo "fall_ps = $&fall"
echo "edge_ps = $&edge"
.endc
.end
