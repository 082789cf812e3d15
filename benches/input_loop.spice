* Self-bias loop gains of the input and gain stages

.include ../circuits/pa_supply.spice
.include ../circuits/pa_input.spice
.include ../circuits/pa_driver.spice
.include ../circuits/pa_drvlast.spice

* feed the supplies through the package leads
Vsupply vdd_board 0 {vdd}
Llead vdd_board vdd_lead 1n
Rlead vdd_lead vdd 0.1
Xvss_return vss 0 ind_q15 l=0.5n
Xreturn pgnd 0 ind_q15 l=0.2n

* terminate rf_in as the test board does
Rsource rf_in 0 50
Cpad rf_in 0 150f

* load the input stage with the driver and the last stage
Xsupply vdd vdd_quiet vss pa_supply
Xinput rf_in vdd in_out vdd_quiet vss pa_input
Xdriver in_out drv_out hold vdd pgnd pa_driver
Xdrvlast drv_out last_out vdd pgnd pa_drvlast

* inject test currents at both ends of each feedback path
Iinput 0 xinput.x dc 0 ac 1
Ioutput 0 xinput.first dc 0 ac 0
Igain_in 0 xinput.y dc 0 ac 0
Igain_out 0 in_out dc 0 ac 0

.control
* measure the loop nodes' impedances, one injection at a time
ac dec 40 1k 100g
alter @Iinput[acmag] = 0
alter @Ioutput[acmag] = 1
ac dec 40 1k 100g
alter @Ioutput[acmag] = 0
alter @Igain_in[acmag] = 1
ac dec 40 1k 100g
alter @Igain_in[acmag] = 0
alter @Igain_out[acmag] = 1
ac dec 40 1k 100g

* The feedback resistors have no terminal outside their cells, so no series
* source can be placed there. Reduce each circuit to its two loop nodes
* instead and take the return ratio of the inverter's transadmittance
* (Y21 - Y12), which is the loop gain that Middlebrook's injection
* approximates.
let z11 = ac1.v(xinput.x)
let z21 = ac1.v(xinput.first)
let z12 = ac2.v(xinput.x)
let z22 = ac2.v(xinput.first)
let loop_input = z12*(z12 - z21)/(z11*z22 - z12*z12)
let z11 = ac3.v(xinput.y)
let z21 = ac3.v(in_out)
let z12 = ac4.v(xinput.y)
let z22 = ac4.v(in_out)
let loop_gain = z12*(z12 - z21)/(z11*z22 - z12*z12)

* find each unity crossing and the phase there
setplot ac4
let found_input = 0
let found_gain = 0
foreach stage input gain
  let loop = loop_$stage
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let ugf = 0
  let dc_deg = 180
  meas ac dc_deg find loop_deg at=10k
  meas ac ugf when loop_db=0 fall=1
  if ugf > 0 & abs(dc_deg) < 45
    meas ac phase_ugf find loop_deg at=ugf
    let pm_$stage = 180 + phase_ugf
    let ugf_$stage = ugf/1e6
    let found_$stage = 1
  else
    echo "error: the $stage stage's loop gain does not fall through unity with negative feedback at low frequency"
  end
end
if found_input
  echo "ugf_mhz = $&ugf_input"
  echo "pm_deg = $&pm_input"
end
if found_gain
  echo "gain_ugf_mhz = $&ugf_gain"
  echo "gain_pm_deg = $&pm_gain"
end
.endc
.end
