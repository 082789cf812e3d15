// Enable sequencer bench with a PA and detector model

`timescale 1ns/1ps

module pa_ctrl_tb;

    localparam realtime CLOCK_PERIOD = 20ns;
    localparam int      RANDOM_ACTIONS = 600;
    localparam int      SEED = 20261;

    // PA and detector response
    // The PA output settles 52 ns after pa_en rises (startup bench, slow_cold)
    // and the reading 8 ns after that or after a drain-supply step (det_acc,
    // slow_hot). Both are the worst transistor figures.
    localparam realtime PA_STARTUP = 52ns;
    localparam realtime DET_SETTLE = 8ns;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic tx_en = 1'b0;
    logic test_en = 1'b0;
    logic supply_step = 1'b0;
    logic pa_en, det_en, det_ready;

    int settle_cycles;
    int failures = 0;
    int ready_rises = 0;
    int supply_steps = 0;
    int seed = SEED;
    realtime last_edge = 0;
    realtime pa_on_at = 0;
    realtime det_on_at = 0;
    realtime supply_at = -1us;
    realtime least_slack = 1us;

    pa_ctrl dut (
        .clk(clk), .rst_n(rst_n), .tx_en(tx_en), .test_en(test_en), .supply_step(supply_step),
        .pa_en(pa_en), .det_en(det_en), .det_ready(det_ready)
    );

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    initial settle_cycles = dut.SETTLE_CYCLES;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %0.1f ns: %s", $realtime, message);
    endtask

    // model of the PA and detector
    always @(posedge pa_en) pa_on_at = $realtime;
    always @(posedge det_en) det_on_at = $realtime;

    function automatic realtime settled_at();
        realtime latest;
        latest = pa_on_at + PA_STARTUP;
        if (det_on_at > latest) latest = det_on_at;
        if (supply_at > latest) latest = supply_at;
        return latest + DET_SETTLE;
    endfunction

    function automatic bit model_settled();
        return pa_en === 1'b1 && det_en === 1'b1 && $realtime >= settled_at();
    endfunction

    // expected outputs from the inputs seen at each edge
    bit [2:0] tx_seen, test_seen;
    bit [3:0] step_seen;
    bit       both_before;
    int       run;
    bit       expect_pa, expect_det, expect_ready;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tx_seen = '0;
            test_seen = '0;
            step_seen = '0;
            both_before = 1'b0;
            run = 0;
            {expect_pa, expect_det, expect_ready} = '0;
        end else begin
            last_edge = $realtime;
            tx_seen = {tx_seen[1:0], tx_en};
            test_seen = {test_seen[1:0], test_en};
            step_seen = {step_seen[2:0], supply_step};
            expect_pa = tx_seen[2];
            expect_det = test_seen[2];
            if (!both_before || !(expect_pa && expect_det) || (step_seen[2] && !step_seen[3]))
                run = 0;
            else
                run++;
            expect_ready = run > settle_cycles;
            both_before = expect_pa && expect_det;
        end
    end

    // compare after each edge
    always @(posedge clk) begin
        #1;
        if (!rst_n && (pa_en !== 1'b0 || det_en !== 1'b0 || det_ready !== 1'b0))
            fail($sformatf("outputs %b%b%b in reset", pa_en, det_en, det_ready));
        if (rst_n && pa_en !== expect_pa)
            fail($sformatf("pa_en %b, expected %b three edges after tx_en", pa_en, expect_pa));
        if (rst_n && det_en !== expect_det)
            fail($sformatf("det_en %b, expected %b three edges after test_en", det_en, expect_det));
        if (rst_n && det_ready !== expect_ready)
            fail($sformatf("det_ready %b, expected %b (run of %0d edges)", det_ready, expect_ready, run));
        if (det_ready === 1'b1 && !model_settled())
            fail($sformatf("det_ready high %0.1f ns before the model settles", settled_at() - $realtime));
    end

    // outputs move only on a clock edge or reset
    always @(pa_en or det_en or det_ready) begin
        if (rst_n === 1'b1 && $realtime != last_edge)
            fail("an output changed between clock edges");
        if (det_ready === 1'b1 && !(pa_en === 1'b1 && det_en === 1'b1))
            fail("det_ready high with an enable low");
    end

    always @(posedge det_ready) begin
        ready_rises++;
        if (!model_settled())
            fail("det_ready rose before the model settled");
        else if ($realtime - settled_at() < least_slack)
            least_slack = $realtime - settled_at();
    end

    // tester actions between clock edges
    task automatic after_edge();
        int offset;
        @(posedge clk);
        offset = 3 + ($unsigned($random(seed)) % 15);
        #(offset * 1ns);
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic set_tx(input bit value);
        after_edge();
        tx_en = value;
    endtask

    task automatic set_test(input bit value);
        after_edge();
        test_en = value;
    endtask

    // pulse supply_step, then step vdrain three edges later
    task automatic step_supply();
        after_edge();
        supply_step = 1'b1;
        after_edge();
        supply_step = 1'b0;
        cycles(2);
        #1;
        if (det_ready !== 1'b0)
            fail("det_ready still high three edges after supply_step");
        supply_at = $realtime;
        supply_steps++;
    endtask

    task automatic expect_low_for(input int count, input string reason);
        repeat (count) begin
            @(posedge clk);
            #2;
            if (det_ready !== 1'b0)
                fail($sformatf("det_ready high %s", reason));
        end
    endtask

    task automatic expect_ready_within(input int count, input string reason);
        int waited;
        waited = 0;
        while (det_ready !== 1'b1 && waited < count) begin
            @(posedge clk);
            #2;
            waited++;
        end
        if (det_ready !== 1'b1)
            fail($sformatf("det_ready never rose %s", reason));
    endtask

    initial begin
        int action;

        // reset with both requests high
        $display("pa_ctrl_tb: SETTLE_CYCLES = %0d, model settles %0.0f ns after both enables",
                 dut.SETTLE_CYCLES, PA_STARTUP + DET_SETTLE);
        $display("pa_ctrl_tb: reset");
        #3 tx_en = 1'b1;
        test_en = 1'b1;
        cycles(5);
        #7 rst_n = 1'b1;
        tx_en = 1'b0;
        test_en = 1'b0;
        cycles(4);

        // transmit alone
        $display("pa_ctrl_tb: pa_en with tx_en, no det_ready without det_en");
        set_tx(1);
        expect_low_for(3 * settle_cycles, "with det_en low");
        set_tx(0);
        cycles(4);

        // test mode alone
        $display("pa_ctrl_tb: det_en with test_en, no det_ready without pa_en");
        set_test(1);
        expect_low_for(3 * settle_cycles, "with pa_en low");

        // both enables
        $display("pa_ctrl_tb: settle count with both enables");
        set_tx(1);
        expect_low_for(settle_cycles, "before the settle count");
        expect_ready_within(8, "after the settle count");

        // drain supply steps, one and then back to back
        $display("pa_ctrl_tb: restart on supply_step");
        step_supply();
        expect_low_for(settle_cycles - 2, "after a supply step");
        expect_ready_within(8, "after a supply step");
        step_supply();
        cycles(3);
        step_supply();
        expect_low_for(settle_cycles - 2, "after two supply steps");
        expect_ready_within(8, "after two supply steps");

        // either enable clears det_ready
        $display("pa_ctrl_tb: det_ready cleared by either enable");
        set_tx(0);
        cycles(3);
        #2 if (det_ready !== 1'b0) fail("det_ready still high after pa_en fell");
        set_tx(1);
        expect_ready_within(settle_cycles + 8, "after pa_en returned");
        set_test(0);
        cycles(3);
        #2 if (det_ready !== 1'b0) fail("det_ready still high after det_en fell");
        set_test(1);
        expect_ready_within(settle_cycles + 8, "after det_en returned");

        // short bursts shorter than the count
        $display("pa_ctrl_tb: bursts shorter than the settle count");
        set_tx(0);
        cycles(2);
        repeat (4) begin
            set_tx(1);
            cycles(settle_cycles / 2);
            set_tx(0);
            cycles(2);
        end
        expect_low_for(4, "after short bursts");

        // seeded random actions
        $display("pa_ctrl_tb: %0d random actions, seed %0d", RANDOM_ACTIONS, SEED);
        for (int index = 0; index < RANDOM_ACTIONS; index++) begin
            action = $unsigned($random(seed)) % 8;
            case (action)
                0, 1: set_tx(~tx_en);
                2, 3: set_test(~test_en);
                4: step_supply();
                default: ;
            endcase
            cycles($unsigned($random(seed)) % (2 * settle_cycles + 8));
        end

        // reset in the middle of a burst
        $display("pa_ctrl_tb: reset during a burst");
        set_tx(1);
        set_test(1);
        cycles(settle_cycles + 6);
        #3 rst_n = 1'b0;
        #1 if (pa_en !== 1'b0 || det_en !== 1'b0 || det_ready !== 1'b0)
            fail("outputs not cleared by an asynchronous reset");
        cycles(3);
        #5 rst_n = 1'b1;
        expect_low_for(settle_cycles, "after reset");
        expect_ready_within(8, "after reset");
        cycles(2);

        if (ready_rises < 10)
            fail($sformatf("det_ready rose only %0d times", ready_rises));
        $display("pa_ctrl_tb: det_ready rose %0d times, %0d supply steps", ready_rises, supply_steps);
        $display("ready_slack_ns = %0.1f", least_slack);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
