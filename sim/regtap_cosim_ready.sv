// regtap_ctrl in d_cosim, started calibrated

`timescale 1ns / 1ps

// The flops start as after a calibration at the middle trim code, in Run with
// ready high, so a deck can begin at a user code.
module regtap_cosim_ready (
    input  wire [13:0] inputs,
    output wire [31:0] select,
    output wire [17:0] control
);

    regtap_cosim core (
        .inputs  (inputs),
        .select  (select),
        .control (control)
    );

    // load the calibrated state at full scale
    initial begin
        core.ctrl.reset_sync   = 2'b11;
        core.ctrl.state        = core.ctrl.state.last();
        core.ctrl.count        = '0;
        core.ctrl.bit_index    = '0;
        core.ctrl.strobe_phase = 1'b0;
        core.ctrl.trial        = 6'd32;
        core.ctrl.result_a     = 6'd32;
        core.ctrl.ready_count  = 3'd3;
        core.ctrl.trim         = 7'd64;
        core.ctrl.swap         = 1'b0;
        core.ctrl.cmp_clk      = 1'b0;
        core.ctrl.cmp_en       = 1'b0;
        core.ctrl.pwr_en       = 1'b1;
        core.ctrl.cal_sat      = 1'b0;
        core.ctrl.sel          = 32'h8000_0000;
        core.ctrl.fine         = 5'd31;
        core.ctrl.ready        = 1'b1;
    end

endmodule
