`timescale 1ns/1ps

// Wake/sleep sequencer of the silepa power amplifier, clocked at carrier/8 and
// powered from the always-on VDD. The transmit request en and the low-power mode select
// lp are synchronised by two flip-flops each, and a cycle counter then brings up the
// driver header, the drive enable with the clamp release, the gate bias with its
// fast-charge divider and finally ready. The core select lp_on takes lp on the edge that
// raises drv_on and falls with drv_on, so a change of lp during a burst waits for the
// next one. Whenever the request is low, or the state and the controls disagree (an
// illegal state, or a control up while asleep), the sequencer walks back down one clock
// cycle per step from the controls that are up, and a new request is held off until the
// driver header is off again.

module pa_seq #(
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

    localparam int COUNT_WIDTH = $clog2(READY_CYCLE + 2);

    // State codes. Synthesis keeps them, because the recovery below is written for
    // the three illegal codes of this encoding and a one-hot recoding would add others.
    localparam logic [2:0] ASLEEP = 3'd0;
    localparam logic [2:0] WAKING = 3'd1;
    localparam logic [2:0] AWAKE = 3'd2;
    localparam logic [2:0] SLEEP_BIAS = 3'd3;
    localparam logic [2:0] SLEEP_DRIVER = 3'd4;

    (* fsm_encoding = "none" *)
    logic [2:0] state;
    logic [COUNT_WIDTH-1:0] count;
    logic en_meta, en_sync;
    logic lp_meta, lp_sync;

    // Controls in the order drv_on, rf_on, clamp, bias_on, fast, ready
    localparam logic [5:0] SLEEP_LEVELS = 6'b001000;
    wire [5:0] controls = {drv_on, rf_on, clamp, bias_on, fast, ready};

    // Levels once count edges have passed since drv_on rose
    function automatic logic [5:0] wake_levels(input logic [COUNT_WIDTH-1:0] step);
        return {1'b1, step > RF_CYCLE, step <= RF_CYCLE, step > BIAS_CYCLE,
                step > BIAS_CYCLE && step <= FAST_END_CYCLE, step > READY_CYCLE};
    endfunction

    // A state holds only with the controls it implies. Any other combination, such as
    // an illegal code, a control up while asleep or a count out of range, takes the
    // sleep steps below. A burst may run on either core, so lp_on is checked only asleep.
    wire waking = state == WAKING && count != '0 && count <= COUNT_WIDTH'(READY_CYCLE)
                  && controls == wake_levels(count);
    wire awake = state == AWAKE && controls == wake_levels(COUNT_WIDTH'(READY_CYCLE + 1));
    wire asleep = state == ASLEEP && controls == SLEEP_LEVELS && !lp_on;

    // Request and mode synchronisers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
            lp_meta <= 1'b0;
            lp_sync <= 1'b0;
        end else begin
            en_meta <= en;
            en_sync <= en_meta;
            lp_meta <= lp;
            lp_sync <= lp_meta;
        end
    end

    // Sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= ASLEEP;
            count <= '0;
            {drv_on, rf_on, clamp, bias_on, fast, ready} <= SLEEP_LEVELS;
            lp_on <= 1'b0;
        end else if (en_sync && waking) begin
            count <= count + 1'b1;
            {drv_on, rf_on, clamp, bias_on, fast, ready} <= wake_levels(count + 1'b1);
            if (count == COUNT_WIDTH'(READY_CYCLE))
                state <= AWAKE;
        end else if (en_sync && awake) begin
            state <= AWAKE;
        end else if (asleep) begin
            if (en_sync) begin
                count <= COUNT_WIDTH'(1);
                {drv_on, rf_on, clamp, bias_on, fast, ready} <= wake_levels(COUNT_WIDTH'(1));
                lp_on <= lp_sync;
                state <= WAKING;
            end
        end else if (rf_on || ready) begin
            // Sleep steps, one an edge, skipping those whose controls are already down,
            // so any state reaches the sleep levels within three edges
            rf_on <= 1'b0;
            ready <= 1'b0;
            state <= SLEEP_BIAS;
        end else if (!clamp || bias_on || fast) begin
            clamp <= 1'b1;
            bias_on <= 1'b0;
            fast <= 1'b0;
            state <= SLEEP_DRIVER;
        end else begin
            drv_on <= 1'b0;
            lp_on <= 1'b0;
            state <= ASLEEP;
        end
    end

endmodule
