// regtap_ctrl in d_cosim, started calibrated

`timescale 1ns / 1ps

// Same ports and bit order as regtap_cosim. The flops start as after a calibration
// at the middle trim code, in Run with ready high, so a deck can begin at a user code.
module regtap_cosim_ready (
    input  wire [13:0] inputs,
    output wire [31:0] select,
    output wire [17:0] control
);

    regtap_ctrl ctrl (
        .clk       (inputs[0]),
        .en        (inputs[1]),
        .supply_ok (inputs[2]),
        .code      (inputs[12:3]),
        .cmp_out   (inputs[13]),
        .sel       (select),
        .fine      (control[4:0]),
        .trim      (control[11:5]),
        .swap      (control[12]),
        .cmp_clk   (control[13]),
        .cmp_en    (control[14]),
        .pwr_en    (control[15]),
        .ready     (control[16]),
        .cal_sat   (control[17])
    );

    // load the calibrated state at full scale
    initial begin
        ctrl.reset_sync   = 2'b11;
        ctrl.state        = ctrl.state.last();
        ctrl.count        = '0;
        ctrl.bit_index    = '0;
        ctrl.strobe_phase = 1'b0;
        ctrl.trial        = 6'd32;
        ctrl.result_a     = 6'd32;
        ctrl.ready_count  = 3'd3;
        ctrl.trim         = 7'd64;
        ctrl.swap         = 1'b0;
        ctrl.cmp_clk      = 1'b0;
        ctrl.cmp_en       = 1'b0;
        ctrl.pwr_en       = 1'b1;
        ctrl.cal_sat      = 1'b0;
        ctrl.sel          = 32'h8000_0000;
        ctrl.fine         = 5'd31;
        ctrl.ready        = 1'b1;
    end

endmodule
