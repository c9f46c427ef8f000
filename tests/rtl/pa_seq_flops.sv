`timescale 1ns/1ps

// Upsets of the RTL's state and controls, with the interface that scripts/seq_flops.py
// writes for a gate-level netlist. A variable keeps a forced value after release until
// its next assignment, so each upset is released at once and lasts to the next edge.

module pa_seq_flops;

    localparam int STATE_WIDTH = 3;

    logic [STATE_WIDTH-1:0] state_value;
    logic control_value;

    function automatic logic [STATE_WIDTH-1:0] state_code();
        return pa_seq_tb.dut.state;
    endfunction

    task automatic force_state(input logic [STATE_WIDTH-1:0] code);
        state_value = code;
        force pa_seq_tb.dut.state = state_value;
        release pa_seq_tb.dut.state;
    endtask

    task automatic flip_control(input int index);
        control_value = ~pa_seq_tb.outs[index];
        case (index)
            6: begin force pa_seq_tb.dut.lp_on = control_value; release pa_seq_tb.dut.lp_on; end
            5: begin force pa_seq_tb.dut.drv_on = control_value; release pa_seq_tb.dut.drv_on; end
            4: begin force pa_seq_tb.dut.rf_on = control_value; release pa_seq_tb.dut.rf_on; end
            3: begin force pa_seq_tb.dut.clamp = control_value; release pa_seq_tb.dut.clamp; end
            2: begin force pa_seq_tb.dut.bias_on = control_value; release pa_seq_tb.dut.bias_on; end
            1: begin force pa_seq_tb.dut.fast = control_value; release pa_seq_tb.dut.fast; end
            0: begin force pa_seq_tb.dut.ready = control_value; release pa_seq_tb.dut.ready; end
            default: $fatal(1, "no control flip-flop at index %0d", index);
        endcase
    endtask

    task automatic release_all();
    endtask

endmodule
