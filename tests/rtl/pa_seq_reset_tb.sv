`timescale 1ns/1ps

// Unknown outputs from each assertion of rst_n until the next request, and the reset levels

module pa_seq_reset_tb;

    localparam real PERIOD = 3.28;
    localparam int READY_CYCLE = 16;

    logic clk = 1'b0;
    logic clk_enable = 1'b0;
    logic rst_n;
    localparam logic [6:0] SLEEP_LEVELS = 7'b0001000;

    logic en = 1'b0;
    logic lp = 1'b0;
    logic drv_on, rf_on, clamp, bias_on, fast, ready, lp_on;
    wire [6:0] outs = {lp_on, drv_on, rf_on, clamp, bias_on, fast, ready};

    pa_seq dut (.*);

    always #(PERIOD / 2) clk = clk_enable ? ~clk : 1'b0;

    int unknowns = 0;
    int failures = 0;
    int samples = 0;
    bit counting = 1'b0;

    task automatic count_unknowns();
        samples++;
        for (int i = 0; i < 7; i++)
            if (outs[i] !== 1'b0 && outs[i] !== 1'b1)
                unknowns++;
    endtask

    task automatic check_levels(input string when);
        if (outs !== SLEEP_LEVELS) begin
            failures++;
            $display("FAIL %s: outputs %b in reset, expected %b", when, outs, SLEEP_LEVELS);
        end
    endtask

    always @(negedge clk)
        if (counting)
            count_unknowns();

    // Assert rst_n away from the clock edges, hold it, release it and count until the
    // next request. The outputs must be at their sleep levels for the whole reset.
    task automatic reset_once(input int hold_cycles, input string when);
        int counted = unknowns;
        @(negedge clk);
        #(0.2 * PERIOD);
        rst_n = 1'b0;
        en = 1'b0;
        lp = 1'b0;
        counting = 1'b1;
        #0.05;
        count_unknowns();
        check_levels(when);
        repeat (hold_cycles) begin
            @(negedge clk);
            check_levels(when);
        end
        #(0.3 * PERIOD);
        rst_n = 1'b1;
        repeat (READY_CYCLE) @(negedge clk);
        counting = 1'b0;
        $display("reset %s: %0d unknown outputs", when, unknowns - counted);
    endtask

    // lp_on must be up when rst_n falls, so its reset level is seen.
    task automatic request(input int length);
        @(negedge clk);
        en = 1'b1;
        lp = 1'b1;
        repeat (length) @(negedge clk);
        if (lp_on !== 1'b1) begin
            failures++;
            $display("FAIL: lp_on is %b before the reset, expected 1", lp_on);
        end
    endtask

    initial begin
        // Power-up: rst_n unknown for the first picosecond and low from then on, and the
        // clock still until reset is released
        #0.001 rst_n = 1'b0;
        for (int sample = 0; sample < 4; sample++) begin
            #(PERIOD / 2);
            count_unknowns();
            check_levels("at power-up");
        end
        $display("reset at power-up, clock still: %0d unknown outputs", unknowns);
        clk_enable = 1'b1;
        repeat (2) @(negedge clk);
        #(0.3 * PERIOD);
        rst_n = 1'b1;
        counting = 1'b1;
        repeat (READY_CYCLE) @(negedge clk);
        counting = 1'b0;

        // During the wake sequence, once awake, and in the sleep steps
        request(6);
        reset_once(2, "during wake-up");
        request(READY_CYCLE + 8);
        reset_once(1, "while awake");
        request(READY_CYCLE + 8);
        en = 1'b0;
        repeat (3) @(negedge clk);
        reset_once(3, "in the sleep steps");

        $display("%0d samples", samples);
        $display("reset_unknowns = %0d", unknowns);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
