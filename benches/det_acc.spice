* Detector accuracy over the drain supply steps

.include ../circuits/pa_top.spice
.include pa_fixture.spice

* step timing and the trim switch
* A step holds 15 ns because the reading needs about 8 ns at slow_hot to come
* within 0.5 mV, and the last 4 ns are averaged. At 12 ns the late slope turns
* positive. The first step and the trim run get 30 ns from the operating point,
* because the gate's reference starts only when the drive toggles, and the
* output then needs about 24 ns at slow_cold to come within 0.1 dB. Against
* 40 ns, err_db moves by less than 0.006 dB at slow_cold and slow_hot.
.param tstart=30n tstep=15n tedge=1n trim=0
.csparam tstart={tstart}
.csparam tstep={tstep}

* PA on the test board
Xpa rf_in rf_out pa_en det_en det_p det_n vdd vss vdrain pgnd pa_top
Xfix rf_in rf_out pa_en det_en det_p det_n vdd vss vdrain pgnd vdd_board vdrain_board pa_en_board det_en_board pa_fixture

* supplies and enables
* The enables are high from the operating point on, so the run starts with the
* gate bias settled. The enable edge belongs to the startup bench.
Vvdd vdd_board 0 {vdd}
Vpa_en pa_en_board 0 {vdd}
Vdet_en det_en_board 0 {vdd}

* drain supply steps, all at 0.8 V in the trim run
Vvdrain vdrain_board 0 pwl(
+ 0 {0.5+0.3*trim}
+ {tstart} {0.5+0.3*trim}
+ {tstart+tedge} {0.6+0.2*trim}
+ {tstart+tstep} {0.6+0.2*trim}
+ {tstart+tstep+tedge} {0.7+0.1*trim}
+ {tstart+2*tstep} {0.7+0.1*trim}
+ {tstart+2*tstep+tedge} 0.8
+ {tstart+3*tstep} 0.8
+ {tstart+3*tstep+tedge} {0.9-0.1*trim}
+ {tstart+4*tstep} {0.9-0.1*trim})

.control
save v(rf_out) v(det_p) v(det_n) v(vdrain_board) v(vdd_board)
let period = 1/1.95e9
let tend = tstart + 4*tstep

* stepped run at the corner
* A 4 ps step moves err_db by less than 0.003 dB from a 2 ps run.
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

* trim run on the same part at 27 C, 1.2 V and 0.8 V drain supply
alterparam trim=1
alterparam vdd=1.2
reset
option temp=27
tran 4p $&tstart
let reading = v(det_p) - v(det_n)
let rf_cos = v(rf_out)*cos(2*pi*1.95e9*time)
let rf_sin = v(rf_out)*sin(2*pi*1.95e9*time)
let trim_temperature = @r.xfix.rload[temp]
let window = tstart - 8*period
meas tran trim_vdrain avg v(vdrain_board) from=$&window to=$&tstart
meas tran trim_vdd avg v(vdd_board) from=$&window to=$&tstart
meas tran trim_reading avg reading from=$&window to=$&tstart
meas tran trim_cos integ rf_cos from=$&window to=$&tstart
meas tran trim_sin integ rf_sin from=$&window to=$&tstart
let amplitude = 2*sqrt(trim_cos^2 + trim_sin^2)/(8*period)
let trim_power = amplitude^2/(2*50)
echo "temperature $&trim_temperature" > det_trim.txt
echo "vdd $&trim_vdd" >> det_trim.txt
echo "trim $&trim_vdrain $&trim_reading $&trim_power" >> det_trim.txt
.endc
.end
