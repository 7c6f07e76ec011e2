// regtap_ctrl reset test

`timescale 1ns / 1ps

module logic_reset;

    localparam int Period    = 1000;
    localparam int HeldEdges = 4;
    localparam int RunEdges  = 60;

    // Every input and register starts unknown. One copy is reset by en and the
    // other by supply_ok, with the other input high.
    logic        clk;
    logic        en;
    logic        supply_ok;
    logic [9:0]  code;
    logic        cmp_out;

    // gather the outputs as {sel, fine, trim, swap, cmp_clk, cmp_en, pwr_en, ready, cal_sat}
    wire [49:0] outputs [0:1];

    regtap_ctrl by_enable (
        .clk       (clk),
        .en        (en),
        .supply_ok (1'b1),
        .code      (code),
        .cmp_out   (cmp_out),
        .sel       (outputs[0][49:18]),
        .fine      (outputs[0][17:13]),
        .trim      (outputs[0][12:6]),
        .swap      (outputs[0][5]),
        .cmp_clk   (outputs[0][4]),
        .cmp_en    (outputs[0][3]),
        .pwr_en    (outputs[0][2]),
        .ready     (outputs[0][1]),
        .cal_sat   (outputs[0][0])
    );

    regtap_ctrl by_supply (
        .clk       (clk),
        .en        (1'b1),
        .supply_ok (supply_ok),
        .code      (code),
        .cmp_out   (cmp_out),
        .sel       (outputs[1][49:18]),
        .fine      (outputs[1][17:13]),
        .trim      (outputs[1][12:6]),
        .swap      (outputs[1][5]),
        .cmp_clk   (outputs[1][4]),
        .cmp_en    (outputs[1][3]),
        .pwr_en    (outputs[1][2]),
        .ready     (outputs[1][1]),
        .cal_sat   (outputs[1][0])
    );

    int unknown_outputs = 0;

    function automatic int unknown_bits(input int copy);
        logic [49:0] bits;
        int          count = 0;
        bits = outputs[copy];
        for (int index = 0; index < 50; index++)
            if (bits[index] !== 1'b0 && bits[index] !== 1'b1) count++;
        return count;
    endfunction

    // count unknown bits of both copies
    task automatic count_unknown(input string when);
        int by_enable_count;
        int by_supply_count;
        by_enable_count = unknown_bits(0);
        by_supply_count = unknown_bits(1);
        unknown_outputs += by_enable_count + by_supply_count;
        if (by_enable_count + by_supply_count > 0)
            $display("%s: %0d unknown bits in the copy reset by en, %0d in the copy reset by supply_ok", when,
                     by_enable_count, by_supply_count);
    endtask

    // toggle the comparator at each strobe
    always @(posedge outputs[0][4]) cmp_out <= ~cmp_out;

    initial begin
        int checkpoints;
        checkpoints = 0;

        // assert reset from unknown with the clock stopped
        #(Period);
        clk = 1'b0;
        en = 1'b0;
        supply_ok = 1'b0;
        code = 10'd700;
        cmp_out = 1'b0;
        #(Period);
        count_unknown("reset asserted, no clock edge yet");
        checkpoints++;
        $display("reset asserted without a clock: %0d unknown bits", unknown_outputs);

        // hold reset with the clock running
        for (int edge_index = 1; edge_index <= HeldEdges; edge_index++) begin
            #(Period / 2) clk = 1'b1;
            #(Period / 2) clk = 1'b0;
            count_unknown($sformatf("reset held, edge %0d", edge_index));
            checkpoints++;
        end
        $display("reset held for %0d edges: %0d unknown bits so far", HeldEdges, unknown_outputs);

        // release and run through calibration into tracking
        en = 1'b1;
        supply_ok = 1'b1;
        for (int edge_index = 1; edge_index <= RunEdges; edge_index++) begin
            #(Period / 2) clk = 1'b1;
            #1 count_unknown($sformatf("after release, edge %0d", edge_index));
            #(Period / 2 - 1) clk = 1'b0;
            checkpoints++;
        end
        $display("released for %0d edges, ready %b and %b: %0d checkpoints of 2 x 50 output bits in all",
                 RunEdges, outputs[0][1], outputs[1][1], checkpoints);

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
