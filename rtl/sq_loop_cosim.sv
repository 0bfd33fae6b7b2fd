// Top of sq_mash11 for co-simulation in ngspice.

`timescale 1ns / 1ps

module sq_loop_cosim #(
    parameter logic [3:0]  N_INT    = 4'd9,
    parameter logic [23:0] FRACTION = 24'd6207570
) (
    input  logic [1:0] in,   // clk_fb, rst_n
    output logic [2:0] p
);

    sq_mash11 mash (
        .clk_fb  (in[1]),
        .rst_n   (in[0]),
        .n_int   (N_INT),
        .fraction(FRACTION),
        .p       (p)
    );

endmodule
