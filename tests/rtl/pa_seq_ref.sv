`timescale 1ns/1ps

// Reference model of the wake and sleep sequence, written from the sequence table
// (datasheet, Wake and sleep sequence) rather than from the RTL. While waking, every output is a function
// of the number of edges since drv_on rose. Once the synchronised request is low,
// each edge takes the next sleep step whose controls are still up, and a new request
// is taken only once drv_on has fallen. The core select lp_on is the synchronised lp
// as it was when drv_on rose, and it falls with drv_on. An upset of the sequencer's
// state or of one of its controls starts the same walk down from the controls as they
// are, except that a flipped lp_on goes unnoticed until the burst ends, because either
// core is legal while drv_on is up.

module pa_seq_ref #(
    parameter int RF_CYCLE = 2,
    parameter int BIAS_CYCLE = 3,
    parameter int FAST_END_CYCLE = 10,
    parameter int READY_CYCLE = 16
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic lp,
    output logic drv_on,
    output logic rf_on,
    output logic clamp,
    output logic bias_on,
    output logic fast,
    output logic ready,
    output logic lp_on
);

    typedef enum {OFF, UP, DOWN} phase_t;

    phase_t phase;
    int step;
    int sleep_step;
    int sleep_from;
    logic first_stage, second_stage;
    logic request;
    logic lp_first, lp_second;
    logic mode;

    task automatic sleep_levels();
        {drv_on, rf_on, clamp, bias_on, fast, ready} = 6'b001000;
    endtask

    task automatic wake_levels();
        drv_on = 1'b1;
        rf_on = step >= RF_CYCLE;
        clamp = step < RF_CYCLE;
        bias_on = step >= BIAS_CYCLE;
        fast = step >= BIAS_CYCLE && step < FAST_END_CYCLE;
        ready = step >= READY_CYCLE;
    endtask

    initial sleep_from = -1;

    // Controls indexed as {lp_on, drv_on, rf_on, clamp, bias_on, fast, ready}, and no
    // flip for an upset of the state. Only lp_on flipped on its own leaves a burst running.
    task automatic upset(input logic [6:0] flip);
        {lp_on, drv_on, rf_on, clamp, bias_on, fast, ready} ^= flip;
        if (flip != 7'b1000000 || phase == OFF)
            phase = DOWN;
    endtask

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first_stage = 1'b0;
            second_stage = 1'b0;
            lp_first = 1'b0;
            lp_second = 1'b0;
            phase = OFF;
            step = 0;
            sleep_levels();
            lp_on = 1'b0;
        end else begin
            // Synchronisers
            request = second_stage;
            second_stage = first_stage;
            first_stage = en;
            mode = lp_second;
            lp_second = lp_first;
            lp_first = lp;

            if (phase == UP && !request) begin
                phase = DOWN;
                sleep_from = step;
            end

            case (phase)
                OFF: begin
                    if (request) begin
                        phase = UP;
                        step = 0;
                        wake_levels();
                        lp_on = mode;
                    end
                end

                UP: begin
                    if (step < READY_CYCLE)
                        step++;
                    wake_levels();
                end

                // sleep steps 1 to 3: drive off, gate clamped and bias cut, header off
                DOWN: begin
                    if (rf_on || ready) begin
                        rf_on = 1'b0;
                        ready = 1'b0;
                        sleep_step = 1;
                    end else if (!clamp || bias_on || fast) begin
                        clamp = 1'b1;
                        bias_on = 1'b0;
                        fast = 1'b0;
                        sleep_step = 2;
                    end else begin
                        drv_on = 1'b0;
                        lp_on = 1'b0;
                        phase = OFF;
                        sleep_step = 3;
                    end
                end
            endcase
        end
    end

endmodule
