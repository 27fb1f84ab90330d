`timescale 1fs / 1fs

// Test environment around the real-number model: fires one trigger at the asked code and
// measures td on the switch current as the transistor benches do (+params=FILE for the model)
module model_env (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        range_sel,
    input  logic        req,
    input  logic [ 4:0] code,
    output logic        valid,
    output logic [15:0] td_fs
);

    localparam real SAMPLE_PS = 0.1;
    localparam int  WINDOW = 6000;            // 600 ps after the trigger
    localparam real LATENCY_MAX_PS = 400.0;
    localparam real SETTLE_PS = 25.0;
    localparam real HIGH_PS = 100.0;

    logic       trig = 1'b0;
    logic       off_en = 1'b1;
    logic       range_pin = 1'b0;
    logic [4:0] code_pin = '0;
    real        i_switch, i_antenna, v_far;

    botspark_model #(.FIELDS(1'b0)) model (
        .TRIG(trig), .OFF_EN(off_en), .RANGE(range_pin), .TD(code_pin),
        .i_switch, .i_antenna, .v_far
    );

    // The model is deterministic, so each code is measured once and repeats are answered
    // from that measurement; it keeps a search of 32 codes from costing 32 model pulses.
    real measured [0:1][0:31];
    bit  known [0:1][0:31];
    real samples [0:WINDOW-1];

    function automatic real rising_crossing(input real level, input int first, input int last);
        for (int k = first; k < last; k++)
            if (samples[k] < level && samples[k+1] >= level)
                return (k + (level - samples[k]) / (samples[k+1] - samples[k])) * SAMPLE_PS;
        $fatal(1, "model_env: no rising crossing of %g A", level);
    endfunction

    function automatic real falling_crossing(input real level, input int first, input int last);
        for (int k = first; k < last; k++)
            if (samples[k] > level && samples[k+1] <= level)
                return (k + (samples[k] - level) / (samples[k] - samples[k+1])) * SAMPLE_PS;
        $fatal(1, "model_env: no falling crossing of %g A", level);
    endfunction

    // td between the 50% points of the ON and OFF edges, the first taken against the
    // largest current within the trigger latency, the second against the current 25 ps later
    function automatic real td_of_samples();
        real low, high, off, t_on;
        int top, settle;

        low = samples[0];
        high = low;
        for (int k = 0; k <= $rtoi(LATENCY_MAX_PS / SAMPLE_PS); k++) if (samples[k] > high) high = samples[k];
        if (high <= low) $fatal(1, "model_env: no ON edge");
        t_on = rising_crossing(0.5 * (low + high), 0, WINDOW - 1);

        settle = $rtoi((t_on + SETTLE_PS) / SAMPLE_PS);
        off = samples[settle];
        top = 0;
        for (int k = 0; k <= settle; k++) if (samples[k] > samples[top]) top = k;
        high = samples[top];
        if (high - off < 0.1 * (high - low)) $fatal(1, "model_env: OFF edge too small");
        t_on = rising_crossing(0.5 * (low + high), 0, WINDOW - 1);
        return falling_crossing(0.5 * (high + off), top, WINDOW - 1) - t_on;
    endfunction

    task automatic pulse(input bit which, input logic [4:0] setting);
        range_pin = which;
        code_pin = setting;
        #1000;
        fork
            begin
                trig = 1'b1;
                #(HIGH_PS * 1000.0);
                trig = 1'b0;
            end
            for (int k = 0; k < WINDOW; k++) begin
                samples[k] = i_switch;
                #(SAMPLE_PS * 1000.0);
            end
        join
        measured[which][setting] = td_of_samples();
        known[which][setting] = 1'b1;
    endtask

    // answer on the clock edge after the measurement
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            valid <= 1'b0;
            td_fs <= '0;
        end else begin
            valid <= 1'b0;
            if (req) begin
                if (!known[range_sel][code]) pulse(range_sel, code);
                @(posedge clk);
                valid <= 1'b1;
                td_fs <= 16'($rtoi(measured[range_sel][code] * 1000.0 + 0.5));
            end
        end
    end

endmodule
