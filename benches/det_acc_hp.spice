* Detector accuracy of the high-power mode over the drain supply steps

.include ../circuits/pa_top_hp.spice
.include pa_fixture.spice

* step timing and the trim switch
* From the operating point the output power, and the ratio of the peak to
* the fundamental at rf_out, drift for about 100 ns at the slow corners. Against
* a run with 150 ns before the first step, 25 ns steps and a 150 ns trim run,
* the first step at 80 ns and the trim run at 100 ns move err_db by +0.011 dB
* at slow_cold and -0.034 dB at slow_hot. After a step the reading comes
* within 0.2 % of its power's share 10 ns later at slow_hot, so a step holds
* 15 ns and its last 4 ns are averaged.
.param tstart=80n tstep=15n ttrim=100n tedge=1n trim=0
.csparam tstart={tstart}
.csparam tstep={tstep}
.csparam ttrim={ttrim}

* PA on the test board
Xpa rf_in rf_out pa_en det_en det_p det_n vdd vss vdrain pgnd pa_top_hp
Xfix rf_in rf_out pa_en det_en det_p det_n vdd vss vdrain pgnd vdd_board vdrain_board pa_en_board det_en_board pa_fixture

* supplies and enables
Vvdd vdd_board 0 {vdd}
Vpa_en pa_en_board 0 {vdd}
Vdet_en det_en_board 0 {vdd}

* drain supply steps, all at 1.4 V in the trim run
Vvdrain vdrain_board 0 pwl(
+ 0 {0.8+0.6*trim}
+ {tstart} {0.8+0.6*trim}
+ {tstart+tedge} {1.0+0.4*trim}
+ {tstart+tstep} {1.0+0.4*trim}
+ {tstart+tstep+tedge} {1.2+0.2*trim}
+ {tstart+2*tstep} {1.2+0.2*trim}
+ {tstart+2*tstep+tedge} 1.4
+ {tstart+3*tstep} 1.4
+ {tstart+3*tstep+tedge} {1.6-0.2*trim}
+ {tstart+4*tstep} {1.6-0.2*trim})

.control
save v(rf_out) v(det_p) v(det_n) v(vdrain_board) v(vdd_board)
let period = 1/1.95e9
let tend = tstart + 4*tstep

* stepped run at the corner
* A 4 ps step moves err_db by 0.004 dB from a 2 ps run at slow_hot.
tran 4p $&tend
let reading = v(det_p) - v(det_n)
let rf_cos = v(rf_out)*cos(2*pi*1.95e9*time)
let rf_sin = v(rf_out)*sin(2*pi*1.95e9*time)
let temperature = @r.xfix.rload[temp]
echo "temperature = $&temperature"
echo "temperature $&temperature" > det_steps.txt

* reading, output power and settling slope at the end of each step
foreach k 0 1 2 3 4
  let step_end = tstart + $k*tstep
  let window = step_end - 8*period
  let late = step_end - 4*period
  let early_end = step_end - 3e-9
  let early = early_end - 4*period
  meas tran step_reading avg reading from=$&window to=$&step_end
  meas tran step_cos integ rf_cos from=$&window to=$&step_end
  meas tran step_sin integ rf_sin from=$&window to=$&step_end
  meas tran late_reading avg reading from=$&late to=$&step_end
  meas tran early_reading avg reading from=$&early to=$&early_end
  let amplitude = 2*sqrt(step_cos^2 + step_sin^2)/(8*period)
  let step_power = amplitude^2/(2*50)
  let slope = (late_reading - early_reading)*1e3/3
  * A find at the last time point can fall outside the run, so average instead.
  meas tran step_vdrain avg v(vdrain_board) from=$&window to=$&step_end
  echo "step $&step_vdrain $&step_reading $&step_power $&slope" >> det_steps.txt
end

* trim run on the same part at 27 C, 1.2 V and 1.4 V drain supply
alterparam trim=1
alterparam vdd=1.2
reset
option temp=27
tran 4p $&ttrim
let reading = v(det_p) - v(det_n)
let rf_cos = v(rf_out)*cos(2*pi*1.95e9*time)
let rf_sin = v(rf_out)*sin(2*pi*1.95e9*time)
let trim_temperature = @r.xfix.rload[temp]
let window = ttrim - 8*period
meas tran trim_vdrain avg v(vdrain_board) from=$&window to=$&ttrim
meas tran trim_vdd avg v(vdd_board) from=$&window to=$&ttrim
meas tran trim_reading avg reading from=$&window to=$&ttrim
meas tran trim_cos integ rf_cos from=$&window to=$&ttrim
meas tran trim_sin integ rf_sin from=$&window to=$&ttrim
let amplitude = 2*sqrt(trim_cos^2 + trim_sin^2)/(8*period)
let trim_power = amplitude^2/(2*50)
echo "temperature $&trim_temperature" > det_trim.txt
echo "vdd $&trim_vdd" >> det_trim.txt
echo "trim $&trim_vdrain $&trim_reading $&trim_power" >> det_trim.txt
.endc
.end
