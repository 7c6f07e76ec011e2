// regtap_ctrl in d_cosim, random start

`timescale 1ns / 1ps

module regtap_cosim_random #(
    parameter int Seed = 1729
) (
    input  wire [13:0] inputs,
    output wire [31:0] select,
    output wire [17:0] control
);

    regtap_cosim core (
        .inputs  (inputs),
        .select  (select),
        .control (control)
    );

    // start every flop from a seeded draw
    // The state register is stepped through its members, because an enum takes no plain integer.
    initial begin : randomise
        integer seed;
        integer steps;
        seed = Seed;
        core.ctrl.reset_sync   = $random(seed);
        core.ctrl.count        = $random(seed);
        core.ctrl.bit_index    = $random(seed);
        core.ctrl.strobe_phase = $random(seed);
        core.ctrl.trial        = $random(seed);
        core.ctrl.result_a     = $random(seed);
        core.ctrl.ready_count  = $random(seed);
        core.ctrl.trim         = $random(seed);
        core.ctrl.swap         = $random(seed);
        core.ctrl.cmp_clk      = $random(seed);
        core.ctrl.cmp_en       = $random(seed);
        core.ctrl.pwr_en       = $random(seed);
        core.ctrl.cal_sat      = $random(seed);
        core.ctrl.sel          = $random(seed);
        core.ctrl.fine         = $random(seed);
        core.ctrl.ready        = $random(seed);
        steps = $unsigned($random(seed)) % 5;
        core.ctrl.state = core.ctrl.state.first();
        repeat (steps) core.ctrl.state = core.ctrl.state.next();
        $display("regtap_cosim_random: seed %0d, sel %h, trim %h, pwr_en %b, state %0d",
                 Seed, core.ctrl.sel, core.ctrl.trim, core.ctrl.pwr_en, core.ctrl.state);
    end

endmodule
