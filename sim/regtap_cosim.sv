// regtap_ctrl in d_cosim

`timescale 1ns / 1ps

// The outputs are two ports because d_cosim with Icarus garbles a port wider
// than 32 bits. In the deck they form one output group of 50 bits, select
// then control, each listed MSB first. tests/test_cosim.py checks the order.
module regtap_cosim (
    input  wire [13:0] inputs,
    output wire [31:0] select,
    output wire [17:0] control
);

    // inputs: cmp_out code[9:0] supply_ok en clk, from bit 13 down
    // control: cal_sat ready pwr_en cmp_en cmp_clk swap trim[6:0] fine[4:0], from bit 17 down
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

endmodule
