# PA controller

`pa_ctrl` (`rtl/pa_ctrl.sv`) sequences the PA's enables for the production tester. It synchronises the tester's requests to its clock, drives `pa_en` and `det_en` of the die, and raises `det_ready` once the PA output and the detector reading have settled, so the tester knows when it can read `det_p` and `det_n`.

## Ports

| Port | Direction | Clock | Function |
|---|---|---|---|
| clk | input | | tester clock, 50 MHz |
| rst_n | input | asynchronous | active-low reset, clears every output |
| tx_en | input | asynchronous | transmit request, synchronised by two flip-flops |
| test_en | input | asynchronous | test-mode request, synchronised by two flip-flops |
| supply_step | input | asynchronous | pulse that marks a drain-supply step, synchronised by two flip-flops |
| pa_en | output | clk | enables the drive chain, three rising edges after `tx_en` changes |
| det_en | output | clk | powers the detector, three rising edges after `test_en` changes |
| det_ready | output | clk | the detector reading can be taken |

| Parameter | Value | Reason |
|---|---|---|
| SETTLE_CYCLES | 9 | 180 ns at 50 MHz, about three times the 60 ns that the PA's worst start-up (52 ns at slow_cold) and the detector's settling (8 ns at slow_hot) take together |

## Operation

While `rst_n` is low, `pa_en`, `det_en` and `det_ready` are low. `pa_en` follows `tx_en` and `det_en` follows `test_en`, each three rising clock edges after the request changes. The settle count runs only while both enables are high. `det_ready` rises SETTLE_CYCLES + 1 edges after both enables are high, which is 200 ns at 50 MHz. It falls on the same edge as either enable.

A `supply_step` pulse must be high for at least one clock period. It clears `det_ready` and restarts the count on the third rising edge after the pulse rises. The tester must therefore step `vdrain` no sooner than three clock periods (60 ns) after it raises `supply_step`, so `det_ready` is already low while the supply moves.

## Verification

`logic_sim` runs two Icarus benches (`bash tb/logic_sim.sh`, rows logic_bench and logic_reset):

- `tb/pa_ctrl_tb.sv` compares the outputs after every clock edge with the expected sequence, checks that the outputs change only on a clock edge, and holds `det_ready` against a model of the PA and detector that settles 60 ns after both enables, or 8 ns after a supply step. It drives directed sequences and then 600 seeded random actions, and prints `failures`.
- `tb/pa_ctrl_reset_tb.sv` resets the controller with the clock stopped and with unknown inputs, releases it, and resets it again during a burst. It prints `unknown_outputs`, the number of output samples that are X or Z.

`ctrl_cosim` (`benches/ctrl_cosim.spice`) runs the compiled controller in ngspice through d_cosim and drives `pa_en` and `det_en` of the whole circuit through the test board's enable buffers. The clock is a 50 MHz source with 200 ps edges, buffered by two inverters. `make cosim` builds the controller's `build/cosim/pa_ctrl_cosim.vvp`, which the bench loads. The bench prints `ready_margin_ns`, the time from the reading settling within 0.1 dB of its final value to `det_ready` rising. The row ready_after_settling requires it to be at least 0 at every corner.

## Results

The figures below come from the clean-clone `.ci/run` of commit f4bb226 (SIGNOFF PASS). The ctrl_cosim runs simulate the seven drawn blocks from their extracted layouts and `pa_supply`, `det_peak` and `det_buf` from their schematics.

| Figure | Limit | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| failures (logic_sim) | at most 0 | 0 | | | |
| unknown_outputs (logic_sim) | at most 0 | 0 | | | |
| ready_margin_ns (ctrl_cosim) | at least 0 | 166.1 | 143.0 | 150.2 | 175.3 |
| reading_settle_ns, from the on-die pa_en edge (ctrl_cosim) | | 33.8 | 56.9 | 49.7 | 24.6 |
| ready_after_enable_ns (ctrl_cosim) | | 199.9 | 199.9 | 199.9 | 199.9 |

The reading needs 57 ns at slow_cold to come within 0.1 dB, so the count of 9 cycles leaves about 143 ns of margin there.
