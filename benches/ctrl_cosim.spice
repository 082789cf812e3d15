* Controller driving the whole PA through d_cosim

.include ../circuits/pa_top.spice
.include pa_fixture.spice

* board supplies and the tester's controls
* tx_en and test_en rise together at 25 ns, between clock edges, so the
* detector bias and the PA start from cold at the same time.
Vvdd vdd_board 0 {vdd}
Vvdrain vdrain_board 0 {vdrain}
Vclk clk_board 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
Vrst rst_board 0 pwl(0 0 15n 0 15.2n {vdd})
Vtx tx_board 0 pwl(0 0 25n 0 25.2n {vdd})
Vtest test_board 0 pwl(0 0 25n 0 25.2n {vdd})
Vstep step_board 0 0

* clock buffer
XclkA clk_b clk_board vdd_board 0 bench_inv
XclkB clk clk_b vdd_board 0 bench_inv

* controller and its bridges
* The bridge and controller delays are set here because XSPICE defaults them
* to 1 ns.
.model ctrl_in_bridge adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model ctrl_out_bridge dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/pa_ctrl_cosim.vvp"] delay=100p
Ain [clk rst_board tx_board test_board step_board] [d_clk d_rst d_tx d_test d_step] ctrl_in_bridge
Actrl [d_clk d_rst d_tx d_test d_step] [d_pa_en d_det_en d_ready] ctrl_logic
Aout [d_pa_en d_det_en d_ready] [pa_en_board det_en_board det_ready] ctrl_out_bridge
Rready det_ready 0 1meg

* PA on the test board
Xpa rf_in rf_out pa_en det_en det_p det_n vdd vss vdrain pgnd pa_top
Xfix rf_in rf_out pa_en det_en det_p det_n vdd vss vdrain pgnd
+ vdd_board vdrain_board pa_en_board det_en_board pa_fixture

.control
save det_p det_n det_ready pa_en

* start-up, settle count and 30 ns past det_ready
tran 4p 300n
let reading = v(det_p) - v(det_n)
wrdata ctrl_cosim.txt reading v(det_ready) v(pa_en)
.endc
.end
