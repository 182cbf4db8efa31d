// =============================================================================
// wastherm_model.sv  Real-number model of the sensor
// =============================================================================
//
// VBE(T) takes the form given in "Analysis and Design of Analog Integrated
// Circuits" (Gray, Hurst, Lewis and Meyer), Section 4.4.3.

`timescale 1ns/1ps

module wastherm_model (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  real         temp_c,
    input  real         vg0,
    input  real         vbe_tr,
    input  real         eta,
    input  real         m,
    input  real         r,
    input  real         tr_c,
    input  real         tn,
    input  real         alpha,
    input  real         cint_ratio,
    input  real         cint_dvbe_ratio,
    input  real         cross_vbe,
    input  real         cross_dvbe,
    input  real         gain,
    input  real         vos,
    input  real         vc,
    input  real         leak,
    input  real         cu,
    output logic        sel,
    output logic        int_rst,
    output logic [10:0] count,
    output logic        done,
    output logic        busy,
    output real         vout
);

    localparam real BOLTZMANN    = 1.380649e-23;
    localparam real CHARGE       = 1.602176634e-19;
    localparam real ZERO_CELSIUS = 273.15;
    localparam real DENSITY      = 8.0;

    logic cmp;
    real  kelvin, share, thermal, vbe, dvbe;
    real  closed, drift, next;
    real  last_edge = 0.0;

    // =========================================================================
    // Core
    // =========================================================================

    //   VBE(T)  = VG0 - (VG0 - VBE(Tr))·T/Tr - (η - m)·(kT/q)·ln(T/Tr)
    //   ΔVBE(T) = (kT/q)·ln(8·r)·(1 + tn·(T - Tr))
    task automatic sample_core;
        kelvin  = temp_c + ZERO_CELSIUS;
        share   = kelvin / (tr_c + ZERO_CELSIUS);
        thermal = BOLTZMANN * kelvin / CHARGE;
        vbe     = vg0 - (vg0 - vbe_tr) * share - (eta - m) * thermal * $ln(share);
        dvbe    = thermal * $ln(DENSITY * r) * (1.0 + tn * (temp_c - tr_c));
    endtask

    // =========================================================================
    // Controller
    // =========================================================================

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

    // =========================================================================
    // Integrator and comparator, at the end of each phase 2
    // =========================================================================

    // Charges are in units of C_u and vout is the output less vcm. The OTA
    // holds the summing node at vcm + V_os - vout/A. A top plate sampled at
    // vcm in phase 1 and given up there in phase 2 leaves
    //   C_u·(VBE - V_os)         out of C_int on a VBE transfer (sel high)
    //   α·C_u·(ΔVBE + V_os)      into C_int on a ΔVBE transfer
    // and the reset closes the OTA around itself at vcm + V_os. The drawn
    // array couples each group's top plate, joined to the summing node, to the
    // other group's bottom plate, which steps in the same phase 2, so that
    //   cross_vbe·C_u·VBE         adds to a ΔVBE transfer
    //   cross_dvbe·C_u·ΔVBE       adds to a VBE transfer
    // and C_int takes in the top plate's own coupling to the output, which
    // differs between the groups (cint_dvbe_ratio and cint_ratio). The leakage
    // current into the summing node over the cycle, the OTA's gate current
    // and the switches', leaves
    //   leak·t/C_u                out of C_int
    // The comparator strobes after the transfer against vcm + V_c, so it
    // decides on the new output.
    always @(negedge clk or negedge rst_n) begin
        if (!rst_n || int_rst) begin
            next = vos * gain / (gain + 1.0);
        end else begin
            sample_core();
            closed = (sel ? cint_ratio : cint_dvbe_ratio) * (1.0 + 1.0 / gain);
            drift  = leak * ($realtime - last_edge) * 1.0e-9 / cu;
            if (sel)
                next = (closed * vout - (vbe - vos) + cross_dvbe * dvbe - drift) / (closed + 1.0 / gain);
            else
                next = (closed * vout + alpha * (dvbe + vos) + cross_vbe * vbe - drift) / (closed + alpha / gain);
        end
        last_edge = $realtime;
        vout <= next;
        cmp  <= rst_n && (next > vc);
    end

endmodule
