`timescale 1ns/1ps

module pa_seq_tb;

    localparam real PERIOD = 3.28;
    localparam int RF_CYCLE = 2;
    localparam int BIAS_CYCLE = 3;
    localparam int FAST_END_CYCLE = 10;
    localparam int READY_CYCLE = 16;

    // Output vector order
    localparam int DRV_ON = 5;
    localparam int RF_ON = 4;
    localparam int CLAMP = 3;
    localparam int BIAS_ON = 2;
    localparam int FAST = 1;
    localparam int READY = 0;
    localparam logic [5:0] SLEEP_LEVELS = 6'b001000;

    logic clk = 1'b0;
    logic rst_n;
    logic en = 1'b0;
    logic drv_on, rf_on, clamp, bias_on, fast, ready;
    wire [5:0] outs = {drv_on, rf_on, clamp, bias_on, fast, ready};

    string names[6] = '{"ready", "fast", "bias_on", "clamp", "rf_on", "drv_on"};

    int passed = 0;
    int failed = 0;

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

    always #(PERIOD / 2) clk = ~clk;

    // Edge counter and output history
    int cycle = 0;
    realtime edge_time = 0;
    int rises[6];
    int falls[6];
    int changes[6];
    logic [5:0] last_outs;
    bit glitch = 1'b0;

    always @(posedge clk) begin
        cycle = cycle + 1;
        edge_time = $realtime;
    end

    always @(outs) begin
        for (int i = 0; i < 6; i++) begin
            if (outs[i] !== last_outs[i] && rst_n === 1'b1) begin
                changes[i]++;
                if (outs[i] === 1'b1) rises[i] = cycle;
                if (outs[i] === 1'b0) falls[i] = cycle;
                if ($realtime != edge_time) glitch = 1'b1;
            end
        end
        last_outs = outs;
    end

    always @(negedge clk) begin
        if (rst_n === 1'b1 && $isunknown(outs)) begin
            $display("FAIL: unknown output %b at %0t", outs, $time);
            failed++;
        end
    end

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL: %s (cycle %0d, outputs %b)", what, cycle, outs);
        end
    endtask

    task automatic clear_history();
        for (int i = 0; i < 6; i++) begin
            rises[i] = -1;
            falls[i] = -1;
            changes[i] = 0;
        end
    endtask

    task automatic wait_cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    // Raise en half a cycle before a clock edge and return the edge number.
    task automatic raise_en(output int sample_cycle);
        @(negedge clk);
        en = 1'b1;
        sample_cycle = cycle + 1;
    endtask

    task automatic drop_en(output int sample_cycle);
        @(negedge clk);
        en = 1'b0;
        sample_cycle = cycle + 1;
    endtask

    task automatic check_asleep(input string when);
        check(outs === SLEEP_LEVELS, {"sleep levels ", when});
    endtask

    task automatic check_wake(input int start, input string when);
        check(rises[DRV_ON] == start, {"drv_on rises at cycle 0 ", when});
        check(rises[RF_ON] == start + RF_CYCLE, {"rf_on rises at its cycle ", when});
        check(falls[CLAMP] == start + RF_CYCLE, {"clamp falls with rf_on ", when});
        check(rises[BIAS_ON] == start + BIAS_CYCLE, {"bias_on rises at its cycle ", when});
        check(rises[FAST] == start + BIAS_CYCLE, {"fast rises with bias_on ", when});
        check(falls[FAST] == start + FAST_END_CYCLE, {"fast falls at its cycle ", when});
        check(rises[READY] == start + READY_CYCLE, {"ready rises at its cycle ", when});
        for (int i = 0; i < 6; i++)
            check(changes[i] == (i == FAST ? 2 : 1), {"single transition of ", names[i], " ", when});
    endtask

    task automatic check_sleep(input int start, input string when);
        check(falls[RF_ON] == start, {"rf_on falls first ", when});
        check(falls[READY] == start, {"ready falls with rf_on ", when});
        check(rises[CLAMP] == start + 1, {"clamp rises second ", when});
        check(falls[BIAS_ON] == start + 1, {"bias_on falls with clamp ", when});
        check(falls[DRV_ON] == start + 2, {"drv_on falls last ", when});
        check(changes[FAST] == 0, {"fast stays low ", when});
    endtask

    // Hold en over a given number of edges, so the sequencer sees it fall at that wake step.
    task automatic abort_at(input int steps, input string when);
        int sample;
        int start;
        clear_history();
        raise_en(sample);
        wait_cycles(steps);
        en = 1'b0;
        wait_cycles(READY_CYCLE + 8);
        start = rises[DRV_ON];
        check(start == sample + 2, {"drv_on rises two edges after sampling ", when});
        if (steps <= RF_CYCLE) begin
            check(changes[RF_ON] == 0 && changes[BIAS_ON] == 0 && changes[FAST] == 0
                  && changes[CLAMP] == 0 && changes[READY] == 0, {"only drv_on moves ", when});
            check(falls[DRV_ON] == start + steps, {"drv_on falls at once ", when});
        end else begin
            check(changes[READY] == 0, {"ready stays low ", when});
            check(falls[RF_ON] == start + steps, {"rf_on falls first ", when});
            check(rises[CLAMP] == start + steps + 1, {"clamp rises second ", when});
            check(steps <= BIAS_CYCLE || falls[BIAS_ON] == start + steps + 1,
                  {"bias_on falls with clamp ", when});
            check(steps <= BIAS_CYCLE || falls[FAST] == start + steps + 1,
                  {"fast falls with clamp ", when});
            check(falls[DRV_ON] == start + steps + 2, {"drv_on falls last ", when});
        end
        check_asleep(when);
        check(!glitch, {"outputs move only on clock edges ", when});
    endtask

    initial begin
        int sample;
        int start;

        // Reset
        clear_history();
        last_outs = outs;
        #0.2 rst_n = 1'b0;
        #0.2;
        check(outs === SLEEP_LEVELS, "reset levels before the first clock edge");
        wait_cycles(4);
        rst_n = 1'b1;
        wait_cycles(4);
        check_asleep("after reset release");
        check(!$isunknown(outs), "no X or Z after reset");

        // Full wake and sleep
        clear_history();
        raise_en(sample);
        wait_cycles(READY_CYCLE + 6);
        start = rises[DRV_ON];
        check(start - sample >= 2 && start - sample <= 3, "request latency of two to three cycles");
        check_wake(start, "on the first wake");
        check(outs === 6'b110101, "awake levels");

        clear_history();
        drop_en(sample);
        wait_cycles(8);
        check(falls[RF_ON] - sample >= 2 && falls[RF_ON] - sample <= 3, "release latency of two to three cycles");
        check_sleep(falls[RF_ON], "on the first sleep");
        check_asleep("after the first sleep");

        // Early ends of the request
        abort_at(1, "when en ends at wake step 1");
        abort_at(5, "when en ends at wake step 5");
        abort_at(RF_CYCLE, "when en ends on the rf_on edge");

        // One-clock request pulse off the clock grid
        clear_history();
        @(posedge clk);
        #(0.3 * PERIOD);
        en = 1'b1;
        #(PERIOD);
        en = 1'b0;
        wait_cycles(READY_CYCLE + 8);
        check(changes[DRV_ON] == 2 && falls[DRV_ON] == rises[DRV_ON] + 1, "one-clock pulse gives a one-cycle drv_on");
        check(changes[RF_ON] == 0 && changes[BIAS_ON] == 0 && changes[FAST] == 0
              && changes[CLAMP] == 0 && changes[READY] == 0, "one-clock pulse moves only drv_on");
        check_asleep("after the one-clock pulse");

        // Re-request while going to sleep
        raise_en(sample);
        wait_cycles(READY_CYCLE + 6);
        clear_history();
        drop_en(sample);
        @(negedge rf_on);
        en = 1'b1;
        wait_cycles(READY_CYCLE + 8);
        start = falls[RF_ON];
        check(rises[CLAMP] == start + 1 && falls[DRV_ON] == start + 2, "sleep completes before the new wake");
        check(rises[DRV_ON] > falls[DRV_ON], "drv_on comes back after it has fallen");
        check(falls[CLAMP] == rises[DRV_ON] + RF_CYCLE && rises[RF_ON] == rises[DRV_ON] + RF_CYCLE,
              "rf_on and clamp follow the new wake");
        check(rises[BIAS_ON] == rises[DRV_ON] + BIAS_CYCLE, "bias_on follows the new wake");
        check(rises[READY] == rises[DRV_ON] + READY_CYCLE, "ready follows the new wake");
        check(outs === 6'b110101, "awake after the re-request");

        // Asynchronous reset while awake
        @(negedge clk);
        #(0.25 * PERIOD);
        rst_n = 1'b0;
        #0.1;
        check(outs === SLEEP_LEVELS, "asynchronous reset while awake");
        en = 1'b0;
        wait_cycles(2);
        rst_n = 1'b1;
        wait_cycles(4);
        check_asleep("after the second reset");

        check(!glitch, "outputs move only on clock edges");
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "pa_seq testbench failed");
        $finish;
    end

    initial begin
        #20000;
        $fatal(1, "pa_seq testbench timed out");
    end

endmodule
