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
    real         temp_c, vg0, vbe_tr, eta, m, r, tr_c, tn, alpha, cint_ratio, cint_dvbe_ratio, cross_vbe, cross_dvbe,
                 gain, vos, vc, leak, cu, vout;
    integer      cycles, transfer, conversion, file, found;
    reg [8*1024-1:0] points;
    string       decisions;
    logic        steered;

    wastherm_model model (
        .clk(clk), .rst_n(rst_n), .start(start),
        .temp_c(temp_c), .vg0(vg0), .vbe_tr(vbe_tr), .eta(eta), .m(m), .r(r), .tr_c(tr_c), .tn(tn),
        .alpha(alpha), .cint_ratio(cint_ratio), .cint_dvbe_ratio(cint_dvbe_ratio),
        .cross_vbe(cross_vbe), .cross_dvbe(cross_dvbe), .gain(gain), .vos(vos), .vc(vc), .leak(leak), .cu(cu),
        .sel(sel), .int_rst(int_rst), .count(count), .done(done), .busy(busy), .vout(vout)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Parameters
    // Every parameter must be given, so that a missing one can never run
    // with a silent default. A points file of "temp_c vos" lines takes the
    // place of +temp_c and +vos and runs one conversion a line.
    initial begin
        file = 0;
        if ($value$plusargs("points=%s", points)) begin
            file = $fopen(points, "r");
            if (file == 0) begin
                $display("error: cannot open the points file %0s", points);
                $finish;
            end
        end
        if ((file == 0 && (!$value$plusargs("temp_c=%f", temp_c) || !$value$plusargs("vos=%f", vos))) ||
            !$value$plusargs("vg0=%f", vg0) ||
            !$value$plusargs("vbe_tr=%f", vbe_tr) || !$value$plusargs("eta=%f", eta) ||
            !$value$plusargs("m=%f", m) || !$value$plusargs("r=%f", r) ||
            !$value$plusargs("tr_c=%f", tr_c) || !$value$plusargs("tn=%f", tn) ||
            !$value$plusargs("alpha=%f", alpha) ||
            !$value$plusargs("cint_ratio=%f", cint_ratio) || !$value$plusargs("cint_dvbe_ratio=%f", cint_dvbe_ratio) ||
            !$value$plusargs("cross_vbe=%f", cross_vbe) || !$value$plusargs("cross_dvbe=%f", cross_dvbe) ||
            !$value$plusargs("gain=%f", gain) ||
            !$value$plusargs("vc=%f", vc) ||
            !$value$plusargs("leak=%f", leak) || !$value$plusargs("cu=%f", cu) ||
            !$value$plusargs("cycles=%d", cycles)) begin
            $display("error: give +temp_c +vos or +points, and +vg0 +vbe_tr +eta +m +r +tr_c +tn +alpha +cint_ratio +cint_dvbe_ratio +cross_vbe +cross_dvbe +gain +vc +leak +cu +cycles");
            $finish;
        end
        if (gain <= 0.0 || cint_ratio <= 0.0 || cint_dvbe_ratio <= 0.0 || r <= 0.0 || cu <= 0.0 ||
            cycles < 1 || cycles > 1024) begin
            $display("error: gain, cint_ratio, cint_dvbe_ratio, r and cu must be positive and cycles 1 to 1024");
            $finish;
        end

        // Decisions of another run, one character a transfer, in place of
        // the comparator's
        steered = $value$plusargs("decisions=%s", decisions);
        if (steered && (file != 0 || decisions.len() != cycles)) begin
            $display("error: %0d decisions for %0d cycles, or with a points file", decisions.len(), cycles);
            $finish;
        end
    end

    // Conversions
    // Each conversion starts from reset at the same phase of the clock, so a
    // point of a points file converts exactly as a run of its own.
    initial begin
        #0;
        conversion = 0;
        forever begin
            if (file != 0) begin
                found = $fscanf(file, "%f %f\n", temp_c, vos);
                if (found == -1 && conversion > 0)
                    $finish;
                if (found != 2) begin
                    $display("error: line %0d of the points file is not \"temp_c vos\"", conversion + 1);
                    $finish;
                end
            end else if (conversion > 0) begin
                $finish;
            end
            $display("conversion %0d %.9e %.9e", conversion, temp_c, vos);

            // Reset and start
            rst_n = 1'b0;
            @(negedge clk);
            @(negedge clk) #(0.3 * PERIOD) rst_n = 1'b1;
            @(posedge clk) #(PERIOD / 4) start = 1'b1;
            @(posedge clk) #(PERIOD / 4) start = 1'b0;

            // Transfers
            // Each bit is read in the middle of its phase 2, as the transistor
            // measurement does, and the output after the transfer a quarter
            // period after it ends.
            transfer = 0;
            @(negedge int_rst) #(PERIOD / 4);
            while (transfer < cycles) begin
                if (steered && decisions[transfer] == "1")
                    force model.sel = 1'b1;
                else if (steered)
                    force model.sel = 1'b0;
                $display("transfer %0d %0d %.9e", transfer, sel, vout);
                #(PERIOD / 2);
                $display("state %0d %.9e", transfer, vout);
                transfer = transfer + 1;
                @(posedge clk) #(PERIOD / 4);
            end
            conversion = conversion + 1;
        end
    end

endmodule
