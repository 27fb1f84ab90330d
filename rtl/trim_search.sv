`timescale 1ns / 1ps

// Trim search: finds the TD code whose measured td is nearest a target.
//
// A start latches the target and walks every code from 0 to 31. For each code we ask the
// test environment for one measurement and wait for its answer, keeping the code with the
// smallest |td - target| (a tie keeps the lower code). We scan all 32 codes rather than
// bisect because td can fold over in code at some corners, and a binary search then
// settles on the wrong side of the fold.

module trim_search (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic        [15:0] target_fs,
    output logic               meas_req,
    output logic        [ 4:0] meas_code,
    input  logic               meas_valid,
    input  logic        [15:0] meas_fs,
    output logic               busy,
    output logic               done,
    output logic        [ 4:0] code,
    output logic signed [16:0] residual_fs
);

    localparam logic [4:0] LAST_CODE = 5'd31;

    logic        [15:0] target;
    logic        [ 4:0] best_code;
    logic signed [16:0] best_residual;

    // error of the answer in hand against the best so far
    logic signed [16:0] residual;
    logic        [15:0] error;
    logic        [15:0] best_error;
    logic               better;

    assign residual   = $signed({1'b0, meas_fs}) - $signed({1'b0, target});
    assign error      = residual[16] ? -residual[15:0] : residual[15:0];
    assign best_error = best_residual[16] ? -best_residual[15:0] : best_residual[15:0];
    assign better     = (meas_code == 5'd0) || (error < best_error);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            target        <= '0;
            best_code     <= '0;
            best_residual <= '0;
            meas_req      <= 1'b0;
            meas_code     <= '0;
            busy          <= 1'b0;
            done          <= 1'b0;
            code          <= '0;
            residual_fs   <= '0;
        end else begin
            meas_req <= 1'b0;

            if (!busy) begin
                if (start) begin
                    target    <= target_fs;
                    meas_code <= '0;
                    meas_req  <= 1'b1;
                    busy      <= 1'b1;
                    done      <= 1'b0;
                end
            end else if (meas_valid) begin
                if (better) begin
                    best_code     <= meas_code;
                    best_residual <= residual;
                end

                if (meas_code == LAST_CODE) begin
                    busy        <= 1'b0;
                    done        <= 1'b1;
                    code        <= better ? meas_code : best_code;
                    residual_fs <= better ? residual : best_residual;
                end else begin
                    meas_code <= meas_code + 5'd1;
                    meas_req  <= 1'b1;
                end
            end
        end
    end

endmodule
