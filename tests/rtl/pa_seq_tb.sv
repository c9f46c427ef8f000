`timescale 1ns/1ps

// Power-up reset, seeded random requests and lp moves, directed lp timing and upsets,
// against the reference model

module pa_seq_tb;

    localparam real PERIOD = 3.28;
    localparam int RF_CYCLE = 2;
    localparam int BIAS_CYCLE = 3;
    localparam int FAST_END_CYCLE = 10;
    localparam int READY_CYCLE = 16;
    localparam int REQUESTS = 2000;
    localparam int SEED = 20261;
    localparam int LP_SEED = 7331;
    localparam int CYCLES_AFTER_EN = 8;
    localparam int MAX_REPORTS = 20;
    localparam int RECOVERY_EDGES = 3;
    // A flipped lp_on in a burst is held until the dropped request has crossed the
    // synchroniser, so its sleep levels come two edges later.
    localparam int HELD_RECOVERY_EDGES = RECOVERY_EDGES + 2;

    // State codes, which synthesis keeps
    localparam logic [2:0] ASLEEP = 3'd0;
    localparam logic [2:0] WAKING = 3'd1;
    localparam logic [2:0] AWAKE = 3'd2;
    localparam logic [2:0] SLEEP_BIAS = 3'd3;
    localparam logic [2:0] SLEEP_DRIVER = 3'd4;
    localparam logic [6:0] SLEEP_LEVELS = 7'b0001000;
    localparam int LP_ON = 6;

    logic clk = 1'b0;
    logic clk_enable = 1'b0;
    logic rst_n;
    logic en = 1'b0;
    logic lp = 1'b0;

    logic drv_on, rf_on, clamp, bias_on, fast, ready, lp_on;
    logic ref_drv_on, ref_rf_on, ref_clamp, ref_bias_on, ref_fast, ref_ready, ref_lp_on;
    wire [6:0] outs = {lp_on, drv_on, rf_on, clamp, bias_on, fast, ready};
    wire [6:0] expected = {ref_lp_on, ref_drv_on, ref_rf_on, ref_clamp, ref_bias_on, ref_fast, ref_ready};
    string names[7] = '{"ready", "fast", "bias_on", "clamp", "rf_on", "drv_on", "lp_on"};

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
        .clk, .rst_n, .en, .lp,
        .drv_on(ref_drv_on), .rf_on(ref_rf_on), .clamp(ref_clamp),
        .bias_on(ref_bias_on), .fast(ref_fast), .ready(ref_ready), .lp_on(ref_lp_on)
    );

    // RTL variables, or the netlist's flip-flops from scripts/seq_flops.py
    pa_seq_flops flops();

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

    // The state the sequencer must hold where the model is
    function automatic logic [2:0] expected_state();
        if (model.phase == model.OFF)
            return ASLEEP;
        if (model.phase == model.UP)
            return model.step < READY_CYCLE ? WAKING : AWAKE;
        return model.sleep_step == 1 ? SLEEP_BIAS : SLEEP_DRIVER;
    endfunction

    // Comparison on every clock. The state is not compared between an upset and the
    // next clock edge.
    bit check_state = 1'b0;
    bit upset_pending = 1'b0;
    always @(negedge clk) begin
        clocks++;
        for (int i = 0; i < 7; i++)
            if (outs[i] !== expected[i])
                fail($sformatf("%s is %b, model %b", names[i], outs[i], expected[i]));
        if (check_state && !upset_pending && flops.state_code() !== expected_state())
            fail($sformatf("state is %b, expected %b", flops.state_code(), expected_state()));
    end

    // Outputs move only on a rising clock edge or at reset, or when an upset forces a
    // control flip-flop and then lets it go.
    realtime last_edge = -1;
    realtime last_reset = -1;
    realtime last_force = -1;
    always @(posedge clk) last_edge = $realtime;
    always @(negedge rst_n) last_reset = $realtime;
    always @(outs) begin
        #0;
        if ($realtime != last_edge && $realtime != last_reset && $realtime != last_force
                && $realtime > 0)
            fail($sformatf("outputs changed to %b between clock edges", outs));
    end

    // The core select on its own, without the model: lp_on holds while drv_on stays up
    // and is low whenever drv_on is. Upsets break both on purpose, so they run unchecked.
    bit check_mode = 1'b0;
    logic last_drv_on, last_lp_on;
    always @(negedge clk) begin
        if (check_mode) begin
            if (drv_on === 1'b0 && lp_on !== 1'b0)
                fail($sformatf("lp_on is %b with drv_on low", lp_on));
            if (last_drv_on === 1'b1 && drv_on === 1'b1 && lp_on !== last_lp_on)
                fail($sformatf("lp_on moved to %b during a burst", lp_on));
        end
        last_drv_on = drv_on;
        last_lp_on = lp_on;
    end

    // Coverage of lp against the bursts
    int held_bursts[2];
    int moved_bursts = 0;
    int deferred_bursts = 0;
    int lp_moves_in_burst = 0;
    int lp_moves_asleep = 0;
    bit lp_moved = 1'b0;
    bit previous_moved = 1'b0;
    bit lp_since_edge = 1'b0;
    logic burst_mode, previous_mode;
    logic lp_at_wake;
    always @(posedge clk) lp_since_edge = 1'b0;
    always @(lp) begin
        lp_since_edge = 1'b1;
        if (check_mode) begin
            if (ref_drv_on === 1'b1) begin
                lp_moves_in_burst++;
                lp_moved = 1'b1;
            end else begin
                lp_moves_asleep++;
            end
        end
    end
    logic last_ref_drv_on = 1'b0;
    always @(negedge clk) begin
        if (check_mode && ref_drv_on === 1'b1 && last_ref_drv_on !== 1'b1) begin
            previous_mode = burst_mode;
            previous_moved = lp_moved;
            burst_mode = ref_lp_on;
            lp_at_wake = lp;
            lp_moved = lp_since_edge;
            if (previous_moved && burst_mode !== previous_mode)
                deferred_bursts++;
        end
        if (check_mode && ref_drv_on === 1'b0 && last_ref_drv_on === 1'b1) begin
            if (lp_moved)
                moved_bursts++;
            else if (lp_at_wake === burst_mode)
                held_bursts[burst_mode]++;
        end
        last_ref_drv_on = ref_drv_on;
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

    // lp draws from its own seed, so the requests are those of the bench without lp
    int lp_seed = LP_SEED;

    function automatic int pick_lp(input int low, input int high);
        int unsigned value = $random(lp_seed);
        return low + value % (high - low + 1);
    endfunction

    function automatic real lp_fraction();
        return 0.05 + 0.9 * pick_lp(0, 1000) / 1000.0;
    endfunction

    // lp held for a few cycles up to a few bursts at a time during the random requests
    bit lp_running = 1'b0;
    initial begin
        wait (lp_running);
        while (lp_running) begin
            case (pick_lp(0, 9))
                0, 1, 2, 3: repeat (pick_lp(1, 4)) @(posedge clk);
                4, 5, 6: repeat (pick_lp(5, 30)) @(posedge clk);
                default: repeat (pick_lp(40, 150)) @(posedge clk);
            endcase
            #(lp_fraction() * PERIOD);
            if (lp_running)
                lp = ~lp;
        end
    end

    task automatic stop_clock();
        repeat (CYCLES_AFTER_EN) @(posedge clk);
        clk_enable = 1'b0;
        #(pick(3, 30) * PERIOD + PERIOD / 4);
        clk_enable = 1'b1;
        stops++;
    endtask

    // Upsets. A point of the sequence is ASLEEP (0), WAKING with count 1 to
    // READY_CYCLE, AWAKE, SLEEP_BIAS or SLEEP_DRIVER.
    localparam int POINTS = READY_CYCLE + 4;
    localparam int AWAKE_POINT = READY_CYCLE + 1;
    localparam int SLEEP_BIAS_POINT = READY_CYCLE + 2;
    typedef enum {STATE_BIT, ILLEGAL_STATE, CONTROL} upset_t;

    int upsets = 0;
    int recovered_after[HELD_RECOVERY_EDGES + 1];

    function automatic logic [2:0] point_state(input int point);
        if (point == 0)
            return ASLEEP;
        if (point <= READY_CYCLE)
            return WAKING;
        if (point == AWAKE_POINT)
            return AWAKE;
        return point == SLEEP_BIAS_POINT ? SLEEP_BIAS : SLEEP_DRIVER;
    endfunction

    function automatic bit at_point(input int point);
        if (point == 0)
            return model.phase == model.OFF && en == 1'b0 && model.second_stage == 1'b0;
        if (point <= AWAKE_POINT)
            return model.phase == model.UP && model.step == point - 1;
        return model.phase == model.DOWN && model.sleep_step == point - AWAKE_POINT;
    endfunction

    // Returns just after the falling clock edge at which the sequence is at the point.
    task automatic reach(input int point);
        int edges = 0;
        en = 1'b0;
        repeat (CYCLES_AFTER_EN) @(negedge clk);
        if (point > 0)
            #(fraction() * PERIOD / 2) en = 1'b1;
        if (point > AWAKE_POINT) begin
            while (!at_point(AWAKE_POINT) && edges++ < 4 * READY_CYCLE)
                @(negedge clk);
            #(fraction() * PERIOD / 2) en = 1'b0;
        end
        while (!at_point(point) && edges++ < 4 * READY_CYCLE)
            @(negedge clk);
        if (!at_point(point))
            fail($sformatf("the sequence never reached point %0d", point));
    endtask

    // One upset between clock edges, then the sleep levels within RECOVERY_EDGES edges
    // (HELD_RECOVERY_EDGES for lp_on in a burst) and a whole wake at the next request
    task automatic upset_once(input int point, input upset_t kind, input int which);
        logic [2:0] from_state;
        logic [6:0] flip = '0;
        string what;
        int recovered = -1;
        int limit = RECOVERY_EDGES;
        bit woke = 1'b0;

        reach(point);
        #(0.25 * PERIOD);
        from_state = flops.state_code();
        if (from_state !== point_state(point))
            fail($sformatf("state is %b at point %0d, expected %b", from_state, point, point_state(point)));
        upset_pending = 1'b1;
        last_force = $realtime;
        case (kind)
            STATE_BIT: begin
                flops.force_state(from_state ^ (3'd1 << which));
                what = $sformatf("state bit %0d", which);
            end
            ILLEGAL_STATE: begin
                flops.force_state(3'(which));
                what = $sformatf("state %b", 3'(which));
            end
            CONTROL: begin
                flops.flip_control(which);
                flip = 7'd1 << which;
                what = $sformatf("%s from %b", names[which], outs[which]);
                if (which == LP_ON && model.phase == model.UP)
                    limit = HELD_RECOVERY_EDGES;
            end
        endcase
        model.upset(flip);
        en = 1'b0;
        upsets++;

        @(posedge clk);
        #0.01;
        last_force = $realtime;
        flops.release_all();
        for (int edge_count = 1; edge_count <= limit; edge_count++) begin
            @(negedge clk);
            upset_pending = 1'b0;
            if (recovered < 0 && outs === SLEEP_LEVELS)
                recovered = edge_count;
            if (edge_count < limit)
                @(posedge clk);
        end
        if (recovered < 0)
            fail($sformatf("%s upset at point %0d: outputs %b after %0d edges", what, point, outs,
                           limit));
        else
            recovered_after[recovered]++;

        // The next request
        repeat (CYCLES_AFTER_EN) @(negedge clk);
        #(fraction() * PERIOD / 2) en = 1'b1;
        repeat (READY_CYCLE + 8) begin
            @(negedge clk);
            woke |= ready === 1'b1;
        end
        en = 1'b0;
        repeat (CYCLES_AFTER_EN) @(negedge clk);
        if (!woke || outs !== SLEEP_LEVELS)
            fail($sformatf("%s upset at point %0d: no whole wake and sleep after it", what, point));
    endtask

    // Directed bursts: en rises now, and lp_on must be wanted from the edge that raises drv_on.
    int directed = 0;

    task automatic burst(input logic wanted, input string what);
        int edges = 0;
        en = 1'b1;
        while (drv_on !== 1'b1 && edges++ < 4)
            @(negedge clk);
        if (drv_on !== 1'b1)
            fail($sformatf("%s: no wake", what));
        else if (lp_on !== wanted)
            fail($sformatf("%s: lp_on is %b at wake, expected %b", what, lp_on, wanted));
        directed++;
    endtask

    task automatic sleep(input string what);
        repeat (READY_CYCLE + 4) @(negedge clk);
        en = 1'b0;
        repeat (CYCLES_AFTER_EN) @(negedge clk);
        if (outs !== SLEEP_LEVELS)
            fail($sformatf("%s: outputs %b after the request", what, outs));
    endtask

    // lp moved lead edges before en is first sampled, or after it for a negative lead.
    // Only a level sampled no later than en reaches lp_on.
    task automatic lp_lead(input logic level, input int lead);
        string what = $sformatf("lp to %b with lead %0d", level, lead);
        en = 1'b0;
        lp = ~level;
        repeat (CYCLES_AFTER_EN) @(posedge clk);
        #(lp_fraction() * PERIOD);
        if (lead >= 0) begin
            lp = level;
            if (lead > 0) begin
                repeat (lead) @(posedge clk);
                #(lp_fraction() * PERIOD);
            end
            burst(level, what);
        end else begin
            en = 1'b1;
            repeat (-lead) @(posedge clk);
            #(lp_fraction() * PERIOD);
            lp = level;
            burst(~level, what);
        end
        sleep(what);
    endtask

    // lp moved partway through a burst, which keeps its core, then the next burst
    task automatic lp_in_burst(input logic level);
        string what = $sformatf("lp to %b in a burst", level);
        lp = ~level;
        repeat (CYCLES_AFTER_EN) @(posedge clk);
        #(lp_fraction() * PERIOD);
        burst(~level, what);
        repeat (pick_lp(1, READY_CYCLE + 2)) @(posedge clk);
        #(lp_fraction() * PERIOD);
        lp = level;
        sleep(what);
        burst(level, {what, ", next burst"});
        sleep(what);
    endtask

    initial begin
        int kind;
        real start, stop;

        // Power-up: rst_n unknown for the first picosecond and low from then on, with the
        // clock still. Every output must reach its sleep level without a clock edge.
        #0.001 rst_n = 1'b0;
        #(2 * PERIOD);
        if (outs !== SLEEP_LEVELS)
            fail($sformatf("outputs %b with rst_n low from power-up and no clock edge", outs));
        check_state = 1'b1;
        clk_enable = 1'b1;
        cycles(4);
        rst_n = 1'b1;
        cycles(4);
        check_mode = 1'b1;
        lp_running = 1'b1;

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
        lp_running = 1'b0;
        cycles(READY_CYCLE + 8);

        for (int level = 0; level < 2; level++) begin
            for (int lead = -2; lead <= 3; lead++)
                lp_lead(level, lead);
            lp_in_burst(level);
        end

        for (int step = 0; step <= READY_CYCLE; step++)
            if (ended_at[step] == 0)
                fail($sformatf("no request ended at wake step %0d", step));
        if (stops == 0 || resets == 0)
            fail("no clock stop or no reset was exercised");
        if (held_bursts[0] == 0 || held_bursts[1] == 0)
            fail("no burst with lp held low or none with lp held high");
        if (moved_bursts == 0 || deferred_bursts == 0 || lp_moves_asleep == 0)
            fail("lp never moved in a burst, never reached the burst after, or never moved asleep");
        check_mode = 1'b0;

        // Every single-bit flip of the state register, every illegal state and every
        // control flipped, from every point of the sequence
        if (flops.STATE_WIDTH != 3)
            fail($sformatf("state register of %0d flip-flops, expected 3", flops.STATE_WIDTH));
        // lp_on is flipped both ways, so its upsets run on both cores.
        for (int point = 0; point < POINTS; point++) begin
            lp = point % 2;
            for (int bit_index = 0; bit_index < 3; bit_index++)
                upset_once(point, STATE_BIT, bit_index);
            for (int code = SLEEP_DRIVER + 1; code < 8; code++)
                upset_once(point, ILLEGAL_STATE, code);
            for (int control = 0; control < LP_ON; control++)
                upset_once(point, CONTROL, control);
            for (int level = 0; level < 2; level++) begin
                lp = level;
                upset_once(point, CONTROL, LP_ON);
            end
        end

        $display("%0d requests, %0d clocks, %0d clock stops, %0d resets", REQUESTS, clocks, stops, resets);
        $write("requests ended at wake steps 0 to %0d:", READY_CYCLE);
        for (int step = 0; step <= READY_CYCLE; step++)
            $write(" %0d", ended_at[step]);
        $display("");
        $display("lp held low in %0d bursts and high in %0d, moved in %0d (%0d next bursts on the other core) and %0d times asleep, %0d directed bursts",
                 held_bursts[0], held_bursts[1], moved_bursts, deferred_bursts, lp_moves_asleep, directed);
        $write("%0d upsets, sleep levels after 1 to %0d edges:", upsets, HELD_RECOVERY_EDGES);
        for (int edge_count = 1; edge_count <= HELD_RECOVERY_EDGES; edge_count++)
            $write(" %0d", recovered_after[edge_count]);
        $display("");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
