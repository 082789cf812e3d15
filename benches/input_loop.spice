* Input stage self-bias loop gain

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

* load the input stage with the driver
Xsupply vdd vdd_quiet vss pa_supply
Xinput rf_in vdd in_out vdd_quiet vss pa_input
Xdriver in_out drv_out vdd pgnd pa_driver
Xdrvlast drv_out last_out vdd pgnd pa_drvlast

* inject test currents at both ends of the feedback path
Iinput 0 xinput.x dc 0 ac 1
Ioutput 0 in_out dc 0 ac 0

.control
* measure the loop nodes' impedances, one injection at a time
ac dec 40 1k 100g
alter @Iinput[acmag] = 0
alter @Ioutput[acmag] = 1
ac dec 40 1k 100g

* The feedback resistor has no terminal outside the cell, so no series source
* can be placed there. Reduce the circuit to the two loop nodes instead and
* take the return ratio of the inverter's transadmittance (Y21 - Y12), which
* is the loop gain that Middlebrook's injection approximates.
let z11 = ac1.v(xinput.x)
let z21 = ac1.v(in_out)
let z12 = v(xinput.x)
let z22 = v(in_out)
let loop = z12*(z12 - z21)/(z11*z22 - z12*z12)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)

* find the unity crossing and the phase there
let ugf = 0
let dc_deg = 180
meas ac dc_deg find loop_deg at=10k
meas ac ugf when loop_db=0 fall=1
if ugf > 0 & abs(dc_deg) < 45
  meas ac phase_ugf find loop_deg at=ugf
  let pm = 180 + phase_ugf
  let ugf_mhz = ugf/1e6
  echo "ugf_mhz = $&ugf_mhz"
  echo "pm_deg = $&pm"
else
  echo "error: the loop gain does not fall through unity with negative feedback at low frequency"
end
.endc
.end
