`timescale 1ns/1ps

// Wake/sleep sequencer of the silepa power amplifier, clocked at carrier/8 and
// powered from the always-on VDD. The transmit request en is synchronised by two
// flip-flops, and a cycle counter then brings up the driver header, the drive
// enable with the clamp release, the gate bias with its fast-charge divider and
// finally ready. When the request ends, the sequencer walks back down one clock
// cycle per step from wherever the wake had reached, and a new request is held
// off until the driver header is off again.

module pa_seq #(
    parameter int RF_CYCLE = 2,
    parameter int BIAS_CYCLE = 3,
    parameter int FAST_END_CYCLE = 10,
    parameter int READY_CYCLE = 16
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic drv_on,
    output logic rf_on,
    output logic clamp,
    output logic bias_on,
    output logic fast,
    output logic ready
);

    localparam int COUNT_WIDTH = $clog2(READY_CYCLE + 1);

    typedef enum logic [2:0] {
        ASLEEP,
        WAKING,
        AWAKE,
        SLEEP_BIAS,
        SLEEP_DRIVER
    } state_t;

    state_t state;
    logic [COUNT_WIDTH-1:0] count;
    logic en_meta, en_sync;

    // Request synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= en;
            en_sync <= en_meta;
        end
    end

    // Sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= ASLEEP;
            count <= '0;
            drv_on <= 1'b0;
            rf_on <= 1'b0;
            clamp <= 1'b1;
            bias_on <= 1'b0;
            fast <= 1'b0;
            ready <= 1'b0;
        end else begin
            case (state)
                ASLEEP: begin
                    if (en_sync) begin
                        drv_on <= 1'b1;
                        count <= COUNT_WIDTH'(1);
                        state <= WAKING;
                    end
                end

                WAKING, AWAKE: begin
                    // Skip the sleep steps whose controls never came up.
                    if (!en_sync && (rf_on || ready)) begin
                        rf_on <= 1'b0;
                        ready <= 1'b0;
                        state <= SLEEP_BIAS;
                    end else if (!en_sync && (bias_on || fast || !clamp)) begin
                        clamp <= 1'b1;
                        bias_on <= 1'b0;
                        fast <= 1'b0;
                        state <= SLEEP_DRIVER;
                    end else if (!en_sync) begin
                        drv_on <= 1'b0;
                        state <= ASLEEP;
                    end else if (state == WAKING) begin
                        count <= count + 1'b1;
                        if (count == COUNT_WIDTH'(RF_CYCLE)) begin
                            rf_on <= 1'b1;
                            clamp <= 1'b0;
                        end
                        if (count == COUNT_WIDTH'(BIAS_CYCLE)) begin
                            bias_on <= 1'b1;
                            fast <= 1'b1;
                        end
                        if (count == COUNT_WIDTH'(FAST_END_CYCLE))
                            fast <= 1'b0;
                        if (count == COUNT_WIDTH'(READY_CYCLE)) begin
                            ready <= 1'b1;
                            state <= AWAKE;
                        end
                    end
                end

                SLEEP_BIAS: begin
                    clamp <= 1'b1;
                    bias_on <= 1'b0;
                    fast <= 1'b0;
                    state <= SLEEP_DRIVER;
                end

                SLEEP_DRIVER: begin
                    drv_on <= 1'b0;
                    state <= ASLEEP;
                end

                default: state <= ASLEEP;
            endcase
        end
    end

endmodule
