// =============================================================================
// wastherm_model.sv  Real-number model of the sensor loop
// =============================================================================

`timescale 1ns/1ps

module wastherm_model (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  real         vbe,
    input  real         dvbe,
    input  real         alpha,
    input  real         cint_ratio,
    input  real         gain,
    input  real         offset,
    output logic        sel,
    output logic        int_rst,
    output logic [10:0] count,
    output logic        done,
    output logic        busy,
    output real         vout
);

    logic cmp;
    real  closed;
    real  next;

    // Controller
    wastherm_ctrl control (
        .clk     (clk),
        .rst_n   (rst_n),
        .start   (start),
        .cmp     (cmp),
        .sel     (sel),
        .int_rst (int_rst),
        .count   (count),
        .done    (done),
        .busy    (busy)
    );

    // Integrator and comparator, at the end of each phase 2
    // Charges are in units of Cu, and vout is the output less vcm. With a
    // finite OTA gain the summing node sits at -vout/gain, which the
    // selected capacitor and C_int both see. The comparator strobes after
    // the transfer, so it decides on the new output.
    always @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            next = 0.0;
        end else if (int_rst) begin
            next = 0.0;
        end else begin
            closed = cint_ratio * (1.0 + 1.0 / gain);
            if (sel)
                next = (closed * vout - vbe) / (closed + 1.0 / gain);
            else
                next = (closed * vout + alpha * dvbe) / (closed + alpha / gain);
        end
        vout <= next;
        cmp  <= rst_n && (next > offset);
    end

endmodule
