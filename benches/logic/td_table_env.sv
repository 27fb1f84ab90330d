`timescale 1ns / 1ps

// Test environment that answers td measurements from a table file (+env_file=PATH)

module td_table_env #(
    parameter int MAX_LATENCY = 4
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        range_sel,
    input  logic        req,
    input  logic [ 4:0] code,
    output logic        valid,
    output logic [15:0] td_fs
);

    logic [15:0] table_a[32];
    logic [15:0] table_b[32];

    // table file
    initial begin
        string path;
        string line;
        int    file;
        int    rows;
        int    row_code;
        int    value_a;
        int    value_b;

        if (!$value$plusargs("env_file=%s", path)) $fatal(1, "td_table_env: no +env_file=PATH given");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "td_table_env: cannot open %s", path);

        rows = 0;
        while ($fgets(line, file) > 0) begin
            if (line.len() > 0 && line[0] != "#" && line[0] != "\n") begin
                if ($sscanf(line, "%d %d %d", row_code, value_a, value_b) != 3)
                    $fatal(1, "td_table_env: %s: unreadable row '%s'", path, line);
                if (row_code != rows)
                    $fatal(1, "td_table_env: %s: row for code %0d where code %0d was due", path, row_code, rows);
                if (value_a < 0 || value_a > 65535 || value_b < 0 || value_b > 65535)
                    $fatal(1, "td_table_env: %s: code %0d has a td outside 0 to 65535 fs", path, row_code);
                if (rows == 32) $fatal(1, "td_table_env: %s has more than 32 codes", path);
                table_a[rows] = 16'(value_a);
                table_b[rows] = 16'(value_b);
                rows++;
            end
        end
        $fclose(file);
        if (rows != 32) $fatal(1, "td_table_env: %s has %0d codes, 32 are needed", path, rows);
    end

    // answer 2 to MAX_LATENCY + 1 cycles after the request
    int          countdown;
    logic [15:0] answer;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            countdown <= 0;
            valid     <= 1'b0;
            td_fs     <= '0;
        end else begin
            valid <= 1'b0;
            if (req) begin
                if (countdown != 0) $fatal(1, "td_table_env: request for code %0d while a measurement is open", code);
                answer    <= range_sel ? table_b[code] : table_a[code];
                countdown <= 1 + ($urandom % MAX_LATENCY);
            end else if (countdown == 1) begin
                valid     <= 1'b1;
                td_fs     <= answer;
                countdown <= 0;
            end else if (countdown != 0) begin
                countdown <= countdown - 1;
            end
        end
    end

endmodule
