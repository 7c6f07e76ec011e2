// regtap_ctrl in d_cosim, random start

`timescale 1ns / 1ps

// Same ports and bit order as regtap_cosim, so the decks wire it the same way.
module regtap_cosim_random #(
    parameter int Seed = 1729
) (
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

    // start every flop from a seeded draw
    // The state register is stepped through its members, because an enum takes no plain integer.
    initial begin : randomise
        integer seed;
        integer steps;
        seed = Seed;
        ctrl.reset_sync   = $random(seed);
        ctrl.count        = $random(seed);
        ctrl.bit_index    = $random(seed);
        ctrl.strobe_phase = $random(seed);
        ctrl.trial        = $random(seed);
        ctrl.result_a     = $random(seed);
        ctrl.ready_count  = $random(seed);
        ctrl.trim         = $random(seed);
        ctrl.swap         = $random(seed);
        ctrl.cmp_clk      = $random(seed);
        ctrl.cmp_en       = $random(seed);
        ctrl.pwr_en       = $random(seed);
        ctrl.cal_sat      = $random(seed);
        ctrl.sel          = $random(seed);
        ctrl.fine         = $random(seed);
        ctrl.ready        = $random(seed);
        steps = $unsigned($random(seed)) % 5;
        ctrl.state = ctrl.state.first();
        repeat (steps) ctrl.state = ctrl.state.next();
        $display("regtap_cosim_random: seed %0d, sel %h, trim %h, pwr_en %b, state %0d",
                 Seed, ctrl.sel, ctrl.trim, ctrl.pwr_en, ctrl.state);
    end

endmodule
