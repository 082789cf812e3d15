// Reset test of the enable sequencer

`timescale 1ns/1ps

module pa_ctrl_reset_tb;

    localparam realtime CLOCK_PERIOD = 20ns;

    logic clk = 1'b0;
    logic rst_n;
    logic tx_en, test_en, supply_step;
    logic pa_en, det_en, det_ready;
    bit   clock_on = 1'b0;
    int   samples = 0;
    int   unknown = 0;

    pa_ctrl dut (
        .clk(clk), .rst_n(rst_n), .tx_en(tx_en), .test_en(test_en), .supply_step(supply_step),
        .pa_en(pa_en), .det_en(det_en), .det_ready(det_ready)
    );

    always #(CLOCK_PERIOD / 2) if (clock_on) clk = ~clk;

    task automatic sample(input string where);
        samples++;
        if ($isunknown(pa_en)) begin unknown++; $display("unknown pa_en %s at %0.1f ns", where, $realtime); end
        if ($isunknown(det_en)) begin unknown++; $display("unknown det_en %s at %0.1f ns", where, $realtime); end
        if ($isunknown(det_ready)) begin unknown++; $display("unknown det_ready %s at %0.1f ns", where, $realtime); end
    endtask

    task automatic sample_edges(input int count, input string where);
        repeat (count) begin
            @(posedge clk);
            #1 sample(where);
        end
    endtask

    initial begin
        // reset with no clock and unknown inputs
        $display("pa_ctrl_reset_tb: reset with the clock stopped and the inputs unknown");
        #2 rst_n = 1'b0;
        #3 sample("in reset before the first clock edge");

        // clocked reset, inputs still unknown
        $display("pa_ctrl_reset_tb: clocked reset with the inputs unknown");
        clock_on = 1'b1;
        sample_edges(5, "in clocked reset");

        // release with known inputs
        $display("pa_ctrl_reset_tb: release and run");
        {tx_en, test_en, supply_step} = '0;
        #5 rst_n = 1'b1;
        sample_edges(6, "after release");
        tx_en = 1'b1;
        test_en = 1'b1;
        sample_edges(dut.SETTLE_CYCLES + 8, "with both requests");
        supply_step = 1'b1;
        sample_edges(2, "with supply_step");
        supply_step = 1'b0;
        sample_edges(dut.SETTLE_CYCLES + 8, "after supply_step");

        // asynchronous reset in a burst, inputs unknown again
        $display("pa_ctrl_reset_tb: asynchronous reset during a burst");
        #4 rst_n = 1'b0;
        {tx_en, test_en, supply_step} = 'x;
        #1 sample("just after the reset edge");
        sample_edges(4, "in reset during a burst");

        $display("pa_ctrl_reset_tb: %0d samples of three outputs", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
