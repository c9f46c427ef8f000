`timescale 1ns/1ps

// pa_seq as ngspice's d_cosim runs it, with the reset made visible at power-up.
// ivlng sets every input to 0 before the first process starts, so a reset held low
// from time zero gives the flip-flops no falling edge and they stay unknown. rst_n
// therefore reaches the sequencer 1 ps late, which makes that start an edge at 1 ps.

module pa_seq_cosim (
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

    wire rst_n_late;
    assign #0.001 rst_n_late = rst_n;

    pa_seq sequencer (
        .clk, .rst_n(rst_n_late), .en, .lp,
        .drv_on, .rf_on, .clamp, .bias_on, .fast, .ready, .lp_on
    );

endmodule
