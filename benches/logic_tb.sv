// =============================================================================
// logic_tb.sv  Self-checking testbench of the controller in the model
// =============================================================================

`timescale 1ns/1ps

module logic_tb;

    localparam real PERIOD = 10000.0;
    localparam int  CYCLES = 1024;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        sel, int_rst, done, busy;
    logic [10:0] count;
    real         temp_c     = 27.0;
    real         vg0        = 0.979;
    real         vbe_tr     = 0.6236;
    real         eta        = 4.26;
    real         m          = 1.0;
    real         r          = 1.057;
    real         tr_c       = 27.0;
    real         tn         = 0.0;
    real         alpha      = 9.0;
    real         cint_ratio = 10.0;
    real         cint_dvbe  = 10.0;
    real         cross_vbe  = 0.0;
    real         cross_dvbe = 0.0;
    real         gain       = 1.0e4;
    real         vos        = 0.0;
    real         vc         = 0.0;
    real         leak       = 0.0;
    real         cu         = 24.6e-15;
    real         vout;

    int checks   = 0;
    int failures = 0;
    int first, second, third;
    int ended_on_one = 0;

    wastherm_model model (
        .clk(clk), .rst_n(rst_n), .start(start),
        .temp_c(temp_c), .vg0(vg0), .vbe_tr(vbe_tr), .eta(eta), .m(m), .r(r), .tr_c(tr_c), .tn(tn),
        .alpha(alpha), .cint_ratio(cint_ratio), .cint_dvbe_ratio(cint_dvbe), .cross_vbe(cross_vbe),
        .cross_dvbe(cross_dvbe), .gain(gain), .vos(vos), .vc(vc), .leak(leak), .cu(cu),
        .sel(sel), .int_rst(int_rst), .count(count), .done(done), .busy(busy), .vout(vout)
    );

    always #(PERIOD / 2) clk = ~clk;

    // =========================================================================
    // Checks
    // =========================================================================

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("fail at %0t ns: %s", $time, what);
        end
    endtask

    task automatic check_idle(input string where, input logic [10:0] held);
        check(busy === 1'b0 && done === 1'b0 && int_rst === 1'b1 && sel === 1'b0,
              $sformatf("%s: idle outputs busy %b done %b int_rst %b sel %b", where, busy, done, int_rst, sel));
        check(count === held, $sformatf("%s: count %0d, %0d held", where, count, held));
    endtask

    // Observation points
    // Outputs are read a quarter period after the rising edge, once the
    // controller has settled, and the comparator a quarter period after the
    // falling edge, once the model has decided.
    task automatic after_rise;
        @(posedge clk) #(PERIOD / 4);
    endtask

    task automatic after_fall;
        @(negedge clk) #(PERIOD / 4);
    endtask

    // =========================================================================
    // One conversion
    // =========================================================================

    // start must be high before the call, so that the next rising edge
    // samples it. The result is the reference count, from the decisions.
    task automatic convert(input string name, input logic [10:0] held, output int reference);
        logic decision;
        real  ideal;

        reference = 0;

        // Start and clear
        after_rise();
        check(busy === 1'b1 && done === 1'b0 && int_rst === 1'b1 && sel === 1'b0,
              $sformatf("%s: busy %b done %b int_rst %b sel %b after the edge that samples start", name, busy, done, int_rst, sel));
        check(count === held, $sformatf("%s: count %0d at start, %0d held", name, count, held));

        after_rise();
        check(busy === 1'b1 && done === 1'b0 && int_rst === 1'b0 && sel === 1'b0,
              $sformatf("%s: busy %b done %b int_rst %b sel %b for the first transfer", name, busy, done, int_rst, sel));

        // Transfers
        // The decision after transfer k-1 must steer transfer k. The last
        // decision falls after the final transfer and steers nothing.
        for (int transfer = 1; transfer < CYCLES; transfer++) begin
            after_fall();
            decision = model.cmp;
            check(decision === 1'b0 || decision === 1'b1, $sformatf("%s: decision %b after transfer %0d", name, decision, transfer - 1));
            reference += (decision === 1'b1);
            if (transfer == CYCLES - 1)
                ended_on_one += (decision === 1'b1);

            after_rise();
            check(sel === decision, $sformatf("%s: sel %b for transfer %0d, decision %b", name, sel, transfer, decision));
            check(busy === 1'b1 && done === 1'b0 && int_rst === 1'b0,
                  $sformatf("%s: busy %b done %b int_rst %b during transfer %0d", name, busy, done, int_rst, transfer));
            check(count === held, $sformatf("%s: count %0d during transfer %0d, %0d held", name, count, transfer, held));
        end

        // End of conversion
        after_rise();
        check(done === 1'b1 && busy === 1'b0 && int_rst === 1'b1 && sel === 1'b0,
              $sformatf("%s: done %b busy %b int_rst %b sel %b after %0d transfers", name, done, busy, int_rst, sel, CYCLES));
        check(count === reference, $sformatf("%s: count %0d, reference %0d", name, count, reference));

        // The model samples VBE and ΔVBE at every transfer.
        // A first-order incremental loop with one cycle of delay ends within
        // about one count of CYCLES * mu, so 2 leaves margin without letting a
        // stuck comparator or a dead integrator pass.
        ideal = CYCLES * alpha * model.dvbe / (model.vbe + alpha * model.dvbe);
        check(reference >= ideal - 2.0 && reference <= ideal + 2.0,
              $sformatf("%s: reference %0d against %.2f from vbe and dvbe", name, reference, ideal));
    endtask

    // =========================================================================
    // Sequence
    // =========================================================================

    initial begin
        // Reset
        #(2.3 * PERIOD) rst_n = 1'b1;
        after_rise();
        check_idle("after reset", 11'd0);
        after_rise();
        check_idle("idle", 11'd0);

        // Back to back
        // start stays high through the first conversion, which must ignore
        // it, and starts the second at the edge after done.
        start = 1'b1;
        convert("first", 11'd0, first);
        temp_c = 40.0;
        convert("second", 11'(first), second);
        start = 1'b0;
        after_rise();
        check_idle("after the second", 11'(second));
        check(first != second, $sformatf("first and second both count %0d", first));

        // Reset in the middle of a conversion
        start = 1'b1;
        after_rise();
        start = 1'b0;
        repeat (400) after_rise();
        check(busy === 1'b1, "busy before the reset");
        #(PERIOD / 8) rst_n = 1'b0;
        #1;
        check_idle("in reset", 11'd0);
        repeat (3) begin
            after_rise();
            check_idle("held in reset", 11'd0);
        end
        #(PERIOD / 3) rst_n = 1'b1;
        repeat (2) begin
            after_rise();
            check_idle("after the second reset", 11'd0);
        end

        // Clean conversion
        temp_c = 0.0;
        start  = 1'b1;
        convert("after reset", 11'd0, third);
        start = 1'b0;
        after_rise();
        check_idle("after the last", 11'(third));

        // The second conversion ends on a one, so a count that drops the
        // last transfer cannot pass
        check(ended_on_one > 0, "no conversion ended on a one");

        $display("count_first = %0d", first);
        $display("count_second = %0d", second);
        $display("count_after_reset = %0d", third);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
