`timescale 1ns / 1ps

// Self-checking testbench of trim_search around a td environment (TD_ENV, default td_table_env)

`ifndef TD_ENV
`define TD_ENV td_table_env
`endif

module trim_search_tb;

    localparam int SEARCH_CYCLES = 4096;
    localparam int STEP_FS = 50;
    localparam int OUTSIDE_FS = 200;

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic               start = 1'b0;
    logic        [15:0] target_fs = '0;
    logic               meas_req;
    logic        [ 4:0] meas_code;
    logic               meas_valid;
    logic        [15:0] meas_fs;
    logic               busy;
    logic               done;
    logic        [ 4:0] code;
    logic signed [16:0] residual_fs;

    // the bench talks to the environment itself while it builds the reference table
    logic               range_sel = 1'b0;
    logic               sweeping = 1'b0;
    logic               sweep_req = 1'b0;
    logic        [ 4:0] sweep_code = '0;

    int failures = 0;
    int targets = 0;
    int misses = 0;
    int residual_max = 0;
    bit in_range = 1'b0;
    int td_ref[32];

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

    `TD_ENV env (
        .clk,
        .rst_n,
        .range_sel,
        .req  (sweeping ? sweep_req : meas_req),
        .code (sweeping ? sweep_code : meas_code),
        .valid(meas_valid),
        .td_fs(meas_fs)
    );

    // request monitor
    int   requests = 0;
    logic last_req = 1'b0;

    always @(posedge clk) begin
        if (meas_req && !sweeping) begin
            if (last_req) fail($sformatf("meas_req high for two cycles at code %0d", meas_code));
            if (meas_code != 5'(requests))
                fail($sformatf("request %0d asked for code %0d", requests, meas_code));
            requests++;
        end
        last_req <= meas_req;
    end

    task automatic fail(input string message);
        failures++;
        $display("FAIL range %s target %0d fs: %s", range_sel ? "B" : "A", target_fs, message);
    endtask

    task automatic measure(input int which, output int value);
        int cycles;
        @(negedge clk);
        sweep_code = 5'(which);
        sweep_req  = 1'b1;
        @(negedge clk);
        sweep_req = 1'b0;
        cycles = 0;
        while (!meas_valid) begin
            @(negedge clk);
            cycles++;
            if (cycles > SEARCH_CYCLES) $fatal(1, "environment never answered for code %0d", which);
        end
        value = meas_fs;
    endtask

    task automatic sweep();
        sweeping = 1'b1;
        // Icarus 13 can store a waiting task's output in the wrong element of an array,
        // so each value goes through a local first.
        for (int index = 0; index < 32; index++) begin
            int value;
            measure(index, value);
            td_ref[index] = value;
        end
        for (int index = 0; index < 32; index++)
            $display("reference %s %0d %0d", range_sel ? "B" : "A", index, td_ref[index]);
        @(negedge clk);
        sweeping = 1'b0;
    endtask

    // one search, checked against the reference table
    task automatic search(input int target, input bit restart = 1'b0);
        int cycles;
        int best;
        int chosen_error;
        int second;

        targets++;
        @(negedge clk);
        target_fs = 16'(target);
        requests  = 0;
        start     = 1'b1;
        @(negedge clk);
        start = 1'b0;
        if (!busy) fail("busy low after start");
        if (done) fail("done high after start");

        cycles = 0;
        while (busy && cycles <= SEARCH_CYCLES) begin
            if (done) fail("done high while busy");
            if (restart && cycles == 3) begin
                // a second start with another target must change nothing
                second    = target > 1000 ? target - 1000 : target + 1000;
                target_fs = 16'(second);
                start     = 1'b1;
                @(negedge clk);
                start     = 1'b0;
                target_fs = 16'(target);
            end else begin
                @(negedge clk);
            end
            cycles++;
        end

        if (busy) begin
            fail("search did not end");
        end else begin
            if (!done) fail("done low after the search");
            if (requests != 32) fail($sformatf("%0d measurements instead of 32", requests));

            best = 0;
            for (int index = 1; index < 32; index++)
                if (distance(td_ref[index], target) < distance(td_ref[best], target)) best = index;
            chosen_error = distance(td_ref[code], target);
            if (in_range && chosen_error > residual_max) residual_max = chosen_error;
            if (chosen_error > distance(td_ref[best], target) + 1) begin
                misses++;
                fail($sformatf("code %0d (td %0d fs) where code %0d (td %0d fs) is nearest",
                               code, td_ref[code], best, td_ref[best]));
            end
            if (residual_fs != td_ref[code] - target)
                fail($sformatf("residual %0d fs at code %0d, expected %0d", residual_fs, code, td_ref[code] - target));

            // the result holds until the next start
            repeat (3) @(negedge clk);
            if (!done || busy) fail("done or busy moved after the search");
        end
    endtask

    function automatic int distance(input int td, input int target);
        return td > target ? td - target : target - td;
    endfunction

    function automatic int clamp(input int value);
        return value < 0 ? 0 : (value > 65535 ? 65535 : value);
    endfunction

    task automatic run_range(input bit which, input int low_fs, input int high_fs);
        int lowest;
        int highest;

        range_sel = which;
        sweep();

        // the residual is taken over the range's own span only
        in_range = 1'b1;
        for (int target = low_fs; target <= high_fs; target += STEP_FS) search(target);
        in_range = 1'b0;

        // just outside each end of what the table spans
        lowest  = td_ref[0];
        highest = td_ref[0];
        foreach (td_ref[index]) begin
            if (td_ref[index] < lowest) lowest = td_ref[index];
            if (td_ref[index] > highest) highest = td_ref[index];
        end
        search(clamp(lowest - OUTSIDE_FS));
        search(clamp(highest + OUTSIDE_FS));

        // every code's own td and the midpoints between neighbouring codes
        for (int index = 0; index < 32; index++) search(td_ref[index]);
        for (int index = 0; index < 31; index++) search((td_ref[index] + td_ref[index + 1]) / 2);

        search((low_fs + high_fs) / 2, 1'b1);
    endtask

    initial begin
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        if (busy || done) fail("busy or done set after reset");

        run_range(1'b0, 7000, 10000);
        run_range(1'b1, 10000, 13000);

        $display("targets = %0d", targets);
        $display("misses = %0d", misses);
        $display("residual_max_fs = %0d", residual_max);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
