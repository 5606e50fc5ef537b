// Reset test of trim_search: every output known and at its reset value during and after reset
module tb_trim_reset;

    localparam real CLOCK_NS = 31.25;
    localparam logic [3:0] POWER_ON_CODE = 4'd8;

    logic clk;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    logic [11:0] vin_ripple = 12'd3000;
    logic [11:0] vout_ripple = 12'd100;
    logic sample_valid = 1'b0;
    logic [3:0] trim;
    logic done, fallback;
    int failures = 0;

    // small counts, so that a whole search fits in a few hundred clocks
    trim_search #(
        .SETTLE_SAMPLES(2),
        .SAMPLES(4),
        .INPUT_THRESHOLD(1600)
    ) dut (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .vin_ripple(vin_ripple),
        .vout_ripple(vout_ripple),
        .sample_valid(sample_valid),
        .trim(trim),
        .done(done),
        .fallback(fallback)
    );

    initial clk = 1'b0;
    always #(CLOCK_NS / 2.0) clk = ~clk;

    // Icarus 13 reads $isunknown as true for known values, so X is caught by the reduction.
    task automatic check_reset_values(input string when);
        if ((^{trim, done, fallback}) === 1'bx) begin
            $display("reset test: unknown output %s (trim %b done %b fallback %b): FAIL", when, trim, done, fallback);
            failures++;
        end else if (trim !== POWER_ON_CODE || done !== 1'b0 || fallback !== 1'b0) begin
            $display("reset test: trim %0d done %0d fallback %0d %s: FAIL", trim, done, fallback, when);
            failures++;
        end
    endtask

    task automatic check_known(input string when);
        if ((^{trim, done, fallback}) === 1'bx) begin
            $display("reset test: unknown output %s (trim %b done %b fallback %b): FAIL", when, trim, done, fallback);
            failures++;
        end
    endtask

    initial begin
        // rst_n starts high, so that its fall is an edge
        #(CLOCK_NS * 2.3);
        rst_n = 1'b0;
        #1;
        check_reset_values("just after reset fell");
        repeat (4) begin
            @(posedge clk);
            #1;
            check_reset_values("during reset");
        end

        @(negedge clk);
        rst_n = 1'b1;
        repeat (6) begin
            @(posedge clk);
            #1;
            check_reset_values("after reset, start low");
        end

        // a whole search with outputs known at every clock
        start = 1'b1;
        repeat (600) begin
            @(negedge clk);
            sample_valid = ~sample_valid;
            @(posedge clk);
            #1;
            check_known("during the search");
        end
        if (done !== 1'b1) begin
            $display("reset test: no done after the search: FAIL");
            failures++;
        end

        // reset while done is held
        #(CLOCK_NS / 3.0);
        rst_n = 1'b0;
        start = 1'b0;
        #1;
        check_reset_values("after reset from done");
        @(negedge clk);
        rst_n = 1'b1;
        repeat (4) begin
            @(posedge clk);
            #1;
            check_reset_values("after release from done");
        end

        if (failures == 0) $display("reset test: pass");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
