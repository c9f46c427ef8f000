`timescale 1ns/1ps

// Seeded random requests against the reference model

module pa_seq_tb;

    localparam real PERIOD = 3.28;
    localparam int RF_CYCLE = 2;
    localparam int BIAS_CYCLE = 3;
    localparam int FAST_END_CYCLE = 10;
    localparam int READY_CYCLE = 16;
    localparam int REQUESTS = 2000;
    localparam int SEED = 20261;
    localparam int CYCLES_AFTER_EN = 8;
    localparam int MAX_REPORTS = 20;

    logic clk = 1'b0;
    logic clk_enable = 1'b1;
    logic rst_n = 1'b1;
    logic en = 1'b0;

    logic drv_on, rf_on, clamp, bias_on, fast, ready;
    logic ref_drv_on, ref_rf_on, ref_clamp, ref_bias_on, ref_fast, ref_ready;
    wire [5:0] outs = {drv_on, rf_on, clamp, bias_on, fast, ready};
    wire [5:0] expected = {ref_drv_on, ref_rf_on, ref_clamp, ref_bias_on, ref_fast, ref_ready};
    string names[6] = '{"ready", "fast", "bias_on", "clamp", "rf_on", "drv_on"};

    // The mapped netlist has no parameters left.
`ifdef GATE_LEVEL
    pa_seq dut (.*);
`else
    pa_seq #(
        .RF_CYCLE(RF_CYCLE),
        .BIAS_CYCLE(BIAS_CYCLE),
        .FAST_END_CYCLE(FAST_END_CYCLE),
        .READY_CYCLE(READY_CYCLE)
    ) dut (.*);
`endif

    pa_seq_ref #(
        .RF_CYCLE(RF_CYCLE),
        .BIAS_CYCLE(BIAS_CYCLE),
        .FAST_END_CYCLE(FAST_END_CYCLE),
        .READY_CYCLE(READY_CYCLE)
    ) model (
        .clk, .rst_n, .en,
        .drv_on(ref_drv_on), .rf_on(ref_rf_on), .clamp(ref_clamp),
        .bias_on(ref_bias_on), .fast(ref_fast), .ready(ref_ready)
    );

    // Clock, held low while stopped
    initial begin
        forever begin
            #(PERIOD / 2);
            if (clk_enable)
                clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
        end
    end

    int failures = 0;
    int reports = 0;
    int clocks = 0;

    task automatic fail(input string what);
        failures++;
        if (reports < MAX_REPORTS)
            $display("FAIL at %.2f ns: %s", $realtime, what);
        reports++;
    endtask

    // Comparison on every clock
    always @(negedge clk) begin
        clocks++;
        for (int i = 0; i < 6; i++)
            if (outs[i] !== expected[i])
                fail($sformatf("%s is %b, model %b", names[i], outs[i], expected[i]));
    end

    // Outputs move only on a rising clock edge or at reset.
    realtime last_edge = -1;
    realtime last_reset = -1;
    always @(posedge clk) last_edge = $realtime;
    always @(negedge rst_n) last_reset = $realtime;
    always @(outs) begin
        #0;
        if ($realtime != last_edge && $realtime != last_reset && $realtime > 0)
            fail($sformatf("outputs changed to %b between clock edges", outs));
    end

    // Coverage of the wake steps at which a request ends
    int ended_at[READY_CYCLE + 1];
    int stops = 0;
    int resets = 0;
    always @(model.sleep_from) begin
        if (model.sleep_from >= 0)
            ended_at[model.sleep_from]++;
    end

    // Random numbers
    int seed = SEED;

    function automatic int pick(input int low, input int high);
        int unsigned value = $random(seed);
        return low + value % (high - low + 1);
    endfunction

    function automatic real fraction();
        return 0.05 + 0.9 * pick(0, 1000) / 1000.0;
    endfunction

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
        #(fraction() * PERIOD);
    endtask

    task automatic stop_clock();
        repeat (CYCLES_AFTER_EN) @(posedge clk);
        clk_enable = 1'b0;
        #(pick(3, 30) * PERIOD + PERIOD / 4);
        clk_enable = 1'b1;
        stops++;
    endtask

    initial begin
        int kind;
        real start, stop;

        // Power-up reset with the clock running
        #(0.3 * PERIOD) rst_n = 1'b0;
        cycles(4);
        rst_n = 1'b1;
        cycles(4);

        for (int request = 0; request < REQUESTS; request++) begin
            kind = pick(0, 9);
            start = fraction();
            @(posedge clk);
            #(start * PERIOD);
            en = 1'b1;
            case (kind)
                // Shorter than a clock, and ending clear of an edge, so it spans one
                // edge or none.
                0, 1: begin
                    stop = fraction();
                    if (stop <= start)
                        @(posedge clk);
                    else
                        stop = stop - start;
                    #(stop * PERIOD);
                end
                // ending in the wake sequence
                2, 3, 4, 5: cycles(pick(0, READY_CYCLE + 1));
                // long
                6, 7: cycles(pick(READY_CYCLE + 2, 80));
                // reset partway, with en high or low on release
                8: begin
                    cycles(pick(0, READY_CYCLE + 6));
                    rst_n = 1'b0;
                    resets++;
                    cycles(pick(0, 3));
                    en = pick(0, 1);
                    cycles(pick(0, 2));
                    rst_n = 1'b1;
                    cycles(pick(0, READY_CYCLE + 4));
                end
                // back to back, so the next request lands in the sleep steps
                9: cycles(pick(READY_CYCLE - 4, READY_CYCLE + 4));
            endcase
            en = 1'b0;

            if (pick(0, 3) == 0)
                stop_clock();
            else if (kind == 9)
                cycles(pick(0, 3));
            else
                cycles(pick(0, 30));
        end
        cycles(READY_CYCLE + 8);

        for (int step = 0; step <= READY_CYCLE; step++)
            if (ended_at[step] == 0)
                fail($sformatf("no request ended at wake step %0d", step));
        if (stops == 0 || resets == 0)
            fail("no clock stop or no reset was exercised");

        $display("%0d requests, %0d clocks, %0d clock stops, %0d resets", REQUESTS, clocks, stops, resets);
        $write("requests ended at wake steps 0 to %0d:", READY_CYCLE);
        for (int step = 0; step <= READY_CYCLE; step++)
            $write(" %0d", ended_at[step]);
        $display("");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
