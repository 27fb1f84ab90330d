`timescale 1ns / 1ps

// Reset test of trim_search: unknown inputs before and during reset, no unknown output after it

module reset_tb;

    logic               clk = 1'b0;
    logic               rst_n;
    logic               start;
    logic        [15:0] target_fs;
    logic               meas_req;
    logic        [ 4:0] meas_code;
    logic               meas_valid;
    logic        [15:0] meas_fs;
    logic               busy;
    logic               done;
    logic        [ 4:0] code;
    logic signed [16:0] residual_fs;

    int failures = 0;
    int checks = 0;

    always #5 clk = ~clk;

    trim_search dut (
        .clk,
        .rst_n,
        .start,
        .target_fs,
        .meas_req,
        .meas_code,
        .meas_valid,
        .meas_fs,
        .busy,
        .done,
        .code,
        .residual_fs
    );

    task automatic check(input string when);
        logic [30:0] outputs;
        outputs = {meas_req, meas_code, busy, done, code, residual_fs};
        checks++;
        if ($isunknown(outputs)) begin
            failures++;
            $display("FAIL %s: meas_req=%b meas_code=%b busy=%b done=%b code=%b residual_fs=%b",
                     when, meas_req, meas_code, busy, done, code, residual_fs);
        end
    endtask

    task automatic scramble(input bit unknown);
        start      = unknown ? 1'bx : 1'($urandom);
        meas_valid = unknown ? 1'bx : 1'($urandom);
        target_fs  = unknown ? 16'hxxxx : 16'($urandom);
        meas_fs    = unknown ? 16'hxxxx : 16'($urandom);
    endtask

    initial begin
        // before reset: unknown and random inputs, rst_n unknown too
        rst_n = 1'bx;
        for (int cycle = 0; cycle < 6; cycle++) begin
            scramble(cycle % 2 == 0);
            @(negedge clk);
        end

        // during reset
        rst_n = 1'b0;
        #1 check("reset asserted");
        for (int cycle = 0; cycle < 6; cycle++) begin
            scramble(cycle % 2 == 1);
            @(negedge clk);
            check($sformatf("reset cycle %0d", cycle));
        end

        // after release, control inputs idle and data inputs still unknown
        start      = 1'b0;
        meas_valid = 1'b0;
        target_fs  = 'x;
        meas_fs    = 'x;
        @(negedge clk);
        rst_n = 1'b1;
        for (int cycle = 0; cycle < 8; cycle++) begin
            @(negedge clk);
            check($sformatf("idle cycle %0d after reset", cycle));
        end

        // one search with random data and a responder of random latency
        target_fs = 16'($urandom);
        start     = 1'b1;
        @(negedge clk);
        start = 1'b0;
        for (int cycle = 0; cycle < 1000 && !done; cycle++) begin
            meas_valid = 1'b0;
            meas_fs    = 'x;
            if (meas_req) begin
                repeat (1 + $urandom % 3) begin
                    @(negedge clk);
                    check("search");
                end
                meas_valid = 1'b1;
                meas_fs    = 16'($urandom);
            end
            @(negedge clk);
            check("search");
        end
        meas_valid = 1'b0;
        if (!done) begin
            failures++;
            $display("FAIL the search after reset did not end");
        end
        repeat (4) begin
            @(negedge clk);
            check("after the search");
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
