// =============================================================================
// wastherm_ctrl_cosim.sv  Controller with one input and one output vector
// =============================================================================

`timescale 1ns/1ps

module wastherm_ctrl_cosim (
    input  logic [3:0]  pins_in,
    output logic [14:0] pins_out
);

    // Packed so that the co-simulation bridge cannot reorder ports
    // pins_in  = {clk, rst_n, start, cmp}
    // pins_out = {sel, int_rst, done, busy, count[10:0]}
    wastherm_ctrl control (
        .clk     (pins_in[3]),
        .rst_n   (pins_in[2]),
        .start   (pins_in[1]),
        .cmp     (pins_in[0]),
        .sel     (pins_out[14]),
        .int_rst (pins_out[13]),
        .done    (pins_out[12]),
        .busy    (pins_out[11]),
        .count   (pins_out[10:0])
    );

endmodule
