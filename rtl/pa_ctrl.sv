// PA enable sequencer

module pa_ctrl #(
    // 9 cycles of 50 MHz are 180 ns, about three times the 60 ns of the worst
    // start-up (52 ns, slow_cold) and detector settling (8 ns, slow_hot), so
    // the count still covers them with a tester clock of up to 150 MHz.
    parameter int SETTLE_CYCLES = 9
) (
    input  logic clk,
    input  logic rst_n,
    input  logic tx_en,
    input  logic test_en,
    input  logic supply_step,
    output logic pa_en,
    output logic det_en,
    output logic det_ready
);

    localparam int COUNT_WIDTH = $clog2(SETTLE_CYCLES + 1);

    logic [1:0] tx_sync;
    logic [1:0] test_sync;
    logic [2:0] step_sync;
    logic       step_edge;
    logic       enables_next;
    logic [COUNT_WIDTH-1:0] count;

    // synchronise the tester's inputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tx_sync   <= '0;
            test_sync <= '0;
            step_sync <= '0;
        end else begin
            tx_sync   <= {tx_sync[0], tx_en};
            test_sync <= {test_sync[0], test_en};
            step_sync <= {step_sync[1:0], supply_step};
        end
    end

    assign step_edge    = step_sync[1] & ~step_sync[2];
    assign enables_next = tx_sync[1] & test_sync[1];

    // enables
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pa_en  <= 1'b0;
            det_en <= 1'b0;
        end else begin
            pa_en  <= tx_sync[1];
            det_en <= test_sync[1];
        end
    end

    // settle count
    // The count runs only while both enables are high, so it covers the PA's
    // start-up and the detector's settling, and a drain-supply step restarts it.
    // det_ready is cleared from the enables' next values, so it falls on the
    // same edge as the enable that drops, not one cycle later.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count     <= '0;
            det_ready <= 1'b0;
        end else if (!(pa_en && det_en) || !enables_next || step_edge) begin
            count     <= '0;
            det_ready <= 1'b0;
        end else if (count == COUNT_WIDTH'(SETTLE_CYCLES)) begin
            det_ready <= 1'b1;
        end else begin
            count <= count + 1'b1;
        end
    end

endmodule
