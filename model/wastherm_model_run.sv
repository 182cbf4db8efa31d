// =============================================================================
// wastherm_model_run.sv  Runs the model for a number of transfers
// =============================================================================

`timescale 1ns/1ps

module wastherm_model_run;

    localparam real PERIOD = 10000.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        sel, int_rst, done, busy;
    logic [10:0] count;
    real         vbe, dvbe, alpha, cint_ratio, gain, offset, vout;
    integer      cycles, transfer;

    wastherm_model model (
        .clk(clk), .rst_n(rst_n), .start(start),
        .vbe(vbe), .dvbe(dvbe), .alpha(alpha), .cint_ratio(cint_ratio), .gain(gain), .offset(offset),
        .sel(sel), .int_rst(int_rst), .count(count), .done(done), .busy(busy), .vout(vout)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Parameters
    // Every parameter must be given, so that a missing one can never run
    // with a silent default.
    initial begin
        if (!$value$plusargs("vbe=%f", vbe) || !$value$plusargs("dvbe=%f", dvbe) ||
            !$value$plusargs("alpha=%f", alpha) || !$value$plusargs("cint_ratio=%f", cint_ratio) ||
            !$value$plusargs("gain=%f", gain) || !$value$plusargs("offset=%f", offset) ||
            !$value$plusargs("cycles=%d", cycles)) begin
            $display("error: give +vbe +dvbe +alpha +cint_ratio +gain +offset +cycles");
            $finish;
        end
        if (gain <= 0.0 || cint_ratio <= 0.0 || cycles < 1 || cycles > 1024) begin
            $display("error: gain and cint_ratio must be positive and cycles 1 to 1024");
            $finish;
        end
    end

    // Reset and start
    initial begin
        #(2.3 * PERIOD) rst_n = 1'b1;
        @(posedge clk) #(PERIOD / 4) start = 1'b1;
        @(posedge clk) #(PERIOD / 4) start = 1'b0;
    end

    // Transfers
    // Each bit is read in the middle of its phase 2, as the transistor
    // measurement does.
    initial begin
        transfer = 0;
        @(negedge int_rst) #(PERIOD / 4);
        while (transfer < cycles) begin
            $display("transfer %0d %0d %.6f", transfer, sel, vout);
            transfer = transfer + 1;
            @(posedge clk) #(PERIOD / 4);
        end
        $finish;
    end

endmodule
